* Gumtik SR latches and encoder

* Gated SR latch on the comparator outputs. Each sense node is pre-charged while srl is
* low and can only be discharged through a device whose source sits on the other output,
* so it responds to outp - outn above VTN and a common level writes nothing.
.subckt gumtik_sr vddd vss srl outp outn q qb

* sense outp high and outn low
xset_pre set_b srl vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ recharges the sense node in the 5 ns off phase
xset_keep set_b set vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1 $ keeper, weak and long so a write wins at a 0.7 V winner, slow_cold
xset_inv_p set set_b vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
xset_inv_n set set_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xset_foot set_b srl set_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 $ footer, as wide as the sense device
xset_diff set_mid outp outn vss sg13_lv_nmos w=2u l=0.13u ng=1 $ width sets the write near threshold, 0.25 ns from a 0.5 V difference to the sense node at slow_cold

* sense outn high and outp low
xrst_pre reset_b srl vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
xrst_keep reset_b reset vddd vddd sg13_lv_pmos w=0.15u l=1u ng=1
xrst_inv_p reset reset_b vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ also drives the direct reset of q
xrst_inv_n reset reset_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xrst_foot reset_b srl rst_mid vss sg13_lv_nmos w=2u l=0.13u ng=1
xrst_diff rst_mid outn outp vss sg13_lv_nmos w=2u l=0.13u ng=1

* hold the decision, q = nand(set_b, qb_int)
xq_pa q set_b vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ drives the bubble gates and the therm buffer, about 10 fF
xq_pb q qb_int vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xq_na q set_b q_mid vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xq_nb q_mid qb_int vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xq_nr q reset vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ pulls q low one stage after reset_b falls, ahead of qb_int
xqi_pa qb_int reset_b vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ internal, loaded by the q gate only, so a reset reaches q in two fast stages
xqi_pb qb_int q vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xqi_na qb_int reset_b qi_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xqi_nb qi_mid q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* invert q
xqb_p qb q vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xqb_n qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends gumtik_sr

.subckt gumtik_encoder vddd vss srl outp1 outn1 outp2 outn2 outp3 outn3 outp4 outn4 outp5 outn5 outp6 outn6 outp7 outn7 outp8 outn8 outp9 outn9 outp10 outn10 outp11 outn11 outp12 outn12 outp13 outn13 outp14 outn14 outp15 outn15 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 d0 d1 d2 d3

* latch the decisions
xsr1 vddd vss srl outp1 outn1 t1 tn1 gumtik_sr
xsr2 vddd vss srl outp2 outn2 t2 tn2 gumtik_sr
xsr3 vddd vss srl outp3 outn3 t3 tn3 gumtik_sr
xsr4 vddd vss srl outp4 outn4 t4 tn4 gumtik_sr
xsr5 vddd vss srl outp5 outn5 t5 tn5 gumtik_sr
xsr6 vddd vss srl outp6 outn6 t6 tn6 gumtik_sr
xsr7 vddd vss srl outp7 outn7 t7 tn7 gumtik_sr
xsr8 vddd vss srl outp8 outn8 t8 tn8 gumtik_sr
xsr9 vddd vss srl outp9 outn9 t9 tn9 gumtik_sr
xsr10 vddd vss srl outp10 outn10 t10 tn10 gumtik_sr
xsr11 vddd vss srl outp11 outn11 t11 tn11 gumtik_sr
xsr12 vddd vss srl outp12 outn12 t12 tn12 gumtik_sr
xsr13 vddd vss srl outp13 outn13 t13 tn13 gumtik_sr
xsr14 vddd vss srl outp14 outn14 t14 tn14 gumtik_sr
xsr15 vddd vss srl outp15 outn15 t15 tn15 gumtik_sr

