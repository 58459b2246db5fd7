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

xphase vddd vss clk az hdr_b pd smp ev srl gumtik_phase

* the 15 comparators on each line, same phase-pin devices as in gumtik_cmp
xcomparators_az vss az vss vss sg13_lv_nmos w=9u l=0.13u ng=30
xcomparators_pd vss pd vss vss sg13_lv_nmos w=15u l=0.13u ng=30
xcomparators_hdr vddd hdr_b vddd vddd sg13_lv_pmos w=30u l=0.13u ng=30
vcomparators_input comparators_input 0 0.26
xcomparators_smp comparators_input smp comparators_input vss sg13_lv_nmos w=120u l=0.5u ng=30
xcomparators_evb_p comparators_evb ev vddd vddd sg13_lv_pmos w=18u l=0.13u ng=15
xcomparators_evb_n comparators_evb ev vss vss sg13_lv_nmos w=9u l=0.13u ng=15

* the 15 SR latches on srl, footers and pre-charge devices
xlatches_srl_n vss srl vss vss sg13_lv_nmos w=30u l=0.13u ng=30
xlatches_srl_p vddd srl vddd vddd sg13_lv_pmos w=9u l=0.13u ng=30

* route to the comparator row, estimate
cwire_az az vss 40f
cwire_hdr hdr_b vss 40f
cwire_pd pd vss 40f
cwire_smp smp vss 40f
cwire_ev ev vss 40f
cwire_srl srl vss 40f

.control
set num_threads=1
save v(vddd) v(clk) v(az) v(hdr_b) v(pd) v(smp) v(ev) v(srl) i(vvddd)
tran 10p 54n

let half = v(vddd)[length(v(vddd)) - 1] / 2
let missing = 0
let gap_min = 1
let window_min = 1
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
  let t_smp_rise = -1
  let t_smp_fall = -1
  let t_ev_rise = -1
  let t_ev_fall = -1
  let t_srl_fall = -1
  let t_hdr_fall = -1
  let t_hdr_rise = -1
  meas tran t_az_fall when v(az)=$&half fall=1 from=$&t_clk
  meas tran t_az_rise when v(az)=$&half rise=1 from=$&t_clk
  meas tran t_pd_fall when v(pd)=$&half fall=1 from=$&t_clk
  meas tran t_pd_rise when v(pd)=$&half rise=1 from=$&t_clk
  meas tran t_smp_rise when v(smp)=$&half rise=1 from=$&t_clk
  meas tran t_smp_fall when v(smp)=$&half fall=1 from=$&t_clk
  meas tran t_ev_rise when v(ev)=$&half rise=1 from=$&t_clk
  meas tran t_ev_fall when v(ev)=$&half fall=1 from=$&t_clk
  meas tran t_srl_fall when v(srl)=$&half fall=1 from=$&t_clk
  meas tran t_hdr_fall when v(hdr_b)=$&half fall=1 from=$&t_clk
  meas tran t_hdr_rise when v(hdr_b)=$&half rise=1 from=$&t_clk

  * a failed measure keeps its old value, so each edge must lie after this clock edge
  if t_clk < 0
    let missing = missing + 1
  end
  foreach edge t_az_fall t_az_rise t_pd_fall t_pd_rise t_smp_rise t_smp_fall t_ev_rise t_ev_fall t_srl_fall t_hdr_fall t_hdr_rise
    if $edge < t_clk
      let missing = missing + 1
    end
  end

  * gaps in order of the cycle
  let gap_az_smp = t_smp_rise - t_az_fall
  let gap_pd_smp = t_smp_rise - t_pd_fall
  let gap_smp_ev = t_ev_rise - t_smp_fall
  let gap_srl_ev = t_ev_fall - t_srl_fall
  let gap_ev_az = t_az_rise - t_ev_fall
  let gap_ev_hdr = t_hdr_fall - t_ev_fall
  let gap_hdr_pd = t_pd_rise - t_hdr_rise
  let gap_smp_az = t_az_rise - t_smp_fall
  let gap_pd_ev = t_ev_rise - t_pd_fall
  let gap_ev_pd = t_pd_rise - t_ev_fall
  compose gaps values $&gap_az_smp $&gap_pd_smp $&gap_smp_ev $&gap_srl_ev $&gap_ev_az $&gap_ev_hdr $&gap_hdr_pd $&gap_smp_az $&gap_pd_ev $&gap_ev_pd
  let gaps_ps = gaps * 1e12
  echo "cycle $&cycle gaps_ps:" $&gaps_ps
  if vecmin(gaps) < gap_min
    let gap_min = vecmin(gaps)
  end
  if t_smp_fall - t_smp_rise < window_min
    let window_min = t_smp_fall - t_smp_rise
  end
  if t_hdr_rise - t_hdr_fall < precharge_min
    let precharge_min = t_hdr_rise - t_hdr_fall
  end
  compose edges_ns values $&t_az_fall $&t_pd_fall $&t_smp_rise $&t_smp_fall $&t_ev_rise $&t_srl_fall $&t_ev_fall $&t_az_rise $&t_hdr_fall $&t_hdr_rise $&t_pd_rise
  let edges_ns = (edges_ns - t_clk) * 1e9
  echo "cycle $&cycle edges after clk (ns):" $&edges_ns
  let cycle = cycle + 1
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
  let sample_window_ns = window_min * 1e9
  let precharge_ns = precharge_min * 1e9
  let phase_power_uw = -idd * 2 * half * 1e6
  echo "min_gap_ps = $&min_gap_ps"
  echo "sample_window_ns = $&sample_window_ns"
  echo "precharge_ns = $&precharge_ns"
  echo "phase_power_uw = $&phase_power_uw"
end
.endc
.end
