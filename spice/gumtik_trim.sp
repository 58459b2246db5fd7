* Gumtik offset trim array

.subckt gumtik_trim vdda vss outp outn half trim0 trim1 trim2 trim3 ev az

* local copy of ns
* The coupling cells step their output as ns falls, when the NMOS pair starts to
* regenerate. A step taken 0.15 ns earlier or later changed the trim step by 2 to 4
* times between corners, so this chain repeats the comparator's own, with its loads.
xevb_p evb ev vdda vdda sg13_lv_pmos w=1.2u l=0.13u       ; as the comparator's evaluate driver
xevb_n evb ev vss vss sg13_lv_nmos w=0.6u l=0.13u
xevb_load vdda evb vdda vdda sg13_lv_pmos w=4u l=0.13u    ; gate of the evaluate switch
xevd_p evd evb vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xevd_n evd evb vss vss sg13_lv_nmos w=0.3u l=0.13u
xevd_load_p vdda evd vdda vdda sg13_lv_pmos w=0.3u l=0.13u ; gates of the PMOS latch release
xevd_load_n vss evd vss vss sg13_lv_nmos w=0.15u l=1u
xns_p ns_copy evd vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xns_n ns_copy evd vss vss sg13_lv_nmos w=2u l=0.13u       ; as the ns pull-down

* coupling node reset
xazb_p az_b az vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xazb_n az_b az vss vss sg13_lv_nmos w=0.15u l=0.13u

* bit complements
xinv0_p trim0_b trim0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xinv0_n trim0_b trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xinv1_p trim1_b trim1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xinv1_n trim1_b trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xinv2_p trim2_b trim2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xinv2_n trim2_b trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xinv3_p trim3_b trim3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xinv3_n trim3_b trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xinvh_p half_b half vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xinvh_n half_b half vss vss sg13_lv_nmos w=0.15u l=0.13u

* bit 0, one unit (two cells) a side
xsel0p_n step_0p trim0 ns_copy vss sg13_lv_nmos w=0.30u l=0.13u   ; 0.15 um a cell, so every group follows ns_copy alike
xsel0p_p step_0p trim0_b ns_copy vdda sg13_lv_pmos w=0.30u l=0.13u
xoff0p step_0p trim0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u          ; holds an unused group at vdda
xcell0p0 vdda vss outp step_0p az_b gumtik_trim_cell
xcell0p1 vdda vss outp step_0p az_b gumtik_trim_cell
xsel0n_n step_0n trim0_b ns_copy vss sg13_lv_nmos w=0.30u l=0.13u
xsel0n_p step_0n trim0 ns_copy vdda sg13_lv_pmos w=0.30u l=0.13u
xoff0n step_0n trim0_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xcell0n0 vdda vss outn step_0n az_b gumtik_trim_cell
xcell0n1 vdda vss outn step_0n az_b gumtik_trim_cell

* bit 1, two units
xsel1p_n step_1p trim1 ns_copy vss sg13_lv_nmos w=0.60u l=0.13u
xsel1p_p step_1p trim1_b ns_copy vdda sg13_lv_pmos w=0.60u l=0.13u
xoff1p step_1p trim1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xcell1p0 vdda vss outp step_1p az_b gumtik_trim_cell
xcell1p1 vdda vss outp step_1p az_b gumtik_trim_cell
xcell1p2 vdda vss outp step_1p az_b gumtik_trim_cell
xcell1p3 vdda vss outp step_1p az_b gumtik_trim_cell
xsel1n_n step_1n trim1_b ns_copy vss sg13_lv_nmos w=0.60u l=0.13u
xsel1n_p step_1n trim1 ns_copy vdda sg13_lv_pmos w=0.60u l=0.13u
xoff1n step_1n trim1_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xcell1n0 vdda vss outn step_1n az_b gumtik_trim_cell
xcell1n1 vdda vss outn step_1n az_b gumtik_trim_cell
xcell1n2 vdda vss outn step_1n az_b gumtik_trim_cell
xcell1n3 vdda vss outn step_1n az_b gumtik_trim_cell

* bit 2, four units
xsel2p_n step_2p trim2 ns_copy vss sg13_lv_nmos w=1.20u l=0.13u
xsel2p_p step_2p trim2_b ns_copy vdda sg13_lv_pmos w=1.20u l=0.13u
xoff2p step_2p trim2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xcell2p0 vdda vss outp step_2p az_b gumtik_trim_cell
xcell2p1 vdda vss outp step_2p az_b gumtik_trim_cell
xcell2p2 vdda vss outp step_2p az_b gumtik_trim_cell
xcell2p3 vdda vss outp step_2p az_b gumtik_trim_cell
xcell2p4 vdda vss outp step_2p az_b gumtik_trim_cell
xcell2p5 vdda vss outp step_2p az_b gumtik_trim_cell
xcell2p6 vdda vss outp step_2p az_b gumtik_trim_cell
xcell2p7 vdda vss outp step_2p az_b gumtik_trim_cell
xsel2n_n step_2n trim2_b ns_copy vss sg13_lv_nmos w=1.20u l=0.13u
xsel2n_p step_2n trim2 ns_copy vdda sg13_lv_pmos w=1.20u l=0.13u
xoff2n step_2n trim2_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xcell2n0 vdda vss outn step_2n az_b gumtik_trim_cell
xcell2n1 vdda vss outn step_2n az_b gumtik_trim_cell
xcell2n2 vdda vss outn step_2n az_b gumtik_trim_cell
xcell2n3 vdda vss outn step_2n az_b gumtik_trim_cell
xcell2n4 vdda vss outn step_2n az_b gumtik_trim_cell
xcell2n5 vdda vss outn step_2n az_b gumtik_trim_cell
xcell2n6 vdda vss outn step_2n az_b gumtik_trim_cell
xcell2n7 vdda vss outn step_2n az_b gumtik_trim_cell

