* charge_pump design bench: pulse charge, idle leakage and the fll_en switch-off at one vtune
* Other corners swap the four .lib sections, vdd and .temp; vtune is swept with .param vt.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/charge_pump.sp
.param vdd=1.2 vt=0.6
.temp 27
.option method=trap

vdd12 vdd12 0 {vdd}
vdd15 vdd15 0 1.5
icp vdd15 i_cp 20u

* logic drive through 100 ohm with 40 ps edges: a 1 ns up pulse at 10 ns, a 1 ns dn pulse at 20 ns,
* both at 30 ns (the PFD reset overlap), then fll_en low from 40 ns with a further up pulse at 50 ns
vup up_source 0 pwl(0 0 10n 0 10.04n {vdd} 11n {vdd} 11.04n 0 30n 0 30.04n {vdd} 30.3n {vdd} 30.34n 0
+ 50n 0 50.04n {vdd} 51n {vdd} 51.04n 0)
vdn dn_source 0 pwl(0 0 20n 0 20.04n {vdd} 21n {vdd} 21.04n 0 30n 0 30.04n {vdd} 30.3n {vdd} 30.34n 0)
ven en_source 0 pwl(0 {vdd} 40n {vdd} 40.04n 0)
rup up_source up 100
rdn dn_source dn 100
ren en_source fll_en 100

* vtune held, so that the charge is read from its source
vvtune vtune 0 {vt}
xpump vdd12 0 up dn fll_en i_cp vtune charge_pump

.control
set num_threads=1
tran 1p 60n 0 5p
meas tran q_up integ i(vvtune) from=9.5n to=14n
meas tran q_dn integ i(vvtune) from=19.5n to=24n
meas tran q_both integ i(vvtune) from=29.5n to=34n
meas tran q_idle integ i(vvtune) from=35n to=39.5n
meas tran q_off integ i(vvtune) from=45n to=55n
meas tran i_supply avg i(vdd12) from=35n to=39.5n
.endc
.end
