* loop_filter design deck: R, C1 and C2 from the filter's own admittance, then the preset switch with vtune's loads
* Run with make decks, or from a folder that holds the kit's .spiceinit: PDK=ihp-sg13g2 ngspice -b loop_filter_tb.sp
* The kit's .spiceinit finds these files through $PDK_ROOT and $PDK. Other corners swap the sections, supplies and .temp.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/ptat_bias.sp
.include ../spice/loop_filter.sp
.include ../spice/charge_pump.sp
.include ../spice/sspd.sp
.include ../spice/coil.sp
.temp 27
.param vdd=1.2 vdd_osc=1.5 vstart=0.9

* supplies, the filter alone on vdd12
vdd vdd12 0 {vdd}
vload vdd_load 0 {vdd}
vdd15 vdd15 0 {vdd_osc}

* bias; outputs that no block here takes go into mirror-input loads
xbias vdd15 0 i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp v_amp v_preset v_varbias ptat_bias
.nodeset v(xbias.na)=0.70 v(xbias.nb)=0.70 v(xbias.ne)=0.64 v(xbias.vg)=0.92 v(xbias.nd)=0.92
.nodeset v(xbias.np)=0.84 v(xbias.nt)=0.34 v(xbias.ntail)=0.39
xl_vco i_vco i_vco 0 0 sg13_lv_nmos w=2u l=0.5u
xl_div0 i_div0 i_div0 0 0 sg13_lv_nmos w=2u l=0.5u
xl_div1 i_div1 i_div1 0 0 sg13_lv_nmos w=2u l=0.5u
xl_div2 i_div2 i_div2 0 0 sg13_lv_nmos w=2u l=0.5u
xl_slc i_slc i_slc 0 0 sg13_lv_nmos w=2u l=0.5u
xl_buf i_buf i_buf 0 0 sg13_lv_nmos w=2u l=0.5u
xl_amp i_amp i_amp 0 0 sg13_lv_nmos w=2u l=0.5u

* filter behind a meter, so that the admittance is the filter's alone
vmeter vtune vtune_f 0 ac 0
xfilter vdd12 0 vtune_f v_preset preset loop_filter

* preset from a kit buffer, as the logic drives it: high from 20 ns to 1020 ns
vpreset_in preset_in 0 pwl(0 0 20n 0 20.1n {vdd} 1020n {vdd} 1020.1n 0)
xpreset preset preset_in vdd_load 0 sg13g2_buf_1

* vtune's other loads: the idle pump, the sspd with ss_en low, and the vco's varactor pair
xpump vdd_load 0 up dn fll_en i_cp vtune charge_pump
xup up vdd_load 0 sg13g2_tielo
xdn dn vdd_load 0 sg13g2_tielo
xfll fll_en vdd_load 0 sg13g2_tielo
xcoil tank_p tank_n vdd15 coil
xsspd vdd_load vdd15 0 tank_p tank_n ref_clk ss_en i_gm vtune sspd
xref ref_clk vdd_load 0 sg13g2_tielo
xss ss_en vdd_load 0 sg13g2_tielo
xrv_p vgate_p v_varbias 0 rppd w=0.5e-6 l=38e-6
xrv_n vgate_n v_varbias 0 rppd w=0.5e-6 l=38e-6
xmv_p vtune vgate_p vtune 0 sg13_lv_nmos w=4.9u l=0.5u ng=5 rfmode=1
xmv_n vtune vgate_n vtune 0 sg13_lv_nmos w=4.9u l=0.5u ng=5 rfmode=1

* vtune starts where the last run of the FLL may have left it
.ic v(vtune)={vstart} v(xfilter.c1top)={vstart}

* small-signal probe into vtune, 1 A in AC and nothing in the transient
iprobe 0 vtune dc 0 ac 1

.option method=trap
.control
set num_threads=1

* R, C1, C2 at 1 MHz, near the zero. With h = v(c1top)/v(vtune), the filter admittance is
* y = jw C2 + jw C1 h and 1/h - 1 = jw R C1.
ac lin 1 1e6 1e6
let w = 2*pi*frequency
let h = v(xfilter.c1top) / v(vtune_f)
let y = i(vmeter) / v(vtune_f)
let c1 = -real(y) / (w * imag(h))
let c2 = imag(y) / w - c1 * real(h)
let r = imag(1/h - 1) / (w * c1)
let r_kohm = real(r) / 1e3
let c1_pf = real(c1) * 1e12
let c2_pf = real(c2) * 1e12
print r_kohm c1_pf c2_pf

* preset from a high and a low vtune, then release. The errors are taken against v_preset and
* v_amp just before the switch closes, because the string that makes them has no buffer.
foreach vstart 0.9 0.3
  alterparam vstart=$vstart
  reset
  tran 1n 1200n 0 1n
  meas tran vpre0 find v(v_preset) at=15n
  meas tran vamp0 find v(v_amp) at=15n
  meas tran vt500 find v(vtune) at=520n
  meas tran vt1000 find v(vtune) at=1000n
  meas tran vp500 find v(v_preset) at=520n
  meas tran va500 find v(v_amp) at=520n
  meas tran vhold avg v(vtune) from=990n to=1010n
  meas tran vafter avg v(vtune) from=1100n to=1200n
  meas tran drift_start find v(vtune) at=1050n
  meas tran drift_end find v(vtune) at=1200n
  let n_ok = 0
  foreach m vpre0 vamp0 vt500 vt1000 vp500 va500 vhold vafter drift_start drift_end
    if length($m) = 1
      let n_ok = n_ok + 1
    end
  end
  if n_ok = 10
    echo "measures_ok 10 of 10 from vtune = $vstart V"
  else
    echo "measures_failed: $&n_ok of 10 ran"
    quit 1
  end
  let vtune_error_500ns_mv = (vt500 - vpre0) * 1e3
  let vtune_error_1us_mv = (vt1000 - vpre0) * 1e3
  let v_preset_shift_500ns_mv = (vp500 - vpre0) * 1e3
  let v_amp_shift_500ns_mv = (va500 - vamp0) * 1e3
  let release_step_mv = (vafter - vhold) * 1e3
  let drift_uv_per_us = (drift_end - drift_start) / 150n
  echo "from vtune = $vstart V"
  print vpre0 vtune_error_500ns_mv vtune_error_1us_mv v_preset_shift_500ns_mv v_amp_shift_500ns_mv release_step_mv drift_uv_per_us
end
.endc
.end