* bit 3, eight units
xsel3p_n step_3p trim3 ns_copy vss sg13_lv_nmos w=2.40u l=0.13u
xsel3p_p step_3p trim3_b ns_copy vdda sg13_lv_pmos w=2.40u l=0.13u
xoff3p step_3p trim3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xcell3p0 vdda vss outp step_3p az_b gumtik_trim_cell
xcell3p1 vdda vss outp step_3p az_b gumtik_trim_cell
xcell3p2 vdda vss outp step_3p az_b gumtik_trim_cell
xcell3p3 vdda vss outp step_3p az_b gumtik_trim_cell
xcell3p4 vdda vss outp step_3p az_b gumtik_trim_cell
xcell3p5 vdda vss outp step_3p az_b gumtik_trim_cell
xcell3p6 vdda vss outp step_3p az_b gumtik_trim_cell
xcell3p7 vdda vss outp step_3p az_b gumtik_trim_cell
xcell3p8 vdda vss outp step_3p az_b gumtik_trim_cell
xcell3p9 vdda vss outp step_3p az_b gumtik_trim_cell
xcell3p10 vdda vss outp step_3p az_b gumtik_trim_cell
xcell3p11 vdda vss outp step_3p az_b gumtik_trim_cell
xcell3p12 vdda vss outp step_3p az_b gumtik_trim_cell
xcell3p13 vdda vss outp step_3p az_b gumtik_trim_cell
xcell3p14 vdda vss outp step_3p az_b gumtik_trim_cell
xcell3p15 vdda vss outp step_3p az_b gumtik_trim_cell
xsel3n_n step_3n trim3_b ns_copy vss sg13_lv_nmos w=2.40u l=0.13u
xsel3n_p step_3n trim3 ns_copy vdda sg13_lv_pmos w=2.40u l=0.13u
xoff3n step_3n trim3_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xcell3n0 vdda vss outn step_3n az_b gumtik_trim_cell
xcell3n1 vdda vss outn step_3n az_b gumtik_trim_cell
xcell3n2 vdda vss outn step_3n az_b gumtik_trim_cell
xcell3n3 vdda vss outn step_3n az_b gumtik_trim_cell
xcell3n4 vdda vss outn step_3n az_b gumtik_trim_cell
xcell3n5 vdda vss outn step_3n az_b gumtik_trim_cell
xcell3n6 vdda vss outn step_3n az_b gumtik_trim_cell
xcell3n7 vdda vss outn step_3n az_b gumtik_trim_cell
xcell3n8 vdda vss outn step_3n az_b gumtik_trim_cell
xcell3n9 vdda vss outn step_3n az_b gumtik_trim_cell
xcell3n10 vdda vss outn step_3n az_b gumtik_trim_cell
xcell3n11 vdda vss outn step_3n az_b gumtik_trim_cell
xcell3n12 vdda vss outn step_3n az_b gumtik_trim_cell
xcell3n13 vdda vss outn step_3n az_b gumtik_trim_cell
xcell3n14 vdda vss outn step_3n az_b gumtik_trim_cell
xcell3n15 vdda vss outn step_3n az_b gumtik_trim_cell

* half unit (one cell), outn side while half is high
xselhp_n step_hp half_b ns_copy vss sg13_lv_nmos w=0.15u l=0.13u
xselhp_p step_hp half ns_copy vdda sg13_lv_pmos w=0.15u l=0.13u
xoffhp step_hp half_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xcellhp0 vdda vss outp step_hp az_b gumtik_trim_cell
xselhn_n step_hn half ns_copy vss sg13_lv_nmos w=0.15u l=0.13u
xselhn_p step_hn half_b ns_copy vdda sg13_lv_pmos w=0.15u l=0.13u
xoffhn step_hn half vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xcellhn0 vdda vss outn step_hn az_b gumtik_trim_cell

.ends gumtik_trim

* One cell couples the fall of its step node into the output through two overlap
* capacitances in series. The middle node is reset to vdda while az is high, so neither
* device inverts at any output level. The pair couples about a quarter of what one
* minimum device does alone, about 0.5 mV of threshold a cell at tt, 0.26 V.
.subckt gumtik_trim_cell vdda vss out step az_b
xout middle out middle vss sg13_lv_nmos w=0.15u l=0.13u   ; minimum device, overlap only
xstep middle step middle vss sg13_lv_nmos w=0.15u l=0.13u ; minimum device, overlap only
xreset middle az_b vdda vdda sg13_lv_pmos w=0.15u l=0.13u ; middle back to vdda within the pre-charge
.ends gumtik_trim_cell
