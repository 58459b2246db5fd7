Gumtik converter thresholds by bisection

.param code1=8 code2=8 code3=8 code4=8 code5=8 code6=8 code7=8 code8=8
+ code9=8 code10=8 code11=8 code12=8 code13=8 code14=8 code15=8
.param first_tap=1 tap_stride=1 tap_count=15 settle=5

.csparam first_tap={first_tap}
.csparam tap_stride={tap_stride}
.csparam tap_count={tap_count}
.csparam settle={settle}
.csparam vrefl={vrefl}
.csparam vrefh={vrefh}

* ramp the supplies from zero, because the operating point fails at slow_cold
vvdda vdda 0 pwl(0 0 1n {vdd})
vvddd vddd 0 pwl(0 0 1n {vdd})
vvss vss 0 0
vdriver vdriver 0 pwl(0 0 1n {vdd})

* drive the references through their source resistance
vrefh_source refh_source 0 {vrefh}
rrefh refh_source vrefh 10
vrefl_source refl_source 0 {vrefl}
rrefl refl_source vrefl 10

* start the input at the first tap, through 50 ohm
vin_source in_source 0 {vrefl + (vrefh - vrefl) * first_tap / 16}
rin in_source vin 50

* drive the clock from a CMOS driver through 50 ohm, rising edges at 2 ns and every 10 ns after
vclock_source clock_source 0 pulse({vdd} 0 2n 100p 100p 4.9n 10n)
xclock_p clock_driven clock_source vdriver vdriver sg13_lv_pmos w=8u l=0.13u
xclock_n clock_driven clock_source vss vss sg13_lv_nmos w=4u l=0.13u
rclock clock_driven clk 50

* Hold each comparator's trim pins at its code through 100 ohm. A bit at 1 takes its
* level from a source with vdda's ramp, since a parameter cannot choose the rail node.
.subckt trim_pins bit0 bit1 bit2 bit3 vss code=8
vlevel0 level0 vss pwl(0 0 1n {vdd * (code - 2 * floor(code / 2))})
vlevel1 level1 vss pwl(0 0 1n {vdd * (floor(code / 2) - 2 * floor(code / 4))})
vlevel2 level2 vss pwl(0 0 1n {vdd * (floor(code / 4) - 2 * floor(code / 8))})
vlevel3 level3 vss pwl(0 0 1n {vdd * floor(code / 8)})
r0 level0 bit0 100
r1 level1 bit1 100
r2 level2 bit2 100
r3 level3 bit3 100
.ends trim_pins

* hold cal low and the trim pins at their codes
rcal cal vss 100
xtrim1 trim1_0 trim1_1 trim1_2 trim1_3 vss trim_pins code={code1}
xtrim2 trim2_0 trim2_1 trim2_2 trim2_3 vss trim_pins code={code2}
xtrim3 trim3_0 trim3_1 trim3_2 trim3_3 vss trim_pins code={code3}
xtrim4 trim4_0 trim4_1 trim4_2 trim4_3 vss trim_pins code={code4}
xtrim5 trim5_0 trim5_1 trim5_2 trim5_3 vss trim_pins code={code5}
xtrim6 trim6_0 trim6_1 trim6_2 trim6_3 vss trim_pins code={code6}
xtrim7 trim7_0 trim7_1 trim7_2 trim7_3 vss trim_pins code={code7}
xtrim8 trim8_0 trim8_1 trim8_2 trim8_3 vss trim_pins code={code8}
xtrim9 trim9_0 trim9_1 trim9_2 trim9_3 vss trim_pins code={code9}
xtrim10 trim10_0 trim10_1 trim10_2 trim10_3 vss trim_pins code={code10}
xtrim11 trim11_0 trim11_1 trim11_2 trim11_3 vss trim_pins code={code11}
xtrim12 trim12_0 trim12_1 trim12_2 trim12_3 vss trim_pins code={code12}
xtrim13 trim13_0 trim13_1 trim13_2 trim13_3 vss trim_pins code={code13}
xtrim14 trim14_0 trim14_1 trim14_2 trim14_3 vss trim_pins code={code14}
xtrim15 trim15_0 trim15_1 trim15_2 trim15_3 vss trim_pins code={code15}

xadc vdda vddd vss vin vrefh vrefl clk cal trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3 trim3_0 trim3_1 trim3_2 trim3_3 trim4_0 trim4_1 trim4_2 trim4_3 trim5_0 trim5_1 trim5_2 trim5_3 trim6_0 trim6_1 trim6_2 trim6_3 trim7_0 trim7_1 trim7_2 trim7_3 trim8_0 trim8_1 trim8_2 trim8_3 trim9_0 trim9_1 trim9_2 trim9_3 trim10_0 trim10_1 trim10_2 trim10_3 trim11_0 trim11_1 trim11_2 trim11_3 trim12_0 trim12_1 trim12_2 trim12_3 trim13_0 trim13_1 trim13_2 trim13_3 trim14_0 trim14_1 trim14_2 trim14_3 trim15_0 trim15_1 trim15_2 trim15_3 d0 d1 d2 d3 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 gumtik_adc

