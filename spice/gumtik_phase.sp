* Gumtik phase generator

.subckt gumtik_phase vddd vss clk az hdr_b pd trk ev srl

* buffer the clock
xckb_p ckb clk vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 $ 6 fF on the pin, fanout 3 into the az, pd and srl gates
xckb_n ckb clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xck_p ck ckb vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ feeds the hold gate only
xck_n ck ckb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* sense the lines
* Each gate below waits for the line itself, so a slow line delays the next phase.
xevb_p evb ev vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xevb_n evb ev vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xtrkb_p trkb trk vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xtrkb_n trkb trk vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1

* form az = not ck and not ev and not trk
xazn_pa az_b ckb vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the driver directly, fanout 4
xazn_pb az_b evb vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
xazn_pc az_b trkb vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
xazn_na az_b ckb azn_m1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 $ series stack of three
xazn_nb azn_m1 evb azn_m2 vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xazn_nc azn_m2 trkb vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xaz_p az az_b vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 $ driver, 110 to 150 ps edges into 115 fF at tt
xaz_n az az_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* time the pre-charge from az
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

* turn the headers on while az is high and the timer runs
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

* form pd = not ck and q and hdr_b
xpdn_pa pd_b ckb vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the driver directly, fanout 4
xpdn_pb pd_b q vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
xpdn_pc pd_b hdrd2 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
xpdn_na pd_b ckb pdn_m1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 $ series stack of three
xpdn_nb pdn_m1 q pdn_m2 vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xpdn_nc pdn_m2 hdrd2 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xpd_p pd pd_b vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 $ driver, 110 to 150 ps edges into 115 fF at tt
xpd_n pd pd_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* form trk = not az and not pd and (ck or hold)
* The hold term keeps the switches closed until srl has fallen, and lets trk fall
* alongside ev rather than after it.
xtrkx_pa trkx_m1 az vddd vddd sg13_lv_pmos w=6u l=0.13u ng=2 $ series stack of three, rise matched to the fall
xtrkx_pb trkx_m2 pd trkx_m1 vddd sg13_lv_pmos w=6u l=0.13u ng=2
xtrkx_pc trkx ckb trkx_m2 vddd sg13_lv_pmos w=6u l=0.13u ng=2
xtrkx_pd trkx y trkx_m2 vddd sg13_lv_pmos w=6u l=0.13u ng=2
xtrkx_na trkx az vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xtrkx_nb trkx pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xtrkx_nc trkx ckb trkx_nm vss sg13_lv_nmos w=2u l=0.13u ng=1
xtrkx_nd trkx_nm y vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xtrkp_p trk_b trkx vddd vddd sg13_lv_pmos w=12u l=0.13u ng=2 $ predriver, fanout 3
xtrkp_n trk_b trkx vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xtrk_p trk trk_b vddd vddd sg13_lv_pmos w=32u l=0.13u ng=4 $ driver, 30 long switches and the route, about 0.65 pF
xtrk_n trk trk_b vss vss sg13_lv_nmos w=16u l=0.13u ng=2

* time the settling from trk
xwd1_p wd1 trk vddd vddd sg13_lv_pmos w=0.3u l=0.35u ng=1 $ long channel, ev 0.56 ns after trk at tt and 0.82 ns at slow_cold
xwd1_n wd1 trk vss vss sg13_lv_nmos w=0.3u l=0.35u ng=1
xwd2_p wd2 wd1 vddd vddd sg13_lv_pmos w=0.3u l=0.35u ng=1
xwd2_n wd2 wd1 vss vss sg13_lv_nmos w=0.3u l=0.35u ng=1
xwb_p wbar wd2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ restores the slow edge
xwb_n wbar wd2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xw_p w wbar vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1
xw_n w wbar vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* form hold = w and ck or srl, which keeps ev up until srl has fallen
xy_pa y_mid w vddd vddd sg13_lv_pmos w=2.4u l=0.13u ng=1 $ also drives the trk gate, fanout 4
xy_pb y_mid ck vddd vddd sg13_lv_pmos w=2.4u l=0.13u ng=1
xy_pc y srl y_mid vddd sg13_lv_pmos w=2.4u l=0.13u ng=1
xy_na y w y_nmid vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xy_nb y_nmid ck vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xy_nc y srl vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhold_p hold y vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1
xhold_n hold y vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* form ev = w and hold
xevn_pa ev_b w vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the driver directly, fanout 4
xevn_pb ev_b hold vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
xevn_na ev_b w evn_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 $ series pair at twice the inverter width
xevn_nb evn_mid hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xev_p ev ev_b vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 $ driver, 110 to 150 ps edges into 115 fF at tt
xev_n ev ev_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* form srl = ck and ev
xsrln_pa srln_mid ckb vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1
xsrln_pb srl_a evb srln_mid vddd sg13_lv_pmos w=1.2u l=0.13u ng=1
xsrln_na srl_a ckb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xsrln_nb srl_a evb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xsrlp_p srl_p srl_a vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ predriver, fanout 4
xsrlp_n srl_p srl_a vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xsrl_p srl srl_p vddd vddd sg13_lv_pmos w=6u l=0.13u ng=1 $ driver, 130 ps edges into 115 fF at tt
xsrl_n srl srl_p vss vss sg13_lv_nmos w=3u l=0.13u ng=1

.ends gumtik_phase
