FO4 delay and switch resistance of sg13_lv devices

* corner, with the @NAME@ fields filled in by tables.py
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_@PROCESS@
.temp @TEMP@
.param vdd=@VDD@

* inverter with 0.5 um NMOS and 1 um PMOS fingers
.subckt inverter in out vdd vss fingers=1
xmn out in vss vss sg13_lv_nmos w={0.5u*fingers} l=0.13u ng={fingers}
xmp out in vdd vdd sg13_lv_pmos w={1u*fingers} l=0.13u ng={fingers}
.ends

* supply and input edge
vdd vdd 0 {vdd}
vin a0 0 pulse(0 {vdd} 0.2n 100p 100p 0.9n 2n)

* chain scaled by four, the third stage is measured
xs1 a0 a1 vdd 0 inverter fingers=1
xs2 a1 a2 vdd 0 inverter fingers=4
xs3 a2 a3 vdd 0 inverter fingers=16
xs4 a3 a4 vdd 0 inverter fingers=64
xs5 a4 a5 vdd 0 inverter fingers=256

* switches held on, 10 mV across, one per length
vsw s 0 0.12
vswd sd s 0.01
xr1 sd vdd s 0 sg13_lv_nmos w=1u l=0.13u ng=1
xr2 sd vdd s 0 sg13_lv_nmos w=1u l=0.5u ng=1
xr3 sd vdd s 0 sg13_lv_nmos w=1u l=1u ng=1

.control
set num_threads=1
option method=gear reltol=1e-4

* measure the third stage on both edges
tran 2p 4n
meas tran fo4_fall trig v(a2) val=@HALF@ rise=2 targ v(a3) val=@HALF@ fall=2
meas tran fo4_rise trig v(a2) val=@HALF@ fall=2 targ v(a3) val=@HALF@ rise=2
echo "fo4 = $&fo4_fall $&fo4_rise"

* on-resistance at the ends and middle of the input window
foreach vs 0.12 0.26 0.42
  alter vsw dc = $vs
  op
  echo "switch $vs $&@n.xr1.nsg13_lv_nmos[ids] $&@n.xr2.nsg13_lv_nmos[ids] $&@n.xr3.nsg13_lv_nmos[ids]"
end
quit
.endc

.end
