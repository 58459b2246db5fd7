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

* comparator gates, 15 a line of about 5 fF each (kit devices, source and drain tied)
xload_az1 vss az vss vss sg13_lv_nmos w=1u l=0.5u
xload_az2 vss az vss vss sg13_lv_nmos w=1u l=0.5u
xload_az3 vss az vss vss sg13_lv_nmos w=1u l=0.5u
xload_az4 vss az vss vss sg13_lv_nmos w=1u l=0.5u
xload_az5 vss az vss vss sg13_lv_nmos w=1u l=0.5u
xload_az6 vss az vss vss sg13_lv_nmos w=1u l=0.5u
xload_az7 vss az vss vss sg13_lv_nmos w=1u l=0.5u
xload_az8 vss az vss vss sg13_lv_nmos w=1u l=0.5u
xload_az9 vss az vss vss sg13_lv_nmos w=1u l=0.5u
xload_az10 vss az vss vss sg13_lv_nmos w=1u l=0.5u
xload_az11 vss az vss vss sg13_lv_nmos w=1u l=0.5u
xload_az12 vss az vss vss sg13_lv_nmos w=1u l=0.5u
xload_az13 vss az vss vss sg13_lv_nmos w=1u l=0.5u
xload_az14 vss az vss vss sg13_lv_nmos w=1u l=0.5u
xload_az15 vss az vss vss sg13_lv_nmos w=1u l=0.5u
xload_pd1 vss pd vss vss sg13_lv_nmos w=1u l=0.5u
xload_pd2 vss pd vss vss sg13_lv_nmos w=1u l=0.5u
xload_pd3 vss pd vss vss sg13_lv_nmos w=1u l=0.5u
xload_pd4 vss pd vss vss sg13_lv_nmos w=1u l=0.5u
xload_pd5 vss pd vss vss sg13_lv_nmos w=1u l=0.5u
xload_pd6 vss pd vss vss sg13_lv_nmos w=1u l=0.5u
xload_pd7 vss pd vss vss sg13_lv_nmos w=1u l=0.5u
xload_pd8 vss pd vss vss sg13_lv_nmos w=1u l=0.5u
xload_pd9 vss pd vss vss sg13_lv_nmos w=1u l=0.5u
xload_pd10 vss pd vss vss sg13_lv_nmos w=1u l=0.5u
xload_pd11 vss pd vss vss sg13_lv_nmos w=1u l=0.5u
xload_pd12 vss pd vss vss sg13_lv_nmos w=1u l=0.5u
xload_pd13 vss pd vss vss sg13_lv_nmos w=1u l=0.5u
xload_pd14 vss pd vss vss sg13_lv_nmos w=1u l=0.5u
xload_pd15 vss pd vss vss sg13_lv_nmos w=1u l=0.5u
xload_smp1 vss smp vss vss sg13_lv_nmos w=1u l=0.5u
xload_smp2 vss smp vss vss sg13_lv_nmos w=1u l=0.5u
xload_smp3 vss smp vss vss sg13_lv_nmos w=1u l=0.5u
xload_smp4 vss smp vss vss sg13_lv_nmos w=1u l=0.5u
xload_smp5 vss smp vss vss sg13_lv_nmos w=1u l=0.5u
xload_smp6 vss smp vss vss sg13_lv_nmos w=1u l=0.5u
xload_smp7 vss smp vss vss sg13_lv_nmos w=1u l=0.5u
xload_smp8 vss smp vss vss sg13_lv_nmos w=1u l=0.5u
xload_smp9 vss smp vss vss sg13_lv_nmos w=1u l=0.5u
xload_smp10 vss smp vss vss sg13_lv_nmos w=1u l=0.5u
xload_smp11 vss smp vss vss sg13_lv_nmos w=1u l=0.5u
xload_smp12 vss smp vss vss sg13_lv_nmos w=1u l=0.5u
xload_smp13 vss smp vss vss sg13_lv_nmos w=1u l=0.5u
xload_smp14 vss smp vss vss sg13_lv_nmos w=1u l=0.5u
xload_smp15 vss smp vss vss sg13_lv_nmos w=1u l=0.5u
xload_ev1 vss ev vss vss sg13_lv_nmos w=1u l=0.5u
xload_ev2 vss ev vss vss sg13_lv_nmos w=1u l=0.5u
xload_ev3 vss ev vss vss sg13_lv_nmos w=1u l=0.5u
xload_ev4 vss ev vss vss sg13_lv_nmos w=1u l=0.5u
xload_ev5 vss ev vss vss sg13_lv_nmos w=1u l=0.5u
xload_ev6 vss ev vss vss sg13_lv_nmos w=1u l=0.5u
xload_ev7 vss ev vss vss sg13_lv_nmos w=1u l=0.5u
xload_ev8 vss ev vss vss sg13_lv_nmos w=1u l=0.5u
xload_ev9 vss ev vss vss sg13_lv_nmos w=1u l=0.5u
xload_ev10 vss ev vss vss sg13_lv_nmos w=1u l=0.5u
xload_ev11 vss ev vss vss sg13_lv_nmos w=1u l=0.5u
xload_ev12 vss ev vss vss sg13_lv_nmos w=1u l=0.5u
xload_ev13 vss ev vss vss sg13_lv_nmos w=1u l=0.5u
xload_ev14 vss ev vss vss sg13_lv_nmos w=1u l=0.5u
xload_ev15 vss ev vss vss sg13_lv_nmos w=1u l=0.5u
xload_srl1 vss srl vss vss sg13_lv_nmos w=1u l=0.5u
xload_srl2 vss srl vss vss sg13_lv_nmos w=1u l=0.5u
xload_srl3 vss srl vss vss sg13_lv_nmos w=1u l=0.5u
xload_srl4 vss srl vss vss sg13_lv_nmos w=1u l=0.5u
xload_srl5 vss srl vss vss sg13_lv_nmos w=1u l=0.5u
xload_srl6 vss srl vss vss sg13_lv_nmos w=1u l=0.5u
xload_srl7 vss srl vss vss sg13_lv_nmos w=1u l=0.5u
xload_srl8 vss srl vss vss sg13_lv_nmos w=1u l=0.5u
xload_srl9 vss srl vss vss sg13_lv_nmos w=1u l=0.5u
xload_srl10 vss srl vss vss sg13_lv_nmos w=1u l=0.5u
xload_srl11 vss srl vss vss sg13_lv_nmos w=1u l=0.5u
xload_srl12 vss srl vss vss sg13_lv_nmos w=1u l=0.5u
xload_srl13 vss srl vss vss sg13_lv_nmos w=1u l=0.5u
xload_srl14 vss srl vss vss sg13_lv_nmos w=1u l=0.5u
xload_srl15 vss srl vss vss sg13_lv_nmos w=1u l=0.5u

