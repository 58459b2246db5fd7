* Gumtik phase generator

.subckt gumtik_phase vddd vss clk az hdr_b pd smp ev srl

* clock input
xckb_p ckb clk vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 $ 6 fF on the pin, fanout 3 into the az, pd and srl gates
xckb_n ckb clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xck_p ck ckb vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ feeds the hold gate only
xck_n ck ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* line feedback, each gate below waits for the line itself
xevb_p evb ev vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xevb_n evb ev vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xazb_p azb az vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ also drives the window timer
xazb_n azb az vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpdb_p pdb pd vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xpdb_n pdb pd vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xsmpb_p smpb smp vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xsmpb_n smpb smp vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1

* az = not ck and not ev, so az rises only after ev has fallen
xazn_pa az_b ckb vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the driver directly, fanout 4
xazn_pb az_b evb vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
xazn_na az_b ckb azn_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 $ series pair at twice the inverter width
xazn_nb azn_mid evb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xaz_p az az_b vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 $ driver, 110 to 150 ps edges into 115 fF at tt
xaz_n az az_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* pre-charge timer, az delayed
xpc1_p pc1 az vddd vddd sg13_lv_pmos w=0.3u l=0.9u ng=1 $ long channel, 1.5 ns pre-charge at tt and 1.8 ns at slow_cold
xpc1_n pc1 az vss vss sg13_lv_nmos w=0.3u l=0.9u ng=1
xpc2_p pc2 pc1 vddd vddd sg13_lv_pmos w=0.3u l=0.9u ng=1
xpc2_n pc2 pc1 vss vss sg13_lv_nmos w=0.3u l=0.9u ng=1
xpc3_p pc3 pc2 vddd vddd sg13_lv_pmos w=0.3u l=0.9u ng=1
xpc3_n pc3 pc2 vss vss sg13_lv_nmos w=0.3u l=0.9u ng=1
xpc4_p pc4 pc3 vddd vddd sg13_lv_pmos w=0.3u l=0.9u ng=1
xpc4_n pc4 pc3 vss vss sg13_lv_nmos w=0.3u l=0.9u ng=1
xqb_p qb pc4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ restores the slow edge
xqb_n qb pc4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xq_p q qb vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xq_n q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* headers on while az is high and the timer has not run out
xhdrn_pa hdrn_mid az_b vddd vddd sg13_lv_pmos w=2.4u l=0.13u ng=1 $ series pair, drives the driver directly
xhdrn_pb hdr_n q hdrn_mid vddd sg13_lv_pmos w=2.4u l=0.13u ng=1
xhdrn_na hdr_n az_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xhdrn_nb hdr_n q vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xhdr_p hdr_b hdr_n vddd vddd sg13_lv_pmos w=6u l=0.13u ng=1 $ driver, 130 ps edges into 115 fF at tt
xhdr_n hdr_b hdr_n vss vss sg13_lv_nmos w=3u l=0.13u ng=1

* pd waits for hdr_b through two more stages, so the headers are off before x is pulled low
xhdrd1_p hdrd1 hdr_b vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhdrd1_n hdrd1 hdr_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xhdrd2_p hdrd2 hdrd1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhdrd2_n hdrd2 hdrd1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* pd = not ck and q and hdr_b
xpdn_pa pd_b ckb vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the driver directly, fanout 4
xpdn_pb pd_b q vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
xpdn_pc pd_b hdrd2 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
xpdn_na pd_b ckb pdn_m1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 $ series stack of three
xpdn_nb pdn_m1 q pdn_m2 vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xpdn_nc pdn_m2 hdrd2 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xpd_p pd pd_b vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 $ driver, 110 to 150 ps edges into 115 fF at tt
xpd_n pd pd_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* window timer, az low delayed
xwd1_p wd1 azb vddd vddd sg13_lv_pmos w=0.3u l=0.6u ng=1 $ long channel, window 0.44 ns at tt and 0.58 ns at slow_cold
xwd1_n wd1 azb vss vss sg13_lv_nmos w=0.3u l=0.6u ng=1
xwd2_p wd2 wd1 vddd vddd sg13_lv_pmos w=0.3u l=0.6u ng=1
xwd2_n wd2 wd1 vss vss sg13_lv_nmos w=0.3u l=0.6u ng=1
xwb_p wbar wd2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ restores the slow edge
xwb_n wbar wd2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xw_p w wbar vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xw_n w wbar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* smp = not az and not pd and not w, so the switches close only after az and pd have fallen
xsmpn_pa smp_b azb vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the driver directly, fanout 4
xsmpn_pb smp_b pdb vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
xsmpn_pc smp_b wbar vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
xsmpn_na smp_b azb smpn_m1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 $ series stack of three
xsmpn_nb smpn_m1 pdb smpn_m2 vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xsmpn_nc smpn_m2 wbar vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xsmp_p smp smp_b vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 $ driver, 110 to 150 ps edges into 115 fF at tt
xsmp_n smp smp_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* hold = w and ck or srl, which keeps ev up until srl has fallen
xy_pa y_mid w vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1
xy_pb y_mid ck vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1
xy_pc y srl y_mid vddd sg13_lv_pmos w=1.2u l=0.13u ng=1
xy_na y w y_nmid vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xy_nb y_nmid ck vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xy_nc y srl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xhold_p hold y vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhold_n hold y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ev = not smp and hold, so ev rises only after smp has fallen
xevn_pa ev_b smpb vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the driver directly, fanout 4
xevn_pb ev_b hold vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
xevn_na ev_b smpb evn_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 $ series pair at twice the inverter width
xevn_nb evn_mid hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xev_p ev ev_b vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 $ driver, 110 to 150 ps edges into 115 fF at tt
xev_n ev ev_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* srl = ck and ev
xsrln_pa srln_mid ckb vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1
xsrln_pb srl_a evb srln_mid vddd sg13_lv_pmos w=1.2u l=0.13u ng=1
xsrln_na srl_a ckb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xsrln_nb srl_a evb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xsrlp_p srl_p srl_a vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ predriver, fanout 4
xsrlp_n srl_p srl_a vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xsrl_p srl srl_p vddd vddd sg13_lv_pmos w=6u l=0.13u ng=1 $ driver, 130 ps edges into 115 fF at tt
xsrl_n srl srl_p vss vss sg13_lv_nmos w=3u l=0.13u ng=1

.ends gumtik_phase
