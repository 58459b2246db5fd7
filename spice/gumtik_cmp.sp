* Gumtik offset-cancelling comparator

.subckt gumtik_cmp vdda vss vin tap vbp cal half az hdr_b pd trk ev trim0 trim1 trim2 trim3 outp outn

* select vin or the tap
xcalp calb cal vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xcaln calb cal vss vss sg13_lv_nmos w=0.15u l=0.13u
xmuxv vsel calb vin vss sg13_lv_nmos w=8u l=0.5u      ; half the input switch resistance
xmuxt vsel cal tap vss sg13_lv_nmos w=8u l=0.5u
* An always-on copy of the mux sits in the tap path, so both input switches see the
* same source impedance and split their charge alike.
xmuxr vref vdda tap vss sg13_lv_nmos w=8u l=0.5u

* drive the gates from track to the end of evaluation
xs1 g1 trk vsel vss sg13_lv_nmos w=2u l=0.13u         ; 0.26 um2 on trk, where 4u/0.5u cost 53 uW of phase power
xs2 g2 trk vref vss sg13_lv_nmos w=2u l=0.13u

* clamp the gates
xz1 g1 az vss vss sg13_lv_nmos w=0.3u l=0.13u          ; gates to vss within the pre-charge
xz2 g2 az vss vss sg13_lv_nmos w=0.3u l=0.13u

* compare
xmp1 outn g1 x vdda sg13_lv_pmos w=8u l=0.2u ng=4     ; 1.6 um2 for 2.5 mV dVt sigma
xmp2 outp g2 x vdda sg13_lv_pmos w=8u l=0.2u ng=4

* pre-charge and pre-discharge x
* The pair's sources share one node x. With a switch joining two source nodes, the
* switch's threshold mismatch reached the input at 0.7 to 1.9 times its value.
xh1 x hdr_b vdda vdda sg13_lv_pmos w=1u l=0.13u      ; outputs to vdda within the 1 ns pre-charge
xh2 x hdr_b vdda vdda sg13_lv_pmos w=1u l=0.13u
xd1 x pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xd2 x pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* feed x through the tail, cut and evaluate switches
* The tail carries three times the first one's current and is cut once the outputs have
* split, so it flows only through the decision. At the 0.40 V tap it works in triode,
* where the current follows W/L, so a shorter channel keeps the gate load on vbp near
* the first one's. A larger tail raises the offset at fast_hot.
xmt t vbp vdda vdda sg13_lv_pmos w=67.2u l=0.35u ng=24  ; W/L 12 times the bias leg, 130 uA at slow_cold, 0.12 V
* The tail node rests at vdda between evaluations. This capacitor shares its charge with
* x when the switch closes, so the pair conducts within 0.1 ns instead of 0.5 ns.
xcb vss t vss vss sg13_lv_nmos w=2u l=2u               ; 40 fF
xcut tc cut t vdda sg13_lv_pmos w=8u l=0.13u            ; 24 mV at the 0.40 V tap, slow_cold
xe x evb tc vdda sg13_lv_pmos w=8u l=0.13u              ; as the cut switch, so the two drop alike

* drive the evaluate switch and ns
xevbp evb ev vdda vdda sg13_lv_pmos w=1.2u l=0.13u     ; drives the 8u switch and the evd inverter
xevbn evb ev vss vss sg13_lv_nmos w=0.6u l=0.13u
* The NMOS pair is released as soon as the tail has lifted x, so it draws its
* cancelling current while the outputs still sit at their stored levels. A later
* release left more of the PMOS threshold mismatch uncancelled.
xevdp evd evb vdda vdda sg13_lv_pmos w=1.2u l=0.13u     ; ns falls 0.09 ns after x, slow_cold
xevdn evd evb vss vss sg13_lv_nmos w=0.6u l=0.13u
xnsp ns evd vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xnsn ns evd vss vss sg13_lv_nmos w=8u l=0.13u          ; under 30 mV at 300 uA, fast_hot, where 2u left the loser at 0.46 V
* The PMOS latch is released from the same edge through a slow pull-down, so its
* switch closes after ns has fallen and the NMOS pair has begun to split the outputs.
xrelp rel_b evd vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xreln rel_b evd vss vss sg13_lv_nmos w=0.3u l=0.5u    ; falls 0.09 ns after ns, slow_cold

* regenerate through the NMOS pair
* This pair, not the input pair, sets most of the offset. With it at 4u/0.5u, a larger
* input pair (16u/0.2u) or a smaller one (4u/0.4u) raised the offset instead of lowering it.
xmn1 outn outp ns vss sg13_lv_nmos w=6u l=0.5u ng=2    ; 3 um2 for 3.2 mV dVt sigma, 12u/0.25u raised the sigma by 0.4 mV
xmn2 outp outn ns vss sg13_lv_nmos w=6u l=0.5u ng=2

* pull the winner up through the PMOS pair
* Its sources go to x, never to vdda, so a winner held at x cannot feed x backward
* through the other input device and the static current stays the tail's.
xmq1 outn outp xq vdda sg13_lv_pmos w=2u l=0.13u        ; lifts the winner toward the SR latch's threshold, 4u was slower
xmq2 outp outn xq vdda sg13_lv_pmos w=2u l=0.13u
xqs xq rel_b x vdda sg13_lv_pmos w=2u l=0.13u          ; release switch, open through sensing

* detect the split and cut the tail
* split_b falls once either output exceeds the other by an NMOS threshold, a little after
* the SR latch has written, and cut then opens the tail. The outputs keep their levels on
* their own capacitance until ev falls.
xsplp split_b evd vdda vdda sg13_lv_pmos w=0.3u l=0.13u    ; recharged while ev is low
xspl1 split_b outp outn vss sg13_lv_nmos w=0.15u l=0.26u   ; slow on purpose, a faster pair raised the offset; 0.45 ns after q drawn, tt
xspl2 split_b outn outp vss sg13_lv_nmos w=0.15u l=0.26u
xcutp cut split_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u   ; minimum, one 8u gate to drive
xcutn cut split_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* trim the threshold
xtrim vdda vss outp outn half trim0 trim1 trim2 trim3 ev az gumtik_trim

.ends gumtik_cmp
