Gumtik comparator offset by bisection, no pre-discharge

.param code=8 calmode=0 halfmode=0 dv=0

* The set-up below is the single-comparator one, copied because an included instance
* cannot be rewired. Only the comparator's pd pin and the stand-in load on the pd line differ.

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

* blocks, with the comparator's pre-discharge left out
xphase vddd vss clk az hdr_b pd trk ev srl gumtik_phase
xbias vdda vss vbp gumtik_bias
xcmp vdda_dut vss vin tap vbp cal half az hdr_b pd_held trk ev trim0 trim1 trim2 trim3 outp outn gumtik_cmp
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

* hold pd low, load the pd line
* These come last because ngspice draws mismatch in netlist order: every device above
* then gets the draw it gets in the offset bench at the same seed.
rpd_held pd_held vss 1k
xpd_load vss pd vss vss sg13_lv_nmos w=1u l=0.13u ng=2
cpd_route pd vss 2f

.include benches/static_trim.inc

.control
set num_threads=1

* Bisect in one transient, one clock cycle a step. Each step is read 7 ns after its
* rising edge, once srl has fallen, and the input source is moved before the next edge.
* The uncancelled offset spreads wider, so the search spans 32 mV each way, in one more
* step than the offset bench and to its resolution of 0.25 mV.
let low = -32m
let high = 32m
let middle = 0
let step = 0
let unwritten = 0
let t_edge = 12n
let t_read = 19n
save v(xsr.set_b) v(xsr.reset_b) v(vddd) v(vin) v(tap) v(tap_source) v(ev) v(pd)
+ v(outp) v(outn) v(xcmp.g1) v(xcmp.g2) i(vvdda_dut)
stop when time > $&t_read
* The print step also caps ngspice's time step. 100 ps gave the thresholds of 20 ps
* within 0.1 mV at about 60% of the time.
tran 100p 95n
while const.step < 8

  * find which sense node of the SR latch fell in this cycle
  let half = v(vddd)[length(v(vddd)) - 1] / 2
  let window = (time gt const.t_edge) * (time lt const.t_edge + 6n)
  let set_low = vecmin(v(xsr.set_b) + 10 * (1 - window))
  let reset_low = vecmin(v(xsr.reset_b) + 10 * (1 - window))

  * stop on a step that wrote neither side or both
  let above = -1
  if (set_low lt half) * (reset_low gt half)
    let above = 1
  end
  if (reset_low lt half) * (set_low gt half)
    let above = 0
  end
  if above lt 0
    let const.unwritten = const.step + 1
    break
  end
  if above
    let const.high = const.middle
  else
    let const.low = const.middle
  end

  * move the input for the next step
  let const.middle = (const.low + const.high) / 2
  let const.step = const.step + 1
  if const.step < 8
    let level = v(tap_source)[length(v(tap_source)) - 1] + const.middle
    alter vinput dc = $&level
    let const.t_edge = const.t_edge + 10n
    let const.t_read = const.t_read + 10n
    delete all
    stop when time > $&const.t_read
    resume
  end
end

* print the threshold, or say why there is none
let offset_mv = 1000 * const.middle
if const.unwritten gt 0
  echo "offset: bisection step $&const.unwritten left the SR latch unwritten or wrote both sides, no threshold"
else
  if abs(offset_mv) lt 31.8
    echo "offset_mv = $&offset_mv"
  else
    echo "offset: no threshold within 32 mV of vcm"
  end
end

* report gate settling at ev and the stored difference, last cycle
let half = v(vddd)[length(v(vddd)) - 1] / 2
let t_last = const.t_edge
meas tran ev_rise when v(ev)=$&half rise=1 from=$&t_last
let input_error = v(xcmp.g1) - v(vin)
let tap_error = v(xcmp.g2) - v(tap)
meas tran input_error_at_ev find input_error at=$&ev_rise
meas tran tap_error_at_ev find tap_error at=$&ev_rise
let gate_error_mv = 1000 * abs(input_error_at_ev)
if abs(tap_error_at_ev) gt abs(input_error_at_ev)
  let gate_error_mv = 1000 * abs(tap_error_at_ev)
end
echo "gate_error_mv = $&gate_error_mv"
* read the outputs where the pd line falls, though the comparator's pin stays low
meas tran pd_end when v(pd)=$&half fall=LAST
let difference = v(outp) - v(outn)
meas tran stored find difference at=$&pd_end
let stored_difference_mv = 1000 * stored
echo "stored_difference_mv = $&stored_difference_mv"
.endc

.end
