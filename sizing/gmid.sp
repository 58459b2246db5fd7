gm/ID sweep of sg13_lv NMOS and PMOS

* corner, with the @NAME@ fields filled in by tables.py
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_@PROCESS@
.temp @TEMP@

* sweep sources
vg g 0 0
vd d 0 0
vb b 0 0

* PMOS terminals mirror the NMOS ones about ground
egp gp 0 g 0 -1
edp dp 0 d 0 -1
ebp bp 0 b 0 -1

* devices, one per length
xn1 d g 0 b sg13_lv_nmos w=2u l=0.13u ng=1
xn2 d g 0 b sg13_lv_nmos w=2u l=0.2u ng=1
xn3 d g 0 b sg13_lv_nmos w=2u l=0.3u ng=1
xn4 d g 0 b sg13_lv_nmos w=2u l=0.5u ng=1
xn5 d g 0 b sg13_lv_nmos w=2u l=1u ng=1
xn6 d g 0 b sg13_lv_nmos w=2u l=2u ng=1
xn7 d g 0 b sg13_lv_nmos w=2u l=4u ng=1
xp1 dp gp 0 bp sg13_lv_pmos w=2u l=0.13u ng=1
xp2 dp gp 0 bp sg13_lv_pmos w=2u l=0.2u ng=1
xp3 dp gp 0 bp sg13_lv_pmos w=2u l=0.3u ng=1
xp4 dp gp 0 bp sg13_lv_pmos w=2u l=0.5u ng=1
xp5 dp gp 0 bp sg13_lv_pmos w=2u l=1u ng=1
xp6 dp gp 0 bp sg13_lv_pmos w=2u l=2u ng=1
xp7 dp gp 0 bp sg13_lv_pmos w=2u l=4u ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* sweep voltages and the operating point of every device
save v(g) v(d)
save @n.xn1.nsg13_lv_nmos[ids] @n.xn1.nsg13_lv_nmos[gm] @n.xn1.nsg13_lv_nmos[gds] @n.xn1.nsg13_lv_nmos[cgg] @n.xn1.nsg13_lv_nmos[cgsol] @n.xn1.nsg13_lv_nmos[cgdol] @n.xn1.nsg13_lv_nmos[vth]
save @n.xn2.nsg13_lv_nmos[ids] @n.xn2.nsg13_lv_nmos[gm] @n.xn2.nsg13_lv_nmos[gds] @n.xn2.nsg13_lv_nmos[cgg] @n.xn2.nsg13_lv_nmos[cgsol] @n.xn2.nsg13_lv_nmos[cgdol] @n.xn2.nsg13_lv_nmos[vth]
save @n.xn3.nsg13_lv_nmos[ids] @n.xn3.nsg13_lv_nmos[gm] @n.xn3.nsg13_lv_nmos[gds] @n.xn3.nsg13_lv_nmos[cgg] @n.xn3.nsg13_lv_nmos[cgsol] @n.xn3.nsg13_lv_nmos[cgdol] @n.xn3.nsg13_lv_nmos[vth]
save @n.xn4.nsg13_lv_nmos[ids] @n.xn4.nsg13_lv_nmos[gm] @n.xn4.nsg13_lv_nmos[gds] @n.xn4.nsg13_lv_nmos[cgg] @n.xn4.nsg13_lv_nmos[cgsol] @n.xn4.nsg13_lv_nmos[cgdol] @n.xn4.nsg13_lv_nmos[vth]
save @n.xn5.nsg13_lv_nmos[ids] @n.xn5.nsg13_lv_nmos[gm] @n.xn5.nsg13_lv_nmos[gds] @n.xn5.nsg13_lv_nmos[cgg] @n.xn5.nsg13_lv_nmos[cgsol] @n.xn5.nsg13_lv_nmos[cgdol] @n.xn5.nsg13_lv_nmos[vth]
save @n.xn6.nsg13_lv_nmos[ids] @n.xn6.nsg13_lv_nmos[gm] @n.xn6.nsg13_lv_nmos[gds] @n.xn6.nsg13_lv_nmos[cgg] @n.xn6.nsg13_lv_nmos[cgsol] @n.xn6.nsg13_lv_nmos[cgdol] @n.xn6.nsg13_lv_nmos[vth]
save @n.xn7.nsg13_lv_nmos[ids] @n.xn7.nsg13_lv_nmos[gm] @n.xn7.nsg13_lv_nmos[gds] @n.xn7.nsg13_lv_nmos[cgg] @n.xn7.nsg13_lv_nmos[cgsol] @n.xn7.nsg13_lv_nmos[cgdol] @n.xn7.nsg13_lv_nmos[vth]
save @n.xp1.nsg13_lv_pmos[ids] @n.xp1.nsg13_lv_pmos[gm] @n.xp1.nsg13_lv_pmos[gds] @n.xp1.nsg13_lv_pmos[cgg] @n.xp1.nsg13_lv_pmos[cgsol] @n.xp1.nsg13_lv_pmos[cgdol] @n.xp1.nsg13_lv_pmos[vth]
save @n.xp2.nsg13_lv_pmos[ids] @n.xp2.nsg13_lv_pmos[gm] @n.xp2.nsg13_lv_pmos[gds] @n.xp2.nsg13_lv_pmos[cgg] @n.xp2.nsg13_lv_pmos[cgsol] @n.xp2.nsg13_lv_pmos[cgdol] @n.xp2.nsg13_lv_pmos[vth]
save @n.xp3.nsg13_lv_pmos[ids] @n.xp3.nsg13_lv_pmos[gm] @n.xp3.nsg13_lv_pmos[gds] @n.xp3.nsg13_lv_pmos[cgg] @n.xp3.nsg13_lv_pmos[cgsol] @n.xp3.nsg13_lv_pmos[cgdol] @n.xp3.nsg13_lv_pmos[vth]
save @n.xp4.nsg13_lv_pmos[ids] @n.xp4.nsg13_lv_pmos[gm] @n.xp4.nsg13_lv_pmos[gds] @n.xp4.nsg13_lv_pmos[cgg] @n.xp4.nsg13_lv_pmos[cgsol] @n.xp4.nsg13_lv_pmos[cgdol] @n.xp4.nsg13_lv_pmos[vth]
save @n.xp5.nsg13_lv_pmos[ids] @n.xp5.nsg13_lv_pmos[gm] @n.xp5.nsg13_lv_pmos[gds] @n.xp5.nsg13_lv_pmos[cgg] @n.xp5.nsg13_lv_pmos[cgsol] @n.xp5.nsg13_lv_pmos[cgdol] @n.xp5.nsg13_lv_pmos[vth]
save @n.xp6.nsg13_lv_pmos[ids] @n.xp6.nsg13_lv_pmos[gm] @n.xp6.nsg13_lv_pmos[gds] @n.xp6.nsg13_lv_pmos[cgg] @n.xp6.nsg13_lv_pmos[cgsol] @n.xp6.nsg13_lv_pmos[cgdol] @n.xp6.nsg13_lv_pmos[vth]
save @n.xp7.nsg13_lv_pmos[ids] @n.xp7.nsg13_lv_pmos[gm] @n.xp7.nsg13_lv_pmos[gds] @n.xp7.nsg13_lv_pmos[cgg] @n.xp7.nsg13_lv_pmos[cgsol] @n.xp7.nsg13_lv_pmos[cgdol] @n.xp7.nsg13_lv_pmos[vth]

* sweep VGS inside VDS at each body bias
alter vb dc = 0
dc vg 0 @VDD@ 0.01 vd 0.05 @VDD@ 0.05
wrdata @OUT@_vsb0.txt all
destroy all

alter vb dc = -0.2
dc vg 0 @VDD@ 0.01 vd 0.05 @VDD@ 0.05
wrdata @OUT@_vsb02.txt all
destroy all

alter vb dc = -0.4
dc vg 0 @VDD@ 0.01 vd 0.05 @VDD@ 0.05
wrdata @OUT@_vsb04.txt all
destroy all
quit
.endc

.end
