* Gumtik tail bias

.subckt gumtik_bias vdda vss vbp

* set the reference current
xmb vbp vbp vdda vdda sg13_lv_pmos w=8u l=0.5u ng=4    ; W/L a twelfth of each tail's
xrb vbp vss vss rppd w=0.5u l=80u                      ; about 13 uA at slow_cold, 1.5 and 2.1 times that at tt and fast_hot

* hold vbp
xcb vbp vss cap_cmim w=20u l=20u                      ; 0.6 pF against the tail kick at ev, to vss so vbp settles within 10 ns of power-up
.ends gumtik_bias
