* Gumtik offset-cancelling comparator

.subckt gumtik_cmp vdda vss vin tap vbp cal az hdr_b pd smp ev trim0 trim1 trim2 trim3 outp outn

* cal mux
xcalp calb cal vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xcaln calb cal vss vss sg13_lv_nmos w=0.15u l=0.13u
xmuxv vsel calb vin vss sg13_lv_nmos w=8u l=0.5u      ; half the sampling switch resistance
xmuxt vsel cal tap vss sg13_lv_nmos w=8u l=0.5u
* An always-on copy of the mux sits in the tap path, so both sampling switches see the
* same source impedance when they open. Without it the charge split left 30 mV of offset.
xmuxr vref vdda tap vss sg13_lv_nmos w=8u l=0.5u

* sampling switches
xs1 g1 smp vsel vss sg13_lv_nmos w=4u l=0.5u          ; 0.23 V overdrive, 1.1 kohm at ss, -40 C, 1.08 V, 0.42 V
xs2 g2 smp vref vss sg13_lv_nmos w=4u l=0.5u

* gate clamps
xz1 g1 az vss vss sg13_lv_nmos w=0.3u l=0.13u          ; 40 fF to vss within the 1 ns before pre-discharge ends
xz2 g2 az vss vss sg13_lv_nmos w=0.3u l=0.13u

* gate hold capacitors
* The gates float through evaluation and follow x through the pair's Cgs. 30 fF to vss
* keeps the sampled difference at about 0.8 of its value when the pair turns on.
xcg1 g1 vss cap_cmim w=4.5u l=4.5u
xcg2 g2 vss cap_cmim w=4.5u l=4.5u

* input pair
xmp1 outn g1 x vdda sg13_lv_pmos w=8u l=0.2u ng=4     ; gm/ID 18 at 10 uA, 1.6 um2 for 2.5 mV dVt sigma
xmp2 outp g2 x vdda sg13_lv_pmos w=8u l=0.2u ng=4

* headers and pre-discharge
* The pair's sources share one node x. With a switch joining two source nodes, the
* switch's threshold mismatch reached the input at 0.7 to 1.9 times its value.
xh1 x hdr_b vdda vdda sg13_lv_pmos w=1u l=0.13u      ; outputs to vdda within the 1 ns pre-charge
xh2 x hdr_b vdda vdda sg13_lv_pmos w=1u l=0.13u
xd1 x pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xd2 x pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* tail and evaluate switch
xmt t vbp vdda vdda sg13_lv_pmos w=12u l=0.5u ng=4     ; 1:1 with the bias leg, 20 uA at tt
* The tail node rests at vdda between evaluations. This capacitor shares its charge with
* x when the switch closes, so the pair conducts within 0.1 ns instead of 0.5 ns.
xcb vss t vss vss sg13_lv_nmos w=2u l=2u               ; 40 fF
xe x evb t vdda sg13_lv_pmos w=4u l=0.13u

* evaluate drivers
xevbp evb ev vdda vdda sg13_lv_pmos w=1.2u l=0.13u
xevbn evb ev vss vss sg13_lv_nmos w=0.6u l=0.13u
* The cross-coupled pair is released about 0.3 ns after the tail, so the input pair has
* charged the outputs before the latch regenerates.
xevdp evd evb vdda vdda sg13_lv_pmos w=0.6u l=0.5u     ; delay stage
xevdn evd evb vss vss sg13_lv_nmos w=0.3u l=0.5u
xnsp ns evd vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xnsn ns evd vss vss sg13_lv_nmos w=2u l=0.13u          ; under 20 mV at the 20 uA tail current

* cross-coupled pair
xmn1 outn outp ns vss sg13_lv_nmos w=4u l=0.5u         ; 2 um2 for 3.9 mV dVt sigma
xmn2 outp outn ns vss sg13_lv_nmos w=4u l=0.5u

* trim
xtrim vdda vss outp outn cal trim0 trim1 trim2 trim3 gumtik_trim

.ends gumtik_cmp
