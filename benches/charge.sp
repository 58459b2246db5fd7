Gumtik comparator supply charge by interval

.param code=8 calmode=0 halfmode=0 dv=0

.include benches/comparator_setup.inc
.include benches/static_trim.inc

.control
set num_threads=1

* Find the threshold as the decision bench does, then step the input 3 mV above and
* below it in turn, one cycle each, so that the outputs split fully every cycle.
let low = -16m
let high = 16m
let middle = 0
let step = 0
let unwritten = 0
let t_edge = 12n
let t_read = 19n
let sign = 1

* Read the tail's drain current on the schematic only, where the device keeps its name;
* the extraction renumbers its devices. A zero-volt operating point lists the nodes, and
* a net named by the extraction tells the two netlists apart.
op
set drawn_view = "$?&xcmp.xtrim_evb"
destroy all
if $drawn_view
  echo "charge: extracted comparator, the tail's own current is not read"
else
  save @n.xcmp.xmt.nsg13_lv_pmos[ids]
end
save v(xsr.set_b) v(xsr.reset_b) v(q) v(ev) v(srl) v(hdr_b) v(pd) v(vdda) v(vddd)
+ v(tap_source) v(xcmp.cut) i(vvdda_dut)
stop when time > $&t_read
tran 100p 155n
while const.step < 13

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
  if const.step lt 8
    if above
      let const.high = const.middle
    else
      let const.low = const.middle
    end
    let const.middle = (const.low + const.high) / 2
  end
  if const.step gt 7
    if above ne (const.sign gt 0)
      let const.unwritten = const.step + 1
      break
    end
  end
  let const.step = const.step + 1
  if const.step lt 13
    if const.step gt 7
      let const.sign = -const.sign
    end
    let overdrive = 3m * (const.step gt 7) * const.sign
    let level = v(tap_source)[length(v(tap_source)) - 1] + const.middle + overdrive
    alter vinput dc = $&level
    let const.t_edge = const.t_edge + 10n
    let const.t_read = const.t_read + 10n
    echo "charge: step $&const.step, input $&level V"
    delete all
    stop when time > $&const.t_read
    resume
  end
end

* run on to the next evaluation, so that the last cycle is whole
if const.unwritten eq 0
  delete all
  resume
end

let failed = 0
if const.unwritten gt 0
  echo "charge: cycle $&const.unwritten left the SR latch unwritten, wrote both sides or went the wrong way, no figure"
  let failed = 1
end

if failed eq 0
  let half_a = v(vdda)[length(v(vdda)) - 1] / 2
  let half_d = v(vddd)[length(v(vddd)) - 1] / 2
  let supply = -i(vvdda_dut)

  * time the cut against the SR latch over the last four decisions
  let latest = 0
  let earliest = 1
  let index = 1
  while index le 4
    let edge = const.t_edge - 10n * (4 - index)
    let t_ev = 0
    let t_srl = 0
    let t_q = 0
    let t_cut = 0
    meas tran t_ev when v(ev)=$&half_a rise=1 from=$&edge
    meas tran t_srl when v(srl)=$&half_d fall=1 from=$&t_ev
    meas tran t_q when v(q)=$&half_d cross=1 from=$&t_ev to=$&t_srl
    meas tran t_cut when v(xcmp.cut)=$&half_a rise=1 from=$&t_ev to=$&t_srl
    if (t_ev lt edge) + (t_q le t_ev) + (t_cut le t_ev)
      echo "charge: cycle $&index has no ev edge, latch output or cut before srl falls, no figure"
      let failed = 1
      break
    end
    let decision_ns = 1e9 * (t_q - t_ev)
    let cut_ns = 1e9 * (t_cut - t_ev)
    let after_ns = 1e9 * (t_cut - t_q)
    echo "charge: cycle $&index, q $&decision_ns ns and cut $&cut_ns ns after ev, cut $&after_ns ns after q"
    if after_ns gt latest
      let latest = after_ns
    end
    if after_ns lt earliest
      let earliest = after_ns
    end
    let index = index + 1
  end
end

