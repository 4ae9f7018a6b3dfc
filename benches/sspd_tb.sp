* sspd design deck: the S-curve of the vtune current against tank phase, one sample every 60 degrees
* Run with make decks, or from a folder that holds the kit's .spiceinit: PDK=ihp-sg13g2 ngspice -b sspd_tb.sp
* The kit's .spiceinit finds these files through $PDK_ROOT and $PDK. Other corners swap the sections, supplies and .temp.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* The sign-off bench of this block is bench/sspd.py.
.include sg13g2_stdcell.spice
.include ../spice/ptat_bias.sp
.include ../spice/sspd.sp
.param vdd=1.2 vdd_osc=1.5
.temp 27
.option method=trap

vdd12 vdd12 0 {vdd}
vdd15 vdd15 0 {vdd_osc}
* the sspd's own rails, so that its power is read apart from the bias
vdd12s vdd12s 0 {vdd}
vdd15s vdd15s 0 {vdd_osc}
xss_en ss_en vdd12 0 sg13g2_tiehi

* bias from ptat_bias; outputs that no block here takes go into mirror-input loads
xbias vdd15 0 i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp v_amp v_preset v_varbias ptat_bias
.nodeset v(xbias.na)=0.70 v(xbias.nb)=0.70 v(xbias.ne)=0.64 v(xbias.vg)=0.92 v(xbias.nd)=0.92
.nodeset v(xbias.np)=0.84 v(xbias.nt)=0.34 v(xbias.ntail)=0.39
xl_vco i_vco i_vco 0 0 sg13_lv_nmos w=2u l=0.5u
xl_div0 i_div0 i_div0 0 0 sg13_lv_nmos w=2u l=0.5u
xl_div1 i_div1 i_div1 0 0 sg13_lv_nmos w=2u l=0.5u
xl_div2 i_div2 i_div2 0 0 sg13_lv_nmos w=2u l=0.5u
xl_cp i_cp i_cp 0 0 sg13_lv_nmos w=2u l=0.5u
xl_slc i_slc i_slc 0 0 sg13_lv_nmos w=2u l=0.5u
xl_buf i_buf i_buf 0 0 sg13_lv_nmos w=2u l=0.5u
xl_amp i_amp i_amp 0 0 sg13_lv_nmos w=2u l=0.5u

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
* the slicer's other loads, about 30 fF
xref_load ref_clk 0 cap_cmim w=4.5e-6 l=4.5e-6

vvtune vtune 0 0.6
xsspd vdd12s vdd15s 0 tank_p tank_n ref_clk ss_en i_gm vtune sspd

.control
set num_threads=1
tran 1p 30n 0 2.5p
meas tran i1 avg i(vvtune) from=6.02n to=10.02n
meas tran i2 avg i(vvtune) from=10.02n to=14.02n
meas tran i3 avg i(vvtune) from=14.02n to=18.02n
meas tran i4 avg i(vvtune) from=18.02n to=22.02n
meas tran i5 avg i(vvtune) from=22.02n to=26.02n
meas tran i_supply avg i(vdd12s) from=6.02n to=26.02n
meas tran i_follow avg i(vdd15s) from=6.02n to=26.02n
let n_ok = 0
foreach m i1 i2 i3 i4 i5 i_supply i_follow
  if length($m) = 1
    let n_ok = n_ok + 1
  end
end
if n_ok = 7
  echo "measures_ok 7 of 7"
else
  echo "measures_failed: $&n_ok of 7 ran"
  quit 1
end
print i1 i2 i3 i4 i5 i_supply i_follow
write sspd_tb.raw v(ref_clk) v(tank_p) v(tank_n) i(vvtune) v(xsspd.fol_p) v(xsspd.fol_n) v(xsspd.gate_p) v(xsspd.gate_n) v(xsspd.track) v(xsspd.track_b) v(xsspd.window) v(xsspd.att_p)
.endc
.end
