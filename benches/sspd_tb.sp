* sspd design bench: the S-curve of the vtune current against tank phase, one sample every 60 degrees
* Other corners swap the four .lib sections, vdd and .temp. The sign-off bench is bench/sspd.py.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/sspd.sp
.param vdd=1.2
.temp 27
.option method=trap

vdd12 vdd12 0 {vdd}
vdd15 vdd15 0 1.5
igm vdd15 i_gm 10u
ven ss_en 0 {vdd}

* tank stand-in 41.67 MHz above 8 GHz, so that each sampling edge sees the tank 60 degrees later;
* the rising zero crossing of tank_p - tank_n sits on the first falling edge of ref_clk (2.02 ns)
.param ftank=8.04167e9
vtank_p tank_p_source 0 sin(1.5 0.45 {ftank} 0 0 {-360*ftank*2.02e-9})
vtank_n tank_n_source 0 sin(1.5 -0.45 {ftank} 0 0 {-360*ftank*2.02e-9})
rtank_p tank_p_source tank_p 10
rtank_n tank_n_source tank_n 10

* ref_clk high at the start, so that the samplers track through the operating point
vref ref_source 0 pulse({vdd} 0 2n 40p 40p 1.96n 4n)
rref ref_source ref_clk 100
cref ref_clk 0 30f

vvtune vtune 0 0.6
xsspd vdd12 0 tank_p tank_n ref_clk ss_en i_gm vtune sspd

.control
set num_threads=1
tran 1p 30n 0 2.5p
meas tran i1 avg i(vvtune) from=6.02n to=10.02n
meas tran i2 avg i(vvtune) from=10.02n to=14.02n
meas tran i3 avg i(vvtune) from=14.02n to=18.02n
meas tran i4 avg i(vvtune) from=18.02n to=22.02n
meas tran i5 avg i(vvtune) from=22.02n to=26.02n
meas tran i_supply avg i(vdd12) from=6.02n to=26.02n
write sspd_tb.raw v(ref_clk) v(tank_p) v(tank_n) i(vvtune) v(xsspd.hold_p) v(xsspd.hold_n) v(xsspd.gate_p) v(xsspd.gate_n)
.endc
.end
