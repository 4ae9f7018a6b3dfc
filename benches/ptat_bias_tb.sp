* ptat_bias design deck: outputs into diode loads, compliance, power and supply-ramp start-up
* Run with make decks, or from a folder that holds the kit's .spiceinit: PDK=ihp-sg13g2 ngspice -b ptat_bias_tb.sp
* The kit's .spiceinit finds these files through $PDK_ROOT and $PDK. Other corners swap the sections, vsup and .temp.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/ptat_bias.sp
.param vsup=1.5
.temp 27
.option method=trap

* receiving end of each current port
.subckt diode_load port gnd
vsense port d 0
xload d d gnd gnd sg13_lv_nmos w=2u l=0.5u
.ends diode_load

* bias under test, every output loaded
vdd vdd 0 pwl(0 0 2u {vsup})
xbias vdd 0 i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp v_amp v_preset v_varbias ptat_bias
xl_vco i_vco 0 diode_load
xl_div0 i_div0 0 diode_load
xl_div1 i_div1 0 diode_load
xl_div2 i_div2 0 diode_load
xl_gm i_gm 0 diode_load
xl_cp i_cp 0 diode_load
xl_slc i_slc 0 diode_load
xl_buf i_buf 0 diode_load
xl_amp i_amp 0 diode_load

* second copy for compliance (i_vco and i_gm forced), a 5% supply step and 8 GHz coupling
vdd_c vdd_c 0 pwl(0 {vsup} 20u {vsup} 20.1u {0.95*vsup})
xcomp vdd_c 0 c_vco c_div0 c_div1 c_div2 c_gm c_cp c_slc c_buf c_amp c_vamp c_preset c_varbias ptat_bias
vport_vco c_vco 0 0.6
vport_gm c_gm 0 0.6
xc_div0 c_div0 0 diode_load
xc_div1 c_div1 0 diode_load
xc_div2 c_div2 0 diode_load
xc_cp c_cp 0 diode_load
xc_slc c_slc 0 diode_load
xc_buf c_buf 0 diode_load
xc_amp c_amp 0 diode_load
vrf rf 0 sin(0 0 8e9)
crf_preset rf c_preset 2f
crf_amp rf c_vamp 2f
crf_varbias rf c_varbias 2f

.control
set num_threads=1

* The DC sweeps run before the transient because a DC analysis after it, in the same
* session, converged to a non-physical point (Q2 carrying almost none of R1's current).
* output compliance from 0.3 to 1.0 V
dc vport_vco 0.3 1.0 0.01
meas dc comp_vco_lo find i(vport_vco) at=0.3
meas dc comp_vco_hi find i(vport_vco) at=1.0
meas dc comp_vco_mid find i(vport_vco) at=0.6
let n_ok = 0
foreach m comp_vco_lo comp_vco_hi comp_vco_mid
  if length($m) = 1
    let n_ok = n_ok + 1
  end
end
if n_ok = 3
  echo "measures_ok dc_vco 3 of 3"
else
  echo "measures_failed dc_vco: $&n_ok of 3 ran"
  quit 1
end
let comp_vco_pct = 100 * (comp_vco_lo - comp_vco_hi) / comp_vco_mid
print comp_vco_pct
dc vport_gm 0.3 1.0 0.01
meas dc comp_gm_lo find i(vport_gm) at=0.3
meas dc comp_gm_hi find i(vport_gm) at=1.0
meas dc comp_gm_mid find i(vport_gm) at=0.6
let n_ok = 0
foreach m comp_gm_lo comp_gm_hi comp_gm_mid
  if length($m) = 1
    let n_ok = n_ok + 1
  end
end
if n_ok = 3
  echo "measures_ok dc_gm 3 of 3"
else
  echo "measures_failed dc_gm: $&n_ok of 3 ran"
  quit 1
end
let comp_gm_pct = 100 * (comp_gm_lo - comp_gm_hi) / comp_gm_mid
print comp_gm_pct

* state 37 us after a 2 us ramp from 0 V
tran 5n 40u
meas tran out_vco find i(v.xl_vco.vsense) at=39u
meas tran out_div0 find i(v.xl_div0.vsense) at=39u
meas tran out_div1 find i(v.xl_div1.vsense) at=39u
meas tran out_div2 find i(v.xl_div2.vsense) at=39u
meas tran out_gm find i(v.xl_gm.vsense) at=39u
meas tran out_cp find i(v.xl_cp.vsense) at=39u
meas tran out_slc find i(v.xl_slc.vsense) at=39u
meas tran out_buf find i(v.xl_buf.vsense) at=39u
meas tran out_amp find i(v.xl_amp.vsense) at=39u
meas tran ref_preset find v(v_preset) at=39u
meas tran ref_amp find v(v_amp) at=39u
meas tran ref_varbias find v(v_varbias) at=39u
meas tran port_vco find v(i_vco) at=39u
meas tran supply_current find i(vdd) at=39u
meas tran vdd_final find v(vdd) at=39u
meas tran preset_min_late min v(v_preset) from=20u to=40u
meas tran preset_max_late max v(v_preset) from=20u to=40u
meas tran preset_peak max v(v_preset)
meas tran q3_vce_max max v(xbias.np)
let preset_target = 0.99 * ref_preset
meas tran settle_time when v(v_preset)=$&preset_target rise=1

* every measure must have run
let n_ok = 0
foreach m out_vco out_div0 out_div1 out_div2 out_gm out_cp out_slc out_buf out_amp ref_preset ref_amp ref_varbias port_vco supply_current vdd_final preset_min_late preset_max_late preset_peak q3_vce_max settle_time
  if length($m) = 1
    let n_ok = n_ok + 1
  end
end
if n_ok = 20
  echo "measures_ok tran 20 of 20"
else
  echo "measures_failed tran: $&n_ok of 20 ran"
  quit 1
end
let power_mw = -supply_current * 1e3 * vdd_final
print power_mw
let replica_vgs = ref_varbias - ref_preset
print replica_vgs
let preset_late_pp = preset_max_late - preset_min_late
print preset_late_pp

* supply step of -5% on the second copy at 20 us
meas tran step_before find v(c_preset) at=19u
meas tran step_after find v(c_preset) at=39u
meas tran step_min min v(c_preset) from=20u to=40u
meas tran step_max max v(c_preset) from=20u to=40u
let n_ok = 0
foreach m step_before step_after step_min step_max
  if length($m) = 1
    let n_ok = n_ok + 1
  end
end
if n_ok = 4
  echo "measures_ok step 4 of 4"
else
  echo "measures_failed step: $&n_ok of 4 ran"
  quit 1
end
let step_shift_pct = 100 * (step_after - step_before) / step_before
print step_shift_pct
let step_undershoot_mv = 1e3 * (step_after - step_min)
let step_overshoot_mv = 1e3 * (step_max - step_before)
print step_undershoot_mv step_overshoot_mv

* 8 GHz, 0.45 V amplitude, through 2 fF into each voltage output
alter @vrf[sin] = [ 0 0.45 8e9 ]
tran 2.5p 20n 0 2.5p
meas tran rf_preset_pp pp v(c_preset) from=10n to=20n
meas tran rf_amp_pp pp v(c_vamp) from=10n to=20n
meas tran rf_varbias_pp pp v(c_varbias) from=10n to=20n
let n_ok = 0
foreach m rf_preset_pp rf_amp_pp rf_varbias_pp
  if length($m) = 1
    let n_ok = n_ok + 1
  end
end
if n_ok = 3
  echo "measures_ok rf 3 of 3"
else
  echo "measures_failed rf: $&n_ok of 3 ran"
  quit 1
end
.endc
.end
