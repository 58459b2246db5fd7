Gumtik phase generator with 15 comparator loads a line

* supplies, ramped from zero because the operating point of the full block fails at slow_cold
vvddd vddd 0 pwl(0 0 1n {vdd})
vvss vss 0 0
vdriver vdriver 0 pwl(0 0 1n {vdd})

* clock from a CMOS driver through 50 ohm, first rising edge near 2 ns
vclock_source clock_source 0 pulse({vdd} 0 2n 100p 100p 4.9n 10n)
xclock_p clock_driven clock_source vdriver vdriver sg13_lv_pmos w=8u l=0.13u
xclock_n clock_driven clock_source vss vss sg13_lv_nmos w=4u l=0.13u
rclock clock_driven clk 50

xphase vddd vss clk az hdr_b pd trk ev srl gumtik_phase

* the 15 comparators on each line, same phase-pin devices as in gumtik_cmp
xcomparators_az vss az_far vss vss sg13_lv_nmos w=9u l=0.13u ng=30
xcomparators_pd vss pd_far vss vss sg13_lv_nmos w=15u l=0.13u ng=30
xcomparators_hdr vddd hdr_b_far vddd vddd sg13_lv_pmos w=30u l=0.13u ng=30
vcomparators_input comparators_input 0 0.26
xcomparators_trk comparators_input trk_far comparators_input vss sg13_lv_nmos w=60u l=0.13u ng=30
xcomparators_evb_p comparators_evb ev_far vddd vddd sg13_lv_pmos w=18u l=0.13u ng=15
xcomparators_evb_n comparators_evb ev_far vss vss sg13_lv_nmos w=9u l=0.13u ng=15

* the 15 trim arrays on ev and az, their ns copy and reset inverters
xtrims_ev_p trims_evb ev_far vddd vddd sg13_lv_pmos w=18u l=0.13u ng=15
xtrims_ev_n trims_evb ev_far vss vss sg13_lv_nmos w=9u l=0.13u ng=15
xtrims_az_p trims_azb az_far vddd vddd sg13_lv_pmos w=4.5u l=0.13u ng=15
xtrims_az_n trims_azb az_far vss vss sg13_lv_nmos w=2.25u l=0.13u ng=15

* the 15 SR latches on srl, footers and pre-charge devices
xlatches_srl_n vss srl_far vss vss sg13_lv_nmos w=60u l=0.13u ng=30
xlatches_srl_p vddd srl_far vddd vddd sg13_lv_pmos w=9u l=0.13u ng=30

* route to the comparator row, estimate
* Every load sits at the far end of about 250 um of Metal2 (120 ohm), so the lines are
* judged at the farthest comparator's pin.
rwire_az az az_far 120
rwire_hdr hdr_b hdr_b_far 120
rwire_pd pd pd_far 120
rwire_trk trk trk_far 120
rwire_ev ev ev_far 120
rwire_srl srl srl_far 120
cwire_az az_far vss 40f
cwire_hdr hdr_b_far vss 40f
cwire_pd pd_far vss 40f
cwire_trk trk_far vss 40f
cwire_ev ev_far vss 40f
cwire_srl srl_far vss 40f

.control
set num_threads=1
save v(vddd) v(clk) v(az_far) v(hdr_b_far) v(pd_far) v(trk_far) v(ev_far) v(srl_far) i(vvddd)
tran 10p 54n

let half = v(vddd)[length(v(vddd)) - 1] / 2
let missing = 0
let gap_min = 1
let precharge_min = 1

