* Gumtik tail bias

.subckt gumtik_bias vdda vss vbp

* reference leg
xmb vbp vbp vdda vdda sg13_lv_pmos w=12u l=0.5u ng=4   ; same device as each tail, 1:1
xrb vbp vss vss rppd w=0.5u l=56u                      ; 20 uA at tt, 14 uA at slow_cold, 27 uA at fast_hot

* vbp hold
xcb vdda vbp cap_cmim w=20u l=20u                      ; 0.6 pF against the kick of the 15 tails at ev
.ends gumtik_bias
