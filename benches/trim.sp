Gumtik comparator trim steps

.param code=8 calmode=0 halfmode=0 dv=0

.include benches/comparator_setup.inc
.include benches/static_trim.inc

.control
set num_threads=1

* Bisect the threshold at codes 8, 0, 7 and 15 with the half step off, then at code 8
* with it on, in one transient. Code 8 comes first, because its threshold hardly moves
* while the bias settles after start-up, and code 0 read first came out 4 mV low at
* slow_cold. Each setting gets one cycle to settle and ten steps of
* one cycle, read 7 ns after the rising edge.
compose codes values 8 0 7 15 8
compose halves values 0 0 0 0 1
let thresholds = vector(5)
let setting = 0
let low = -32m
let high = 32m
let middle = 0
let step = -1
let unwritten = 0
let t_edge = 2n
let t_read = 9n
save v(xsr.set_b) v(xsr.reset_b) v(vddd) v(tap_source)
stop when time > $&t_read
tran 100p 575n
while const.setting lt 5

  * read this cycle's decision, after the settling cycle
  if const.step ge 0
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
      let const.unwritten = 1
      break
    end
    if above
      let const.high = const.middle
    else
      let const.low = const.middle
    end
    let const.middle = (const.low + const.high) / 2
  end
  let const.step = const.step + 1

  * close this setting and load the next one
  if const.step eq 10
    let const.thresholds[const.setting] = const.middle
    let const.setting = const.setting + 1
    let const.step = -1
    let const.low = -32m
    let const.high = 32m
    let const.middle = 0
    if const.setting lt 5
      let supply = 2 * half
      let code_now = const.codes[const.setting]
      let bit0 = supply * (code_now - 2 * floor(code_now / 2))
      let bit1 = supply * (floor(code_now / 2) - 2 * floor(code_now / 4))
      let bit2 = supply * (floor(code_now / 4) - 2 * floor(code_now / 8))
      let bit3 = supply * floor(code_now / 8)
      let half_level = supply * const.halves[const.setting]
      alter vtrim0 dc = $&bit0
      alter vtrim1 dc = $&bit1
      alter vtrim2 dc = $&bit2
      alter vtrim3 dc = $&bit3
      alter vhalf dc = $&half_level
    end
  end

  * move the input for the next cycle
  if const.setting lt 5
    let level = v(tap_source)[length(v(tap_source)) - 1] + const.middle
    alter vinput dc = $&level
    let const.t_edge = const.t_edge + 10n
    let const.t_read = const.t_read + 10n
    delete all
    stop when time > $&const.t_read
    resume
  end
end

* report the steps and half step, or say why there are none
if const.unwritten gt 0
  echo "trim: a bisection step at setting $&const.setting left the SR latch unwritten or wrote both sides, no figure"
else
  let at_mv = 1000 * const.thresholds
  echo "trim: thresholds at codes 8, 0, 7, 15 and at 8 with the half step (mV):" $&at_mv
  let bound = vecmax(abs(at_mv))
  if bound gt 31.8
    echo "trim: a threshold lies on the 32 mV search bound, no figure"
  else
    let mean_step_mv = (at_mv[3] - at_mv[1]) / 15
    let mid_step_mv = at_mv[0] - at_mv[2]
    let step_min_mv = mean_step_mv
    let step_max_mv = mid_step_mv
    if mid_step_mv lt mean_step_mv
      let step_min_mv = mid_step_mv
      let step_max_mv = mean_step_mv
    end
    echo "mean_step_mv = $&mean_step_mv"
    echo "mid_step_mv = $&mid_step_mv"
    echo "step_min_mv = $&step_min_mv"
    echo "step_max_mv = $&step_max_mv"

    * give the half step in steps, unless codes 7 and 8 share one threshold
    if abs(mid_step_mv) gt 0.01
      let half_step_ratio = (at_mv[0] - at_mv[4]) / mid_step_mv
      echo "half_step_ratio = $&half_step_ratio"
    else
      echo "trim: codes 7 and 8 give the same threshold, no half-step figure"
    end
  end
end
.endc

.end
