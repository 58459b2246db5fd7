Gumtik full-scale ramp at 100 MS/s

.include spice/gumtik_adc.sp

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

* ramp the input from 0.095 to 0.425 V over 66 conversions, 5 mV a conversion
vin_source in_source 0 pwl(0 0.095 20.9n 0.095 680.9n 0.425 700n 0.425)
rin in_source vin 50

* drive the clock from a CMOS driver through 50 ohm
vclock_source clock_source 0 pulse({vdd} 0 0 100p 100p 4.9n 10n)
xclock_p clock_driven clock_source vdriver vdriver sg13_lv_pmos w=8u l=0.13u
xclock_n clock_driven clock_source vss vss sg13_lv_nmos w=4u l=0.13u
rclock clock_driven clk 50

* hold the trim pins at code 8, cal low
rcal cal vss 100
rtrim1_0 trim1_0 vss 100
rtrim1_1 trim1_1 vss 100
rtrim1_2 trim1_2 vss 100
rtrim1_3 trim1_3 vdda 100
rtrim2_0 trim2_0 vss 100
rtrim2_1 trim2_1 vss 100
rtrim2_2 trim2_2 vss 100
rtrim2_3 trim2_3 vdda 100
rtrim3_0 trim3_0 vss 100
rtrim3_1 trim3_1 vss 100
rtrim3_2 trim3_2 vss 100
rtrim3_3 trim3_3 vdda 100
rtrim4_0 trim4_0 vss 100
rtrim4_1 trim4_1 vss 100
rtrim4_2 trim4_2 vss 100
rtrim4_3 trim4_3 vdda 100
rtrim5_0 trim5_0 vss 100
rtrim5_1 trim5_1 vss 100
rtrim5_2 trim5_2 vss 100
rtrim5_3 trim5_3 vdda 100
rtrim6_0 trim6_0 vss 100
rtrim6_1 trim6_1 vss 100
rtrim6_2 trim6_2 vss 100
rtrim6_3 trim6_3 vdda 100
rtrim7_0 trim7_0 vss 100
rtrim7_1 trim7_1 vss 100
rtrim7_2 trim7_2 vss 100
rtrim7_3 trim7_3 vdda 100
rtrim8_0 trim8_0 vss 100
rtrim8_1 trim8_1 vss 100
rtrim8_2 trim8_2 vss 100
rtrim8_3 trim8_3 vdda 100
rtrim9_0 trim9_0 vss 100
rtrim9_1 trim9_1 vss 100
rtrim9_2 trim9_2 vss 100
rtrim9_3 trim9_3 vdda 100
rtrim10_0 trim10_0 vss 100
rtrim10_1 trim10_1 vss 100
rtrim10_2 trim10_2 vss 100
rtrim10_3 trim10_3 vdda 100
rtrim11_0 trim11_0 vss 100
rtrim11_1 trim11_1 vss 100
rtrim11_2 trim11_2 vss 100
rtrim11_3 trim11_3 vdda 100
rtrim12_0 trim12_0 vss 100
rtrim12_1 trim12_1 vss 100
rtrim12_2 trim12_2 vss 100
rtrim12_3 trim12_3 vdda 100
rtrim13_0 trim13_0 vss 100
rtrim13_1 trim13_1 vss 100
rtrim13_2 trim13_2 vss 100
rtrim13_3 trim13_3 vdda 100
rtrim14_0 trim14_0 vss 100
rtrim14_1 trim14_1 vss 100
rtrim14_2 trim14_2 vss 100
rtrim14_3 trim14_3 vdda 100
rtrim15_0 trim15_0 vss 100
rtrim15_1 trim15_1 vss 100
rtrim15_2 trim15_2 vss 100
rtrim15_3 trim15_3 vdda 100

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

* The ramp takes 20 minutes at reltol=1e-4 and half that at the default, and its
* figures are whole codes, so it runs at the default tolerance.
.option reltol=1e-3

* Trapezoidal integration, which the other benches use, stopped the slow_cold ramp at
* 573 ns with a time step too small on vrefh, so the ramp keeps gear, solved with KLU.
.option method=gear klu

.control
set num_threads=1
save v(vin) v(clk) v(xadc.ev) v(d0) v(d1) v(d2) v(d3) v(vdda) i(vvdda) i(vvddd)
tran 0.2n 692n

* measure power over 63 cycles, ladder excluded
meas tran idda avg i(vvdda) from=50n to=680n
meas tran iddd avg i(vvddd) from=50n to=680n
meas tran supply avg v(vdda) from=50n to=680n
let power_mw = -(idda + iddd) * supply * 1000
echo "power_mw = $&power_mw"

* write the record for the code figures
linearize v(vin) v(clk) v(xadc.ev) v(d0) v(d1) v(d2) v(d3)
wrdata ramp.txt v(vin) v(clk) v(xadc.ev) v(d0) v(d1) v(d2) v(d3)
.endc
.end
