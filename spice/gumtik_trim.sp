* Gumtik offset trim array

.subckt gumtik_trim vdda vss outp outn half trim0 trim1 trim2 trim3 ev az

* copy ns locally
* The step nodes must fall with the comparator's ns, when the NMOS pair starts to
* regenerate. A step taken 0.15 ns earlier or later changed the trim step by 2 to 4
* times between corners, so this chain repeats the comparator's own. It is sized for the
* drawn loads, because ns_copy carries 36 fF of wiring and the five selected step nodes.
* evb needs no load gate beside its 10 fF of wiring, and with one ns_copy fell 37 ps after
* ns at tt instead of 16 ps.
xevb_p evb ev vdda vdda sg13_lv_pmos w=1.2u l=0.13u       ; as the comparator's evaluate driver
xevb_n evb ev vss vss sg13_lv_nmos w=0.6u l=0.13u
xevd_p evd evb vdda vdda sg13_lv_pmos w=1.2u l=0.13u      ; drives the 8u pull-down, evd within 16 ps of the comparator's
xevd_n evd evb vss vss sg13_lv_nmos w=0.6u l=0.13u
xevd_load_p vdda evd vdda vdda sg13_lv_pmos w=0.3u l=0.13u ; gates of the PMOS latch release
xevd_load_n vss evd vss vss sg13_lv_nmos w=0.15u l=1u
xns_p ns_copy evd vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xns_n ns_copy evd vss vss sg13_lv_nmos w=8u l=0.13u       ; within 10 ps of ns, extracted, where 2u fell 0.16 ns late

* invert az for the middle node reset
xazb_p az_b az vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xazb_n az_b az vss vss sg13_lv_nmos w=0.15u l=0.13u

* invert the bits
* Each inverter is sized with the select gates it drives. With minimum inverters the
* select gates' channel charge pulled trim3_b from 1.2 to 0.87 V as the step fell, bit 3
* stepped 12 ps after bits 0 to 2, and the step from code 7 to 8 came out 20% small.
xinv0_p trim0_b trim0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xinv0_n trim0_b trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xinv1_p trim1_b trim1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xinv1_n trim1_b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinv2_p trim2_b trim2 vdda vdda sg13_lv_pmos w=1.2u l=0.13u
xinv2_n trim2_b trim2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xinv3_p trim3_b trim3 vdda vdda sg13_lv_pmos w=2.4u l=0.13u
xinv3_n trim3_b trim3 vss vss sg13_lv_nmos w=1.2u l=0.13u
xinvh_p half_b half vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xinvh_n half_b half vss vss sg13_lv_nmos w=0.15u l=0.13u

* select bit 0, outp side while the bit is high
xsel0p_n step_0p trim0 ns_copy vss sg13_lv_nmos w=0.3u l=0.13u    ; selects 0.3 um a unit, so every bit steps alike
xsel0p_p step_0p trim0_b ns_copy vdda sg13_lv_pmos w=0.3u l=0.13u
xoff0p step_0p trim0 vdda vdda sg13_lv_pmos w=0.15u l=0.13u        ; holds an unused step node at vdda
xsel0n_n step_0n trim0_b ns_copy vss sg13_lv_nmos w=0.3u l=0.13u
xsel0n_p step_0n trim0 ns_copy vdda sg13_lv_pmos w=0.3u l=0.13u
xoff0n step_0n trim0_b vdda vdda sg13_lv_pmos w=0.15u l=0.13u

* select bit 1
xsel1p_n step_1p trim1 ns_copy vss sg13_lv_nmos w=0.6u l=0.13u
xsel1p_p step_1p trim1_b ns_copy vdda sg13_lv_pmos w=0.6u l=0.13u
xoff1p step_1p trim1 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xsel1n_n step_1n trim1_b ns_copy vss sg13_lv_nmos w=0.6u l=0.13u
xsel1n_p step_1n trim1 ns_copy vdda sg13_lv_pmos w=0.6u l=0.13u
xoff1n step_1n trim1_b vdda vdda sg13_lv_pmos w=0.15u l=0.13u

* select bit 2
xsel2p_n step_2p trim2 ns_copy vss sg13_lv_nmos w=1.2u l=0.13u
xsel2p_p step_2p trim2_b ns_copy vdda sg13_lv_pmos w=1.2u l=0.13u
xoff2p step_2p trim2 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xsel2n_n step_2n trim2_b ns_copy vss sg13_lv_nmos w=1.2u l=0.13u
xsel2n_p step_2n trim2 ns_copy vdda sg13_lv_pmos w=1.2u l=0.13u
xoff2n step_2n trim2_b vdda vdda sg13_lv_pmos w=0.15u l=0.13u

