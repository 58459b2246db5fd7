Gumtik comparator calibration with the start-up logic

* supplies
vvdda vdda 0 pwl(0 0 1n {vdd})
vvddd vddd 0 pwl(0 0 1n {vdd})
vvss vss 0 0
vdriver vdriver 0 pwl(0 0 1n {vdd})

* clock from a CMOS driver through 50 ohm, rising edges at 2 ns and every 10 ns after
vclock_source clock_source 0 pulse({vdd} 0 2n 100p 100p 4.9n 10n)
xclock_p clock_driven clock_source vdriver vdriver sg13_lv_pmos w=8u l=0.13u
xclock_n clock_driven clock_source vss vss sg13_lv_nmos w=4u l=0.13u
rclock clock_driven clk 50

* input through 50 ohm, moved by the bisection once calibration is done
vinput input_source 0 {vcm}
rinput input_source vin 50

* tap through the ladder's Thevenin resistance at mid-scale and its 4.5 pF decoupling
vtap tap_source 0 {vcm}
rtap tap_source tap 200
xctap tap vss cap_cmim w=55u l=55u

* reset released at 20 ns, no recal
vreset reset_source 0 pwl(0 0 20n 0 20.1n {vdd})
vrecal recal_source 0 0
vfixed fixed_source 0 0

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

* calibration logic in Icarus, comparator 1 on q, the other decisions held low
* The logic is built for this bench with 3 votes a bit in place of 31, because devices are
* noiseless in a transient and every settled vote is the same. SETTLE is kept at 2.
aread [clk reset_source recal_source fixed_source q] [clk_d reset_d recal_d fixed_d q_d] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
alogic [clk_d reset_d recal_d
+ fixed_d fixed_d fixed_d fixed_d fixed_d fixed_d fixed_d
+ fixed_d fixed_d fixed_d fixed_d fixed_d fixed_d fixed_d q_d]
+ [cal_d trim3_d trim2_d trim1_d trim0_d done_d] calibration
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gumtik_cal_cosim.vvp"] delay=100p
adrive [cal_d trim3_d trim2_d trim1_d trim0_d done_d]
+ [cal_out trim3_out trim2_out trim1_out trim0_out done] to_pins
.model to_pins dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p

* gate output resistance of the logic's drivers
rcal cal_out cal 1k
rtrim0 trim0_out trim0 1k
rtrim1 trim1_out trim1 1k
rtrim2 trim2_out trim2 1k
rtrim3 trim3_out trim3 1k

* Keep the usual truncation tolerance, so that the comparator is solved as in the offset
* bench. ngspice would otherwise cut trtol to 1 for the bridges and double the time points.
.option xtrtol=7

.control
set num_threads=1
save v(q) v(qb) v(cal) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(reset_source) v(input_source) v(vddd)

* run until done rises
stop when v(done) gt 0.5
tran 20p 1.8u
delete all
let supply = v(vddd)[length(v(vddd)) - 1]
let half = supply / 2
let common = v(input_source)[0]
let finished = v(done)[length(v(done)) - 1] gt 0.5

* report the time and code
if finished
  let t_done = time[length(time) - 1]
  meas tran t_release when v(reset_source)=$&half rise=1
  let calibration_us = (t_done - t_release) * 1e6
  echo "calibration_us = $&calibration_us"
  let code = 0
  let weight = 1
  foreach bit trim0 trim1 trim2 trim3
    let level = v($bit)[length(v($bit)) - 1]
    if level gt half
      let code = code + weight
    end
    let weight = 2 * weight
  end
  echo "code = $&code"
else
  echo "calibration did not finish by 1.8 us"
end

* bisect on the input, two cycles a step, decisions read 6 ns after a rising edge
* The transient is paused at each step and vinput moved before it resumes, so the
* comparator keeps its trim and its mismatch sample.
if finished
  let low = -40m
  let high = 40m
  let middle = 0
  let pause = 8n + 10n * floor((t_done - 2n) / 10n)
  let step = 0
  while step lt 11
    if step gt 0
      let q_now = v(q)[length(v(q)) - 1]
      let qb_now = v(qb)[length(v(qb)) - 1]
      if q_now gt qb_now
        let high = middle
      else
        let low = middle
      end
    end
    if step lt 10
      let middle = (low + high) / 2
      let level = common + middle
      alter vinput dc = $&level
      let pause = pause + 20n
      stop when time gt $&pause
      resume
      delete all
    end
    let step = step + 1
  end
  let residual_mv = 1000 * (low + high) / 2
  echo "residual_mv = $&residual_mv"
end
.endc


.end