* headers are PMOS, so hdr_b is loaded by PMOS gates
xload_hdr1 vddd hdr_b vddd vddd sg13_lv_pmos w=1u l=0.5u
xload_hdr2 vddd hdr_b vddd vddd sg13_lv_pmos w=1u l=0.5u
xload_hdr3 vddd hdr_b vddd vddd sg13_lv_pmos w=1u l=0.5u
xload_hdr4 vddd hdr_b vddd vddd sg13_lv_pmos w=1u l=0.5u
xload_hdr5 vddd hdr_b vddd vddd sg13_lv_pmos w=1u l=0.5u
xload_hdr6 vddd hdr_b vddd vddd sg13_lv_pmos w=1u l=0.5u
xload_hdr7 vddd hdr_b vddd vddd sg13_lv_pmos w=1u l=0.5u
xload_hdr8 vddd hdr_b vddd vddd sg13_lv_pmos w=1u l=0.5u
xload_hdr9 vddd hdr_b vddd vddd sg13_lv_pmos w=1u l=0.5u
xload_hdr10 vddd hdr_b vddd vddd sg13_lv_pmos w=1u l=0.5u
xload_hdr11 vddd hdr_b vddd vddd sg13_lv_pmos w=1u l=0.5u
xload_hdr12 vddd hdr_b vddd vddd sg13_lv_pmos w=1u l=0.5u
xload_hdr13 vddd hdr_b vddd vddd sg13_lv_pmos w=1u l=0.5u
xload_hdr14 vddd hdr_b vddd vddd sg13_lv_pmos w=1u l=0.5u
xload_hdr15 vddd hdr_b vddd vddd sg13_lv_pmos w=1u l=0.5u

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
