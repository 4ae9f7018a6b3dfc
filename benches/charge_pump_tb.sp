* charge_pump design deck: pulse charge, idle leakage and the fll_en switch-off at one vtune
* Run with make decks, or from a folder that holds the kit's .spiceinit: PDK=ihp-sg13g2 ngspice -b charge_pump_tb.sp
* The kit's .spiceinit finds these files through $PDK_ROOT and $PDK. Other corners swap the sections, supplies and .temp.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/ptat_bias.sp
.include ../spice/charge_pump.sp
.param vdd=1.2 vdd_osc=1.5 vt=0.6
.temp 27
.option method=trap

vdd12 vdd12 0 {vdd}
vdd15 vdd15 0 {vdd_osc}

* bias from ptat_bias; outputs that no block here takes go into mirror-input loads
xbias vdd15 0 i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp v_amp v_preset v_varbias ptat_bias
.nodeset v(xbias.na)=0.70 v(xbias.nb)=0.70 v(xbias.ne)=0.64 v(xbias.vg)=0.92 v(xbias.nd)=0.92
.nodeset v(xbias.np)=0.84 v(xbias.nt)=0.34 v(xbias.ntail)=0.39
xl_vco i_vco i_vco 0 0 sg13_lv_nmos w=2u l=0.5u
xl_div0 i_div0 i_div0 0 0 sg13_lv_nmos w=2u l=0.5u
xl_div1 i_div1 i_div1 0 0 sg13_lv_nmos w=2u l=0.5u
xl_div2 i_div2 i_div2 0 0 sg13_lv_nmos w=2u l=0.5u
xl_gm i_gm i_gm 0 0 sg13_lv_nmos w=2u l=0.5u
xl_slc i_slc i_slc 0 0 sg13_lv_nmos w=2u l=0.5u
xl_buf i_buf i_buf 0 0 sg13_lv_nmos w=2u l=0.5u
xl_amp i_amp i_amp 0 0 sg13_lv_nmos w=2u l=0.5u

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

* stop on any measure that did not run, so that no old value stands in
let n_ok = 0
foreach m q_up q_dn q_both q_idle q_off i_supply
  if length($m) = 1
    let n_ok = n_ok + 1
  end
end
if n_ok = 6
  echo "measures_ok 6 of 6"
else
  echo "measures_failed: $&n_ok of 6 ran"
  quit 1
end
let q_up_fc = q_up * 1e15
let q_dn_fc = -q_dn * 1e15
print q_up_fc q_dn_fc q_both q_idle q_off i_supply
.endc
.end