* load the outputs, estimates for the calibration logic and its routes
cload_d0 d0 vss 20f
cload_d1 d1 vss 20f
cload_d2 d2 vss 20f
cload_d3 d3 vss 20f
cload_therm1 therm1 vss 20f
cload_therm2 therm2 vss 20f
cload_therm3 therm3 vss 20f
cload_therm4 therm4 vss 20f
cload_therm5 therm5 vss 20f
cload_therm6 therm6 vss 20f
cload_therm7 therm7 vss 20f
cload_therm8 therm8 vss 20f
cload_therm9 therm9 vss 20f
cload_therm10 therm10 vss 20f
cload_therm11 therm11 vss 20f
cload_therm12 therm12 vss 20f
cload_therm13 therm13 vss 20f
cload_therm14 therm14 vss 20f
cload_therm15 therm15 vss 20f

* Solve with KLU, which ran a one-tap bisection about 1.2 times faster than the default
* solver and found the same threshold. Keep gear: trapezoidal integration found the same
* thresholds 1.6 times faster, but stopped the slow_cold ramp with a time step too small.
.option method=gear klu

.control
set num_threads=1
set norefvalue

* Bisect each tap of this run over 32 mV either side of its ideal voltage, eight steps of
* one conversion each, the taps one after another in one transient. The first five cycles
* after start-up settle and are not read: with one, the trim step of the first tap read
* came out large at slow_cold while the bias was still settling. Each step is read 7 ns after its rising edge, once srl
* has fallen, and the input source moves before the next edge.
let index = 0
let step = 0 - settle
let low = -32m
let high = 32m
let middle = 0
let failed = 0
let t_edge = 2n
let t_read = 9n
let cycles = settle + 8 * tap_count
let t_stop = 10n * cycles

* keep the supply and the SR latch sense nodes of this run's taps
save v(vddd)
let tap = first_tap
while tap lt first_tap + tap_stride * tap_count
  save v(xadc.xencoder.xsr{$&tap}.set_b) v(xadc.xencoder.xsr{$&tap}.reset_b)
  let tap = tap + tap_stride
end
let tap = first_tap
let ideal = vrefl + (vrefh - vrefl) * tap / 16
echo "agreement: bisecting taps from $&first_tap every $&tap_stride, $&tap_count taps in $&cycles cycles"

stop when time > $&t_read
tran 100p $&t_stop
while const.index lt const.tap_count

  * stop if the transient ended before this read
  if time[length(time) - 1] lt const.t_read - 1p
    let const.failed = 1
    echo "agreement: the transient stopped before the read at tap $&const.tap, no figure"
    break
  end

  * find which sense node of the tap's SR latch fell in this cycle, after the settling cycle
  if const.step ge 0
    let half = v(vddd)[length(v(vddd)) - 1] / 2
    let window = (time gt const.t_edge) * (time lt const.t_edge + 6n)
    let set_low = vecmin(v(xadc.xencoder.xsr{$&const.tap}.set_b) + 10 * (1 - window))
    let reset_low = vecmin(v(xadc.xencoder.xsr{$&const.tap}.reset_b) + 10 * (1 - window))
    let above = -1
    if (set_low lt half) * (reset_low gt half)
      let above = 1
    end
    if (reset_low lt half) * (set_low gt half)
      let above = 0
    end
    if above lt 0
      let const.failed = 1
      echo "agreement: step $&const.step at tap $&const.tap left the SR latch unwritten or wrote both sides, no figure"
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

  * report the tap after its eighth step and start the next one
  if const.step eq 8
    let source_v = const.ideal + const.middle
    let offset_mv = 1000 * const.middle
    echo "agreement: tap $&const.tap threshold $&source_v V at the source, $&offset_mv mV from the tap"
    let const.index = const.index + 1
    let const.tap = const.tap + const.tap_stride
    let const.ideal = const.vrefl + (const.vrefh - const.vrefl) * const.tap / 16
    let const.step = 0
    let const.low = -32m
    let const.high = 32m
    let const.middle = 0
  end

  * move the input for the next cycle
  if const.index lt const.tap_count
    let level = const.ideal + const.middle
    alter vin_source dc = $&level
    let const.t_edge = const.t_edge + 10n
    let const.t_read = const.t_read + 10n
    delete all
    stop when time > $&const.t_read
    resume
  end
end

if const.failed eq 0
  echo "agreement: all taps of this run bisected"
end
.endc

.end
