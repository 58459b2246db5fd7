* Gumtik reference ladder

.subckt gumtik_ladder vrefh vrefl vss tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15

* divide in 50 ohm segments
* 20u x 3.55u gives 50 ohm at res_typ (260 ohm/sq plus heads), wide for matching
xr1 vrefl tap1 vss rppd w=20u l=3.55u
xr2 tap1 tap2 vss rppd w=20u l=3.55u
xr3 tap2 tap3 vss rppd w=20u l=3.55u
xr4 tap3 tap4 vss rppd w=20u l=3.55u
xr5 tap4 tap5 vss rppd w=20u l=3.55u
xr6 tap5 tap6 vss rppd w=20u l=3.55u
xr7 tap6 tap7 vss rppd w=20u l=3.55u
xr8 tap7 tap8 vss rppd w=20u l=3.55u
xr9 tap8 tap9 vss rppd w=20u l=3.55u
xr10 tap9 tap10 vss rppd w=20u l=3.55u
xr11 tap10 tap11 vss rppd w=20u l=3.55u
xr12 tap11 tap12 vss rppd w=20u l=3.55u
xr13 tap12 tap13 vss rppd w=20u l=3.55u
xr14 tap13 tap14 vss rppd w=20u l=3.55u
xr15 tap14 tap15 vss rppd w=20u l=3.55u
xr16 tap15 vrefh vss rppd w=20u l=3.55u

* decouple the taps
* 55u x 55u cmim, 4.5 pF: a sample window pulls about 2 fC into each tap at once, and
* the taps must sit within 0.5 mV of rest at the sampling instant
xc1 tap1 vss cap_cmim w=55u l=55u
xc2 tap2 vss cap_cmim w=55u l=55u
xc3 tap3 vss cap_cmim w=55u l=55u
xc4 tap4 vss cap_cmim w=55u l=55u
xc5 tap5 vss cap_cmim w=55u l=55u
xc6 tap6 vss cap_cmim w=55u l=55u
xc7 tap7 vss cap_cmim w=55u l=55u
xc8 tap8 vss cap_cmim w=55u l=55u
xc9 tap9 vss cap_cmim w=55u l=55u
xc10 tap10 vss cap_cmim w=55u l=55u
xc11 tap11 vss cap_cmim w=55u l=55u
xc12 tap12 vss cap_cmim w=55u l=55u
xc13 tap13 vss cap_cmim w=55u l=55u
xc14 tap14 vss cap_cmim w=55u l=55u
xc15 tap15 vss cap_cmim w=55u l=55u

.ends gumtik_ladder
