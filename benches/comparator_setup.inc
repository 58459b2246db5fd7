* Gumtik single-comparator set-up

* blocks around the comparator, for configurations that list gumtik_cmp alone
.include spice/gumtik_phase.sp
.include spice/gumtik_bias.sp
.include spice/gumtik_encoder.sp

* supplies, ramped from zero so that every run starts from the same state
* The comparator under test has a supply of its own, so that its current can be read.
vvdda vdda 0 pwl(0 0 1n {vdd})
vvdda_dut vdda_dut 0 pwl(0 0 1n {vdd})
vvddd vddd 0 pwl(0 0 1n {vdd})
vvss vss 0 0
vdriver vdriver 0 pwl(0 0 1n {vdd})

* clock from a CMOS driver through 50 ohm, rising edges at 2 ns and every 10 ns after
vclock_source clock_source 0 pulse({vdd} 0 2n 100p 100p 4.9n 10n)
xclock_p clock_driven clock_source vdriver vdriver sg13_lv_pmos w=8u l=0.13u
xclock_n clock_driven clock_source vss vss sg13_lv_nmos w=4u l=0.13u
rclock clock_driven clk 50

* input through 50 ohm
vinput input_source 0 {vcm + dv}
rinput input_source vin 50

* tap through the ladder's Thevenin resistance at mid-scale and its 4.5 pF decoupling
vtap tap_source 0 {vcm}
rtap tap_source tap 200
xctap tap vss cap_cmim w=55u l=55u

* blocks
xphase vddd vss clk az hdr_b pd trk ev srl gumtik_phase
xbias vdda vss vbp gumtik_bias
xcmp vdda_dut vss vin tap vbp cal half az hdr_b pd trk ev trim0 trim1 trim2 trim3 outp outn gumtik_cmp
xsr vddd vss srl outp outn q qb gumtik_sr

* next stage on the latch outputs, the bubble gate and therm buffer
xq_load_p q_load q vddd vddd sg13_lv_pmos w=1u l=0.13u
xq_load_n q_load q vss vss sg13_lv_nmos w=0.5u l=0.13u
xqb_load_p qb_load qb vddd vddd sg13_lv_pmos w=1u l=0.13u
xqb_load_n qb_load qb vss vss sg13_lv_nmos w=0.5u l=0.13u

* the other 14 comparators on each phase line, same devices as in gumtik_cmp
xother_az vss az vss vss sg13_lv_nmos w=8.4u l=0.13u ng=28
xother_pd vss pd vss vss sg13_lv_nmos w=14u l=0.13u ng=28
xother_hdr vdda hdr_b vdda vdda sg13_lv_pmos w=28u l=0.13u ng=28
vother_input other_input 0 {vcm}
xother_trk other_input trk other_input vss sg13_lv_nmos w=56u l=0.13u ng=28
xother_evb_p other_evb ev vdda vdda sg13_lv_pmos w=16.8u l=0.13u ng=14
xother_evb_n other_evb ev vss vss sg13_lv_nmos w=8.4u l=0.13u ng=14

* the other 14 trim arrays on ev and az, their ns copy and reset inverters
xother_trim_ev_p other_trim_evb ev vdda vdda sg13_lv_pmos w=16.8u l=0.13u ng=14
xother_trim_ev_n other_trim_evb ev vss vss sg13_lv_nmos w=8.4u l=0.13u ng=14
xother_trim_az_p other_trim_azb az vdda vdda sg13_lv_pmos w=4.2u l=0.13u ng=14
xother_trim_az_n other_trim_azb az vss vss sg13_lv_nmos w=2.1u l=0.13u ng=14

* the other 14 tails on vbp, switched into a resistive stand-in for their pairs
xother_tail other_t vbp vdda vdda sg13_lv_pmos w=940.8u l=0.35u ng=336
xother_boost vss other_t vss vss sg13_lv_nmos w=28u l=2u ng=14
xother_switch other_x other_evb other_t vdda sg13_lv_pmos w=112u l=0.13u ng=28
xother_pair other_x vss vss rppd w=21u l=22u
xother_reset other_x pd vss vss sg13_lv_nmos w=14u l=0.13u ng=28

* the other 14 latches on srl
xother_srl_n vss srl vss vss sg13_lv_nmos w=56u l=0.13u ng=28
xother_srl_p vddd srl vddd vddd sg13_lv_pmos w=8.4u l=0.13u ng=28

* routes along the comparator row, estimate
cwire_az az vss 40f
cwire_hdr hdr_b vss 40f
cwire_pd pd vss 40f
cwire_trk trk vss 40f
cwire_ev ev vss 40f
cwire_srl srl vss 40f
cwire_vbp vbp vss 20f
