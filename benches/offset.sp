Gumtik comparator offset by bisection

.param code=8 calmode=0 halfmode=0 dv=0

.include benches/comparator_setup.inc
.include benches/static_trim.inc

.control
set num_threads=1

* Bisect in one transient, one clock cycle a step. Each step is read 7 ns after its
* rising edge, once srl has fallen, and the input source is moved before the next edge.
let low = -16m
let high = 16m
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
while const.step < 7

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
  if const.step < 7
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
  if abs(offset_mv) lt 15.8
    echo "offset_mv = $&offset_mv"
  else
    echo "offset: no threshold within 16 mV of vcm"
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
meas tran pd_end when v(pd)=$&half fall=LAST
let difference = v(outp) - v(outn)
meas tran stored find difference at=$&pd_end
let stored_difference_mv = 1000 * stored
echo "stored_difference_mv = $&stored_difference_mv"
.endc

.end