* buffer therm
xtb1_p tb1 t1 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ about 2 fF on the latch
xtb1_n tb1 t1 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xth1_p therm1 tb1 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ 20 fF load in 60 ps at tt
xth1_n therm1 tb1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xtb2_p tb2 t2 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xtb2_n tb2 t2 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xth2_p therm2 tb2 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
xth2_n therm2 tb2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xtb3_p tb3 t3 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xtb3_n tb3 t3 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xth3_p therm3 tb3 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
xth3_n therm3 tb3 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xtb4_p tb4 t4 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xtb4_n tb4 t4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xth4_p therm4 tb4 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
xth4_n therm4 tb4 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xtb5_p tb5 t5 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xtb5_n tb5 t5 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xth5_p therm5 tb5 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
xth5_n therm5 tb5 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xtb6_p tb6 t6 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xtb6_n tb6 t6 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xth6_p therm6 tb6 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
xth6_n therm6 tb6 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xtb7_p tb7 t7 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xtb7_n tb7 t7 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xth7_p therm7 tb7 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
xth7_n therm7 tb7 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xtb8_p tb8 t8 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xtb8_n tb8 t8 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xth8_p therm8 tb8 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
xth8_n therm8 tb8 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xtb9_p tb9 t9 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xtb9_n tb9 t9 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xth9_p therm9 tb9 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
xth9_n therm9 tb9 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xtb10_p tb10 t10 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xtb10_n tb10 t10 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xth10_p therm10 tb10 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
xth10_n therm10 tb10 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xtb11_p tb11 t11 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xtb11_n tb11 t11 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xth11_p therm11 tb11 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
xth11_n therm11 tb11 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xtb12_p tb12 t12 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xtb12_n tb12 t12 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xth12_p therm12 tb12 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
xth12_n therm12 tb12 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xtb13_p tb13 t13 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xtb13_n tb13 t13 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xth13_p therm13 tb13 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
xth13_n therm13 tb13 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xtb14_p tb14 t14 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xtb14_n tb14 t14 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xth14_p therm14 tb14 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
xth14_n therm14 tb14 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xtb15_p tb15 t15 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xtb15_n tb15 t15 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xth15_p therm15 tb15 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
xth15_n therm15 tb15 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* correct bubbles, mb = not majority(t[k-1], t[k], t[k+1]) with t0 = 1 and t16 = 0
* mb1 reduces to nor(t1, t2)
xmb1_pa mb1_mid t1 vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ series pair, rise matched to the fall
xmb1_pb mb1 t2 mb1_mid vddd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmb1_na mb1 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmb1_nb mb1 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmb2_n1 mb2 t1 mb2_na vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ mirror majority gate, about 6 fF on each latch output
xmb2_n2 mb2_na t2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb2_n3 mb2 t3 mb2_nc vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb2_n4 mb2_nc t1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb2_n5 mb2_nc t2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb2_p1 mb2 t1 mb2_pa vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb2_p2 mb2_pa t2 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb2_p3 mb2 t3 mb2_pc vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb2_p4 mb2_pc t1 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb2_p5 mb2_pc t2 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb3_n1 mb3 t2 mb3_na vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb3_n2 mb3_na t3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb3_n3 mb3 t4 mb3_nc vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb3_n4 mb3_nc t2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb3_n5 mb3_nc t3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb3_p1 mb3 t2 mb3_pa vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb3_p2 mb3_pa t3 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb3_p3 mb3 t4 mb3_pc vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb3_p4 mb3_pc t2 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb3_p5 mb3_pc t3 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb4_n1 mb4 t3 mb4_na vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb4_n2 mb4_na t4 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb4_n3 mb4 t5 mb4_nc vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb4_n4 mb4_nc t3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb4_n5 mb4_nc t4 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb4_p1 mb4 t3 mb4_pa vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb4_p2 mb4_pa t4 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb4_p3 mb4 t5 mb4_pc vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb4_p4 mb4_pc t3 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb4_p5 mb4_pc t4 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb5_n1 mb5 t4 mb5_na vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb5_n2 mb5_na t5 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb5_n3 mb5 t6 mb5_nc vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb5_n4 mb5_nc t4 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb5_n5 mb5_nc t5 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb5_p1 mb5 t4 mb5_pa vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb5_p2 mb5_pa t5 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb5_p3 mb5 t6 mb5_pc vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb5_p4 mb5_pc t4 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb5_p5 mb5_pc t5 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb6_n1 mb6 t5 mb6_na vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb6_n2 mb6_na t6 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb6_n3 mb6 t7 mb6_nc vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb6_n4 mb6_nc t5 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb6_n5 mb6_nc t6 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb6_p1 mb6 t5 mb6_pa vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb6_p2 mb6_pa t6 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb6_p3 mb6 t7 mb6_pc vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb6_p4 mb6_pc t5 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb6_p5 mb6_pc t6 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb7_n1 mb7 t6 mb7_na vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb7_n2 mb7_na t7 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb7_n3 mb7 t8 mb7_nc vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb7_n4 mb7_nc t6 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb7_n5 mb7_nc t7 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb7_p1 mb7 t6 mb7_pa vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb7_p2 mb7_pa t7 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb7_p3 mb7 t8 mb7_pc vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb7_p4 mb7_pc t6 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb7_p5 mb7_pc t7 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb8_n1 mb8 t7 mb8_na vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb8_n2 mb8_na t8 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb8_n3 mb8 t9 mb8_nc vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb8_n4 mb8_nc t7 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb8_n5 mb8_nc t8 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb8_p1 mb8 t7 mb8_pa vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb8_p2 mb8_pa t8 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb8_p3 mb8 t9 mb8_pc vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb8_p4 mb8_pc t7 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb8_p5 mb8_pc t8 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb9_n1 mb9 t8 mb9_na vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb9_n2 mb9_na t9 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb9_n3 mb9 t10 mb9_nc vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb9_n4 mb9_nc t8 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb9_n5 mb9_nc t9 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb9_p1 mb9 t8 mb9_pa vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb9_p2 mb9_pa t9 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb9_p3 mb9 t10 mb9_pc vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb9_p4 mb9_pc t8 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb9_p5 mb9_pc t9 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb10_n1 mb10 t9 mb10_na vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb10_n2 mb10_na t10 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb10_n3 mb10 t11 mb10_nc vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb10_n4 mb10_nc t9 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb10_n5 mb10_nc t10 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb10_p1 mb10 t9 mb10_pa vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb10_p2 mb10_pa t10 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb10_p3 mb10 t11 mb10_pc vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb10_p4 mb10_pc t9 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb10_p5 mb10_pc t10 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb11_n1 mb11 t10 mb11_na vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb11_n2 mb11_na t11 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb11_n3 mb11 t12 mb11_nc vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb11_n4 mb11_nc t10 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb11_n5 mb11_nc t11 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb11_p1 mb11 t10 mb11_pa vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb11_p2 mb11_pa t11 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb11_p3 mb11 t12 mb11_pc vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb11_p4 mb11_pc t10 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb11_p5 mb11_pc t11 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb12_n1 mb12 t11 mb12_na vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb12_n2 mb12_na t12 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb12_n3 mb12 t13 mb12_nc vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb12_n4 mb12_nc t11 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb12_n5 mb12_nc t12 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb12_p1 mb12 t11 mb12_pa vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb12_p2 mb12_pa t12 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb12_p3 mb12 t13 mb12_pc vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb12_p4 mb12_pc t11 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb12_p5 mb12_pc t12 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb13_n1 mb13 t12 mb13_na vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb13_n2 mb13_na t13 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb13_n3 mb13 t14 mb13_nc vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb13_n4 mb13_nc t12 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb13_n5 mb13_nc t13 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb13_p1 mb13 t12 mb13_pa vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb13_p2 mb13_pa t13 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb13_p3 mb13 t14 mb13_pc vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb13_p4 mb13_pc t12 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb13_p5 mb13_pc t13 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb14_n1 mb14 t13 mb14_na vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb14_n2 mb14_na t14 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb14_n3 mb14 t15 mb14_nc vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb14_n4 mb14_nc t13 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb14_n5 mb14_nc t14 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xmb14_p1 mb14 t13 mb14_pa vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb14_p2 mb14_pa t14 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb14_p3 mb14 t15 mb14_pc vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb14_p4 mb14_pc t13 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
xmb14_p5 mb14_pc t14 vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1
* mb15 reduces to nand(t14, t15)
xmb15_pa mb15 t14 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmb15_pb mb15 t15 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmb15_na mb15 t14 mb15_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xmb15_nb mb15_mid t15 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* invert to the corrected thermometer
xtc1_p tc1 mb1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xtc1_n tc1 mb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtc2_p tc2 mb2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xtc2_n tc2 mb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtc3_p tc3 mb3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xtc3_n tc3 mb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtc4_p tc4 mb4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xtc4_n tc4 mb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtc5_p tc5 mb5 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xtc5_n tc5 mb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtc6_p tc6 mb6 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xtc6_n tc6 mb6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtc7_p tc7 mb7 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xtc7_n tc7 mb7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtc8_p tc8 mb8 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xtc8_n tc8 mb8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtc9_p tc9 mb9 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xtc9_n tc9 mb9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtc10_p tc10 mb10 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xtc10_n tc10 mb10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtc11_p tc11 mb11 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xtc11_n tc11 mb11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtc12_p tc12 mb12 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xtc12_n tc12 mb12 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtc13_p tc13 mb13 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xtc13_n tc13 mb13 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtc14_p tc14 mb14 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xtc14_n tc14 mb14 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* decode one-hot, active low, hb[k] = nand(tc[k], mb[k+1]), hb15 = mb15
xhb1_pa hb1 tc1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb1_pb hb1 mb2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb1_na hb1 tc1 hb1_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ series pair at twice the inverter width
xhb1_nb hb1_mid mb2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb2_pa hb2 tc2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb2_pb hb2 mb3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb2_na hb2 tc2 hb2_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb2_nb hb2_mid mb3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb3_pa hb3 tc3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb3_pb hb3 mb4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb3_na hb3 tc3 hb3_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb3_nb hb3_mid mb4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb4_pa hb4 tc4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb4_pb hb4 mb5 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb4_na hb4 tc4 hb4_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb4_nb hb4_mid mb5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb5_pa hb5 tc5 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb5_pb hb5 mb6 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb5_na hb5 tc5 hb5_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb5_nb hb5_mid mb6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb6_pa hb6 tc6 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb6_pb hb6 mb7 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb6_na hb6 tc6 hb6_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb6_nb hb6_mid mb7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb7_pa hb7 tc7 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb7_pb hb7 mb8 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb7_na hb7 tc7 hb7_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb7_nb hb7_mid mb8 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb8_pa hb8 tc8 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb8_pb hb8 mb9 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb8_na hb8 tc8 hb8_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb8_nb hb8_mid mb9 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb9_pa hb9 tc9 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb9_pb hb9 mb10 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb9_na hb9 tc9 hb9_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb9_nb hb9_mid mb10 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb10_pa hb10 tc10 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb10_pb hb10 mb11 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb10_na hb10 tc10 hb10_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb10_nb hb10_mid mb11 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb11_pa hb11 tc11 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb11_pb hb11 mb12 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb11_na hb11 tc11 hb11_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb11_nb hb11_mid mb12 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb12_pa hb12 tc12 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb12_pb hb12 mb13 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb12_na hb12 tc12 hb12_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb12_nb hb12_mid mb13 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb13_pa hb13 tc13 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb13_pb hb13 mb14 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb13_na hb13 tc13 hb13_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb13_nb hb13_mid mb14 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb14_pa hb14 tc14 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb14_pb hb14 mb15 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1
xhb14_na hb14 tc14 hb14_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xhb14_nb hb14_mid mb15 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* encode, d[i] = or of the one-hot lines with bit i set, as nand4 pairs into a nor
* encode bit 0
xr0a_p1 r0a hb1 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr0a_p2 r0a hb3 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr0a_p3 r0a hb5 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr0a_p4 r0a hb7 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr0a_n4 r0a_m3 hb7 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ stack of four at four times the inverter width
xr0a_n3 r0a_m2 hb5 r0a_m3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr0a_n2 r0a_m1 hb3 r0a_m2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr0a_n1 r0a hb1 r0a_m1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr0b_p1 r0b hb9 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr0b_p2 r0b hb11 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr0b_p3 r0b hb13 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr0b_p4 r0b mb15 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr0b_n4 r0b_m3 mb15 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr0b_n3 r0b_m2 hb13 r0b_m3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr0b_n2 r0b_m1 hb11 r0b_m2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr0b_n1 r0b hb9 r0b_m1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xd0nor_pa dnor0_mid r0a vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
xd0nor_pb dn0 r0b dnor0_mid vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
xd0nor_na dn0 r0a vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xd0nor_nb dn0 r0b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xd0_p d0 dn0 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1 $ 20 fF load in 60 ps at tt
xd0_n d0 dn0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
* encode bit 1
xr1a_p1 r1a hb2 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr1a_p2 r1a hb3 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr1a_p3 r1a hb6 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr1a_p4 r1a hb7 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr1a_n4 r1a_m3 hb7 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr1a_n3 r1a_m2 hb6 r1a_m3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr1a_n2 r1a_m1 hb3 r1a_m2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr1a_n1 r1a hb2 r1a_m1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr1b_p1 r1b hb10 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr1b_p2 r1b hb11 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr1b_p3 r1b hb14 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr1b_p4 r1b mb15 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr1b_n4 r1b_m3 mb15 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr1b_n3 r1b_m2 hb14 r1b_m3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr1b_n2 r1b_m1 hb11 r1b_m2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr1b_n1 r1b hb10 r1b_m1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xd1nor_pa dnor1_mid r1a vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
xd1nor_pb dn1 r1b dnor1_mid vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
xd1nor_na dn1 r1a vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xd1nor_nb dn1 r1b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xd1_p d1 dn1 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
xd1_n d1 dn1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
* encode bit 2
xr2a_p1 r2a hb4 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr2a_p2 r2a hb5 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr2a_p3 r2a hb6 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr2a_p4 r2a hb7 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr2a_n4 r2a_m3 hb7 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr2a_n3 r2a_m2 hb6 r2a_m3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr2a_n2 r2a_m1 hb5 r2a_m2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr2a_n1 r2a hb4 r2a_m1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr2b_p1 r2b hb12 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr2b_p2 r2b hb13 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr2b_p3 r2b hb14 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr2b_p4 r2b mb15 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr2b_n4 r2b_m3 mb15 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr2b_n3 r2b_m2 hb14 r2b_m3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr2b_n2 r2b_m1 hb13 r2b_m2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr2b_n1 r2b hb12 r2b_m1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xd2nor_pa dnor2_mid r2a vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
xd2nor_pb dn2 r2b dnor2_mid vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
xd2nor_na dn2 r2a vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xd2nor_nb dn2 r2b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xd2_p d2 dn2 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
xd2_n d2 dn2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
* encode bit 3
xr3a_p1 r3a hb8 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr3a_p2 r3a hb9 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr3a_p3 r3a hb10 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr3a_p4 r3a hb11 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr3a_n4 r3a_m3 hb11 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr3a_n3 r3a_m2 hb10 r3a_m3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr3a_n2 r3a_m1 hb9 r3a_m2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr3a_n1 r3a hb8 r3a_m1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr3b_p1 r3b hb12 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr3b_p2 r3b hb13 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr3b_p3 r3b hb14 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr3b_p4 r3b mb15 vddd vddd sg13_lv_pmos w=0.4u l=0.13u ng=1
xr3b_n4 r3b_m3 mb15 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr3b_n3 r3b_m2 hb14 r3b_m3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr3b_n2 r3b_m1 hb13 r3b_m2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xr3b_n1 r3b hb12 r3b_m1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xd3nor_pa dnor3_mid r3a vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
xd3nor_pb dn3 r3b dnor3_mid vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
xd3nor_na dn3 r3a vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xd3nor_nb dn3 r3b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xd3_p d3 dn3 vddd vddd sg13_lv_pmos w=1.6u l=0.13u ng=1
xd3_n d3 dn3 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1

.ends gumtik_encoder