* select bit 3
xsel3p_n step_3p trim3 ns_copy vss sg13_lv_nmos w=2.4u l=0.13u
xsel3p_p step_3p trim3_b ns_copy vdda sg13_lv_pmos w=2.4u l=0.13u
xoff3p step_3p trim3 vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xsel3n_n step_3n trim3_b ns_copy vss sg13_lv_nmos w=2.4u l=0.13u
xsel3n_p step_3n trim3 ns_copy vdda sg13_lv_pmos w=2.4u l=0.13u
xoff3n step_3n trim3_b vdda vdda sg13_lv_pmos w=0.15u l=0.13u

* select the half unit, outn side while half is high
xselhp_n step_hp half_b ns_copy vss sg13_lv_nmos w=0.15u l=0.13u
xselhp_p step_hp half ns_copy vdda sg13_lv_pmos w=0.15u l=0.13u
xoffhp step_hp half_b vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xselhn_n step_hn half ns_copy vss sg13_lv_nmos w=0.15u l=0.13u
xselhn_p step_hn half_b ns_copy vdda sg13_lv_pmos w=0.15u l=0.13u
xoffhn step_hn half vdda vdda sg13_lv_pmos w=0.15u l=0.13u

* couple the steps into outp
* Every device on mid_p couples through overlap only. mid_p is reset to vdda while az is
* high and falls by at most 0.6 V (code 15, slow_cold), which with the body effect leaves every
* channel here uninverted. Each bit's share of the step is its own overlap against the
* fixed total of mid_p, and the charge into outp is linear in code within 2.5%.
* Bits 1 and 2 are drawn as 2 and 4 fingers of 0.44 um and bit 3 as 4 fingers of 0.965 um,
* but the netlist keeps ng=1. The model's ng lowers the overlap a finger (1.66, 2.98 and
* 5.63 times one finger at ng=2, 4 and 8), while the extraction gives one device a finger,
* and with ng the step from code 7 to 8 came out at -0.13 mV. Junction areas are given for
* the drawn fingers. In the drawing the wiring from step_2 and step_3 to the middle node
* adds about 0.5 fF each, one unit, against 0.05 to 0.09 fF for bits 0 and 1. Bit 3 is
* therefore drawn 10% over eight units, so the step from 7 to 8 keeps up with the mean step.
xout_p mid_p outp mid_p vss sg13_lv_nmos w=9.9u l=0.13u            ; with the unit, sets the step near 2.15 mV at tt, 0.26 V, extracted
xreset_p mid_p az_b vdda vdda sg13_lv_pmos w=0.15u l=0.13u       ; minimum, within 2 mV of vdda when az falls at slow_cold
xstep0_p mid_p step_0p mid_p vss sg13_lv_nmos w=0.44u l=0.13u     ; unit, 0.50 fF of overlap
xstep1_p mid_p step_1p mid_p vss sg13_lv_nmos w=0.88u l=0.13u as=0.299p ad=0.167p ps=3.12u pd=1.64u
xstep2_p mid_p step_2p mid_p vss sg13_lv_nmos w=1.76u l=0.13u as=0.466p ad=0.334p ps=4.41u pd=3.28u
xstep3_p mid_p step_3p mid_p vss sg13_lv_nmos w=3.86u l=0.13u as=1.023p ad=0.733p ps=7.91u pd=5.38u
xsteph_p mid_p step_hp mid_p vss sg13_lv_nmos w=0.26u l=0.13u    ; half unit

* couple the steps into outn
xout_n mid_n outn mid_n vss sg13_lv_nmos w=9.9u l=0.13u
xreset_n mid_n az_b vdda vdda sg13_lv_pmos w=0.15u l=0.13u
xstep0_n mid_n step_0n mid_n vss sg13_lv_nmos w=0.44u l=0.13u
xstep1_n mid_n step_1n mid_n vss sg13_lv_nmos w=0.88u l=0.13u as=0.299p ad=0.167p ps=3.12u pd=1.64u
xstep2_n mid_n step_2n mid_n vss sg13_lv_nmos w=1.76u l=0.13u as=0.466p ad=0.334p ps=4.41u pd=3.28u
xstep3_n mid_n step_3n mid_n vss sg13_lv_nmos w=3.86u l=0.13u as=1.023p ad=0.733p ps=7.91u pd=5.38u
xsteph_n mid_n step_hn mid_n vss sg13_lv_nmos w=0.26u l=0.13u

.ends gumtik_trim