* edges of cycles 3 to 5, each taken after its own rising clock edge
let cycle = 3
while cycle <= 5
  let t_clk = -1
  meas tran t_clk when v(clk)=$&half rise=$&cycle
  let t_az_fall = -1
  let t_az_rise = -1
  let t_pd_fall = -1
  let t_pd_rise = -1
  let t_trk_rise = -1
  let t_trk_fall = -1
  let t_ev_rise = -1
  let t_ev_fall = -1
  let t_srl_fall = -1
  let t_hdr_fall = -1
  let t_hdr_rise = -1
  meas tran t_az_fall when v(az_far)=$&half fall=1 from=$&t_clk
  meas tran t_az_rise when v(az_far)=$&half rise=1 from=$&t_clk
  meas tran t_pd_fall when v(pd_far)=$&half fall=1 from=$&t_clk
  meas tran t_pd_rise when v(pd_far)=$&half rise=1 from=$&t_clk
  meas tran t_trk_rise when v(trk_far)=$&half rise=1 from=$&t_clk
  meas tran t_trk_fall when v(trk_far)=$&half fall=1 from=$&t_clk
  meas tran t_ev_rise when v(ev_far)=$&half rise=1 from=$&t_clk
  meas tran t_ev_fall when v(ev_far)=$&half fall=1 from=$&t_clk
  meas tran t_srl_fall when v(srl_far)=$&half fall=1 from=$&t_clk
  meas tran t_hdr_fall when v(hdr_b_far)=$&half fall=1 from=$&t_clk
  meas tran t_hdr_rise when v(hdr_b_far)=$&half rise=1 from=$&t_clk

  * a failed measure keeps its old value, so each edge must lie after this clock edge
  if t_clk < 0
    let missing = missing + 1
  end
  foreach edge t_az_fall t_az_rise t_pd_fall t_pd_rise t_trk_rise t_trk_fall t_ev_rise t_ev_fall t_srl_fall t_hdr_fall t_hdr_rise
    if $edge < t_clk
      let missing = missing + 1
    end
  end

  * gaps in order of the cycle
  let gap_az_trk = t_trk_rise - t_az_fall
  let gap_pd_trk = t_trk_rise - t_pd_fall
  let gap_trk_ev = t_ev_rise - t_trk_rise
  let gap_pd_ev = t_ev_rise - t_pd_fall
  let gap_srl_ev = t_ev_fall - t_srl_fall
  let gap_srl_trk = t_trk_fall - t_srl_fall
  let gap_ev_az = t_az_rise - t_ev_fall
  let gap_trk_az = t_az_rise - t_trk_fall
  let gap_ev_hdr = t_hdr_fall - t_ev_fall
  let gap_hdr_pd = t_pd_rise - t_hdr_rise
  let gap_ev_pd = t_pd_rise - t_ev_fall
  let gap_trk_pd = t_pd_rise - t_trk_fall
  compose gaps values $&gap_az_trk $&gap_pd_trk $&gap_trk_ev $&gap_pd_ev $&gap_srl_ev $&gap_srl_trk $&gap_ev_az $&gap_trk_az $&gap_ev_hdr $&gap_hdr_pd $&gap_ev_pd $&gap_trk_pd
  let gaps_ps = gaps * 1e12
  echo "cycle $&cycle gaps_ps:" $&gaps_ps
  if vecmin(gaps) < gap_min
    let gap_min = vecmin(gaps)
  end
  if t_hdr_rise - t_hdr_fall < precharge_min
    let precharge_min = t_hdr_rise - t_hdr_fall
  end
  compose edges_ns values $&t_az_fall $&t_pd_fall $&t_trk_rise $&t_trk_fall $&t_ev_rise $&t_srl_fall $&t_ev_fall $&t_az_rise $&t_hdr_fall $&t_hdr_rise $&t_pd_rise
  let edges_ns = (edges_ns - t_clk) * 1e9
  echo "cycle $&cycle edges after clk (ns):" $&edges_ns
  let cycle = cycle + 1
end

* smallest reach of every line toward each rail over the three cycles
let t_first = -1
let t_last = -1
meas tran t_first when v(clk)=$&half rise=3
meas tran t_last when v(clk)=$&half rise=6
let span = (time gt t_first) * (time lt t_last)
let supply = 2 * half
let reach_min = 1
foreach line az_far hdr_b_far pd_far trk_far ev_far srl_far
  let top = vecmax(v($line) * span - 10 * (1 - span))
  let bottom = vecmin(v($line) * span + 10 * (1 - span))
  let reach_high = top / supply
  let reach_low = 1 - bottom / supply
  echo "line $line swings from $&bottom to $&top V"
  if reach_high lt reach_min
    let reach_min = reach_high
  end
  if reach_low lt reach_min
    let reach_min = reach_low
  end
end

* average supply power over the three cycles
let t_start = -1
meas tran t_start when v(clk)=$&half rise=3
let t_stop = t_start + 30n
meas tran idd avg i(vvddd) from=$&t_start to=$&t_stop

if missing > 0
  echo "phase: $&missing edges missing, no figures"
else
  let min_gap_ps = gap_min * 1e12
  let min_swing_pct = 100 * reach_min
  let precharge_ns = precharge_min * 1e9
  let phase_power_uw = -idd * 2 * half * 1e6
  echo "min_gap_ps = $&min_gap_ps"
  echo "min_swing_pct = $&min_swing_pct"
  echo "precharge_ns = $&precharge_ns"
  echo "phase_power_uw = $&phase_power_uw"
end
.endc
.end