if failed eq 0
  * split the last two cycles, one of each overdrive sign, at the phase edges
  let sums = vector(9) * 0
  let index = 1
  while index le 2
    let edge = const.t_edge - 10n * (2 - index)
    let t_ev = 0
    let t_cut = 0
    let t_fall = 0
    let t_on = 0
    let t_off = 0
    let t_pd = 0
    let t_pd_end = 0
    let t_next = 0
    meas tran t_ev when v(ev)=$&half_a rise=1 from=$&edge
    meas tran t_cut when v(xcmp.cut)=$&half_a rise=1 from=$&t_ev
    meas tran t_fall when v(ev)=$&half_a fall=1 from=$&t_ev
    meas tran t_on when v(hdr_b)=$&half_d fall=1 from=$&t_fall
    meas tran t_off when v(hdr_b)=$&half_d rise=1 from=$&t_on
    meas tran t_pd when v(pd)=$&half_d rise=1 from=$&t_off
    meas tran t_pd_end when v(pd)=$&half_d fall=1 from=$&t_pd
    meas tran t_next when v(ev)=$&half_a rise=1 from=$&t_pd_end
    let order = (t_ev ge edge) * (t_cut gt t_ev) * (t_fall gt t_cut) * (t_on gt t_fall)
    let order = order * (t_off gt t_on) * (t_pd gt t_off) * (t_pd_end gt t_pd) * (t_next gt t_pd_end)
    if order eq 0
      echo "charge: cycle $&index has its phase edges out of order or missing, no figure"
      let failed = 1
      break
    end

    * integrate the comparator's supply over each interval
    let q_ev = 0
    let q_cut = 0
    let q_fall = 0
    let q_pc = 0
    let q_gap = 0
    let q_pd = 0
    let q_wait = 0
    let q_all = 0
    let i_tail = 0
    let i_supply = 0
    meas tran q_ev integ supply from=$&t_ev to=$&t_cut
    meas tran q_cut integ supply from=$&t_cut to=$&t_fall
    meas tran q_fall integ supply from=$&t_fall to=$&t_on
    meas tran q_pc integ supply from=$&t_on to=$&t_off
    meas tran q_gap integ supply from=$&t_off to=$&t_pd
    meas tran q_pd integ supply from=$&t_pd to=$&t_pd_end
    meas tran q_wait integ supply from=$&t_pd_end to=$&t_next
    meas tran q_all integ supply from=$&t_ev to=$&t_next
    meas tran i_supply avg supply from=$&t_ev to=$&t_cut
    if $drawn_view eq 0
      meas tran i_tail avg @n.xcmp.xmt.nsg13_lv_pmos[ids] from=$&t_ev to=$&t_cut
    end
    if (q_all le 0) + (i_supply le 0) + (i_tail le 0) * ($drawn_view eq 0)
      echo "charge: cycle $&index gave no supply charge or no tail current, no figure"
      let failed = 1
      break
    end
    let parts = vector(9) * 0
    let parts[0] = 1e15 * q_ev
    let parts[1] = 1e15 * q_cut
    let parts[2] = 1e15 * q_fall
    let parts[3] = 1e15 * q_pc
    let parts[4] = 1e15 * q_pd
    let parts[5] = 1e15 * (q_gap + q_wait)
    let parts[6] = 1e15 * q_all
    let parts[7] = 1e6 * i_tail
    let parts[8] = 1e6 * i_supply
    let sums = sums + parts
    let ev_fc = parts[0]
    let cut_fc = parts[1]
    let fall_fc = parts[2]
    let pc_fc = parts[3]
    let pd_fc = parts[4]
    let rest_fc = parts[5]
    let whole_fc = parts[6]
    let tail_ua = parts[7]
    let supply_ua = parts[8]
    echo "charge: cycle $&index, ev to cut $&ev_fc, cut to ev fall $&cut_fc, ev fall to headers $&fall_fc, pre-charge $&pc_fc, pre-discharge $&pd_fc, rest $&rest_fc, whole cycle $&whole_fc fC; supply from ev to the cut $&supply_ua uA"
    if $drawn_view eq 0
      echo "charge: cycle $&index, tail from ev to the cut $&tail_ua uA"
    end
    let index = index + 1
  end
end

if failed eq 0
  let mean = sums / 2
  let charge_ev_to_cut_fc = mean[0]
  let charge_cut_to_ev_fall_fc = mean[1]
  let charge_ev_fall_to_headers_fc = mean[2]
  let charge_precharge_fc = mean[3]
  let charge_predischarge_fc = mean[4]
  let charge_rest_fc = mean[5]
  let charge_total_fc = mean[6]
  let tail_current_ua = mean[7]
  let supply_to_cut_ua = mean[8]
  let cut_after_latch_ns = latest
  let cut_after_latch_min_ns = earliest
  echo "charge_ev_to_cut_fc = $&charge_ev_to_cut_fc"
  echo "charge_cut_to_ev_fall_fc = $&charge_cut_to_ev_fall_fc"
  echo "charge_ev_fall_to_headers_fc = $&charge_ev_fall_to_headers_fc"
  echo "charge_precharge_fc = $&charge_precharge_fc"
  echo "charge_predischarge_fc = $&charge_predischarge_fc"
  echo "charge_rest_fc = $&charge_rest_fc"
  echo "charge_total_fc = $&charge_total_fc"
  echo "supply_to_cut_ua = $&supply_to_cut_ua"
  if $drawn_view eq 0
    echo "tail_current_ua = $&tail_current_ua"
  end
  echo "cut_after_latch_ns = $&cut_after_latch_ns"
  echo "cut_after_latch_min_ns = $&cut_after_latch_min_ns"
end
.endc

.end
