Gumtik comparator decision time at 3 mV overdrive

.param code=8 calmode=0 dv=0

* supplies, ramped from zero so that every bisection step starts from the same state
vvdda vdda 0 pwl(0 0 1n {vdd})
vvddd vddd 0 pwl(0 0 1n {vdd})
vvss vss 0 0
vdriver vdriver 0 pwl(0 0 1n {vdd})

* clock from a CMOS driver through 50 ohm, rising edges at 2, 12 and 22 ns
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

* trim code and cal as static logic levels
vtrim0 trim0_source 0 {vdd * (code - 2 * floor(code / 2))}
vtrim1 trim1_source 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim2_source 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3 trim3_source 0 {vdd * floor(code / 8)}
vcal cal_source 0 {vdd * calmode}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rcal cal_source cal 1k

* blocks
xphase vddd vss clk az hdr_b pd smp ev srl gumtik_phase
xbias vdda vss vbp gumtik_bias
xcmp vdda vss vin tap vbp cal az hdr_b pd smp ev trim0 trim1 trim2 trim3 outp outn gumtik_cmp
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
xother_smp other_input smp other_input vss sg13_lv_nmos w=112u l=0.5u ng=28
xother_evb_p other_evb ev vdda vdda sg13_lv_pmos w=16.8u l=0.13u ng=14
xother_evb_n other_evb ev vss vss sg13_lv_nmos w=8.4u l=0.13u ng=14

* the other 14 tails on vbp, switched into a resistive stand-in for their pairs
xother_tail other_t vbp vdda vdda sg13_lv_pmos w=168u l=0.5u ng=56
xother_boost vss other_t vss vss sg13_lv_nmos w=28u l=2u ng=14
xother_switch other_x other_evb other_t vdda sg13_lv_pmos w=56u l=0.13u ng=28
xother_pair other_x vss vss rppd w=2u l=22u
xother_reset other_x pd vss vss sg13_lv_nmos w=14u l=0.13u ng=28

* the other 14 latches on srl
xother_srl_n vss srl vss vss sg13_lv_nmos w=28u l=0.13u ng=28
xother_srl_p vddd srl vddd vddd sg13_lv_pmos w=8.4u l=0.13u ng=28

* routes along the comparator row, estimate
cwire_az az vss 40f
cwire_hdr hdr_b vss 40f
cwire_pd pd vss 40f
cwire_smp smp vss 40f
cwire_ev ev vss 40f
cwire_srl srl vss 40f
cwire_vbp vbp vss 20f

.control
set num_threads=1

* find the threshold first, as in the offset bench, two cycles a bisection step
let low = -40m
let high = 40m
let middle = 0
let step = 0
let t_read = 26.8n
let sign = 1
let cycle = 0
save v(q) v(qb) v(ev) v(srl) v(vdda) v(vddd) v(tap_source)
stop when time > $&t_read
tran 20p 260n
while const.step < 10
  let q_end = v(q)[length(v(q)) - 1]
  let qb_end = v(qb)[length(v(qb)) - 1]
  if q_end > qb_end
    let const.high = const.middle
  else
    let const.low = const.middle
  end
  let const.middle = (const.low + const.high) / 2
  let const.step = const.step + 1
  if const.step < 10
    let level = v(tap_source)[length(v(tap_source)) - 1] + const.middle
    alter vinput dc = $&level
    let const.t_read = const.t_read + 20n
    delete all
    stop when time > $&const.t_read
    resume
  end
end

* then 3 mV above and below it in turn, one cycle each, so that q toggles every cycle
while const.cycle < 5
  let level = v(tap_source)[length(v(tap_source)) - 1] + const.middle + const.sign * 3m
  alter vinput dc = $&level
  let const.t_read = const.t_read + 10n
  let const.sign = -const.sign
  let const.cycle = const.cycle + 1
  delete all
  stop when time > $&const.t_read
  resume
end
delete all
resume

* decision time of cycles 2 to 5, from ev on the comparator pin to q
* A cycle whose q does not reach vddd/2 before srl falls is counted as the whole window.
let half_a = v(vdda)[length(v(vdda)) - 1] / 2
let half_d = v(vddd)[length(v(vddd)) - 1] / 2
let worst = 0
let conflicts = 0
let index = 2
while index <= 5
  let edge = const.t_read - 4.8n - 10n * (5 - index)
  let t_ev = 0
  let t_srl = 0
  let t_q = 0
  meas tran t_ev when v(ev)=$&half_a rise=1 from=$&edge
  meas tran t_srl when v(srl)=$&half_d fall=1 from=$&t_ev
  let t_q = t_srl
  if index - 2 * floor(index / 2) eq 1
    meas tran t_q when v(q)=$&half_d rise=1 from=$&t_ev to=$&t_srl
  else
    meas tran t_q when v(q)=$&half_d fall=1 from=$&t_ev to=$&t_srl
  end
  let delay = t_q - t_ev
  if delay > worst
    let worst = delay
  end

  * both latch outputs high after ev + 0.2 ns
  let t_check = t_ev + 0.2n
  let both = (v(q) gt half_d) * (v(qb) gt half_d) * (time gt t_check) * (time lt t_srl)
  if vecmax(both) > 0
    let conflicts = conflicts + 1
  end
  let index = index + 1
end

let decision_ns = worst * 1e9
let threshold_mv = 1000 * const.middle
echo "decision_ns = $&decision_ns"
echo "threshold_mv = $&threshold_mv"
echo "latch_conflict_cycles = $&conflicts"
.endc

.end
