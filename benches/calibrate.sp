Gumtik comparator calibration with the start-up logic

.param dv=0

.include benches/comparator_setup.inc

* release reset at 20 ns, no recal
vreset reset_source 0 pwl(0 0 20n 0 20.1n {vdd})
vrecal recal_source 0 0
vfixed fixed_source 0 0

* run the calibration logic in Icarus, comparator 1 on q, the other decisions held low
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

* drive the pins through the logic's gate output resistance, half step tied to cal as in the converter
rcal cal_out cal 1k
rhalf cal half 1
rtrim0 trim0_out trim0 1k
rtrim1 trim1_out trim1 1k
rtrim2 trim2_out trim2 1k
rtrim3 trim3_out trim3 1k

* Keep the usual truncation tolerance, so that the comparator is solved as in the offset
* bench. ngspice would otherwise cut trtol to 1 for the bridges and double the time points.
.option xtrtol=7

.control
set num_threads=1
save v(xsr.set_b) v(xsr.reset_b) v(cal) v(done) v(trim0) v(trim1) v(trim2) v(trim3)
+ v(reset_source) v(input_source) v(vddd)

* run until done rises
stop when v(done) gt 0.5
tran 100p 1u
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
  echo "calibrate: done did not rise by 1 us, no figure"
end

* Bisect on the input within 6 mV of the tap, one cycle a step, each step read 7 ns
* after its rising edge. The transient pauses at each step and vinput moves before it
* resumes, so the comparator keeps its trim and its mismatch sample. A residual beyond
* 6 mV, or a step that leaves the SR latch unwritten, gives no figure.
if finished
  let low = -6m
  let high = 6m
  let middle = 0
  let unwritten = 0
  let t_edge = 2n + 10n * floor((t_done - 2n) / 10n) + 10n
  let t_read = t_edge + 7n
  let step = 0
  while step lt 7
    if step gt 0
      let window = (time gt t_edge - 10n) * (time lt t_edge - 4n)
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
        let unwritten = step
        break
      end
      if above
        let high = middle
      else
        let low = middle
      end
    end
    if step lt 6
      let middle = (low + high) / 2
      let level = common + middle
      alter vinput dc = $&level
      stop when time gt $&t_read
      resume
      delete all
      let t_edge = t_edge + 10n
      let t_read = t_read + 10n
    end
    let step = step + 1
  end
  let residual_mv = 1000 * (low + high) / 2
  if unwritten gt 0
    echo "calibrate: bisection step $&unwritten left the SR latch unwritten or wrote both sides, no figure"
  else
    if abs(residual_mv) lt 5.9
      echo "residual_mv = $&residual_mv"
    else
      echo "calibrate: no threshold within 6 mV of the tap after calibration"
    end
  end
end
.endc

.end
