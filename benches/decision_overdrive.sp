Gumtik comparator decision time against overdrive

.param code=8 calmode=0 halfmode=0 dv=0 overdrive_mv=3
.csparam overdrive_step={overdrive_mv / 1000}

.include benches/comparator_setup.inc
.include benches/static_trim.inc

.control
set num_threads=1

* Find the threshold as the offset bench does, one cycle a step, then step the input
* overdrive_mv above and below it in turn, one cycle each, so that q toggles every cycle.
* Two more search steps than the decision bench leave the threshold within 16 uV, a
* small share of the least overdrive.
let low = -16m
let high = 16m
let middle = 0
let step = 0
let unwritten = 0
let t_edge = 12n
let t_read = 19n
let sign = 1
save v(xsr.set_b) v(xsr.reset_b) v(q) v(ev) v(srl) v(vdda) v(vddd) v(vin) v(tap)
+ v(tap_source) v(xcmp.g1) v(xcmp.g2) i(vvdda_dut)
stop when time > $&t_read
* The print step also caps ngspice's time step. 100 ps gave the thresholds of 20 ps
* within 0.1 mV at about 60% of the time.
tran 100p 175n
while const.step < 15

  * find which sense node of the SR latch fell in this cycle
  let half = v(vddd)[length(v(vddd)) - 1] / 2
  let window = (time gt const.t_edge) * (time lt const.t_edge + 6n)
  let set_low = vecmin(v(xsr.set_b) + 10 * (1 - window))
  let reset_low = vecmin(v(xsr.reset_b) + 10 * (1 - window))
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

  * narrow the threshold, or step around it
  if const.step lt 10
    if above
      let const.high = const.middle
    else
      let const.low = const.middle
    end
    let const.middle = (const.low + const.high) / 2
  end
  if const.step gt 9
    if above ne (const.sign gt 0)
      let const.unwritten = const.step + 1
      break
    end
  end
  let const.step = const.step + 1
  if const.step lt 15
    if const.step gt 9
      let const.sign = -const.sign
    end
    let overdrive = const.overdrive_step * (const.step gt 9) * const.sign
    let level = v(tap_source)[length(v(tap_source)) - 1] + const.middle + overdrive
    alter vinput dc = $&level
    let const.t_edge = const.t_edge + 10n
    let const.t_read = const.t_read + 10n
    delete all
    stop when time > $&const.t_read
    resume
  end
end

if const.unwritten gt 0
  echo "decision: cycle $&const.unwritten left the SR latch unwritten, wrote both sides or went the wrong way, no figure"
else
  * time the last four decisions, from ev on the comparator pin to q
  let half_a = v(vdda)[length(v(vdda)) - 1] / 2
  let half_d = v(vddd)[length(v(vddd)) - 1] / 2
  let worst = 0
  let index = 1
  while index le 4
    let edge = const.t_edge - 10n * (4 - index)
    let t_ev = 0
    let t_srl = 0
    let t_q = 0
    meas tran t_ev when v(ev)=$&half_a rise=1 from=$&edge
    meas tran t_srl when v(srl)=$&half_d fall=1 from=$&t_ev
    meas tran t_q when v(q)=$&half_d cross=1 from=$&t_ev to=$&t_srl
    let delay = t_q - t_ev
    if delay gt worst
      let worst = delay
    end

    * record the gates at ev and at the decision, and the static current after it
    let input_error = v(xcmp.g1) - v(vin)
    let tap_error = v(xcmp.g2) - v(tap)
    meas tran input_at_ev find input_error at=$&t_ev
    meas tran tap_at_ev find tap_error at=$&t_ev
    meas tran input_at_q find input_error at=$&t_q
    meas tran tap_at_q find tap_error at=$&t_q
    let t_settled = t_q + 0.5n
    let t_end = t_srl - 0.1n
    meas tran supply avg i(vvdda_dut) from=$&t_settled to=$&t_end
    let static_ua = -1e6 * supply
    let vin_ev_mv = 1000 * input_at_ev
    let tap_ev_mv = 1000 * tap_at_ev
    let vin_q_mv = 1000 * input_at_q
    let tap_q_mv = 1000 * tap_at_q
    let delay_ns = 1e9 * delay
    echo "cycle $&index: decision $&delay_ns ns; gate minus source at ev $&vin_ev_mv and $&tap_ev_mv mV, at q $&vin_q_mv and $&tap_q_mv mV; static current $&static_ua uA"
    let index = index + 1
  end

  let decision_ns = worst * 1e9
  let threshold_mv = 1000 * const.middle
  let cut_current_ua = static_ua
  echo "decision_ns = $&decision_ns"
  echo "threshold_mv = $&threshold_mv"
  echo "cut_current_ua = $&cut_current_ua"
end
.endc

.end
