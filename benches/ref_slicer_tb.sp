* ref_slicer design deck: 0.8 Vpp sine through 50 ohm, biased from ptat_bias, loaded by the sspd, pfd_dz and logic
* Run with make decks, or from a folder that holds the kit's .spiceinit: PDK=ihp-sg13g2 ngspice -b ref_slicer_tb.sp
* The kit's .spiceinit finds these files through $PDK_ROOT and $PDK. Other corners swap the sections, supplies and .temp.
* The sign-off bench of this block is bench/slicer.py.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/ptat_bias.sp
.include ../spice/ref_slicer.sp
.include ../spice/sspd.sp
.include ../spice/pfd_dz.sp
.include ../spice/coil.sp
.param vdd=1.2 vdd_osc=1.5
.temp 27
.option method=trap

vdd12 vdd12 0 {vdd}
vdd15 vdd15 0 {vdd_osc}
vref ref_src 0 sin(0 0.4 250e6 0)
rref ref_src ref_in 50
xdut vdd12 0 ref_in i_slc ref_clk ref_slicer
* Held off balance for the operating point only, so that ref_clk starts at a rail.
.ic v(xdut.n1)=0.85 v(xdut.ctl)=0.6 v(xdut.avg)=0.6

* bias from ptat_bias; outputs that no block here takes go into mirror-input loads
xbias vdd15 0 i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp v_amp v_preset v_varbias ptat_bias
* typical operating point of the bias core; the sign-off bench tries other aids at the crossings
.nodeset v(xbias.na)=0.70 v(xbias.nb)=0.70 v(xbias.ne)=0.64 v(xbias.vg)=0.92 v(xbias.nd)=0.92
.nodeset v(xbias.np)=0.84 v(xbias.nt)=0.34 v(xbias.ntail)=0.39
xl_vco i_vco i_vco 0 0 sg13_lv_nmos w=2u l=0.5u
xl_div0 i_div0 i_div0 0 0 sg13_lv_nmos w=2u l=0.5u
xl_div1 i_div1 i_div1 0 0 sg13_lv_nmos w=2u l=0.5u
xl_div2 i_div2 i_div2 0 0 sg13_lv_nmos w=2u l=0.5u
xl_cp i_cp i_cp 0 0 sg13_lv_nmos w=2u l=0.5u
xl_buf i_buf i_buf 0 0 sg13_lv_nmos w=2u l=0.5u
xl_amp i_amp i_amp 0 0 sg13_lv_nmos w=2u l=0.5u

* loads on their own supply, so that vdd12 carries the slicer alone: the sspd with its samplers in
* the helper phase (ss_en low, vtune on the filter capacitor and the preset resistor), the pfd_dz,
* a logic input and a routing estimate
vload vdd_load 0 {vdd}
xcoil tank_p tank_n vdd15 coil
xsspd vdd_load vdd15 0 tank_p tank_n ref_clk ss_en i_gm vtune sspd
xss_en ss_en vdd_load 0 sg13g2_tielo
xfilter vtune 0 cap_cmim w=30e-6 l=30e-6
xpreset vtune v_preset 0 rppd w=0.5e-6 l=192e-6
xpfd vdd_load 0 ref_clk fdiv dz_wide up dn pfd_dz
xfdiv fdiv vdd_load 0 sg13g2_tielo
xwide dz_wide vdd_load 0 sg13g2_tielo
xlogic logic_b ref_clk vdd_load 0 sg13g2_inv_1
xroute ref_clk 0 cap_cmim w=5.2e-6 l=5.2e-6

.control
set num_threads=1
tran 5p 160n 0 40p
* last 12 periods, from the 27th rising edge; ref_clk starts high, so its 28th fall follows
meas tran t_rise1 when v(ref_clk)=0.6 rise=27
meas tran t_rise2 when v(ref_clk)=0.6 rise=39
meas tran t_fall1 when v(ref_clk)=0.6 fall=28
meas tran high_avg integ v(ref_clk) from=t_rise1 to=t_rise2
meas tran duty_first trig v(ref_clk) val=0.6 rise=1 targ v(ref_clk) val=0.6 fall=1
meas tran fall_ps trig v(ref_clk) val=1.08 fall=30 targ v(ref_clk) val=0.12 fall=30
meas tran rise_ps trig v(ref_clk) val=0.12 rise=30 targ v(ref_clk) val=1.08 rise=30
meas tran delay trig v(ref_in) val=0 fall=30 targ v(ref_clk) val=0.6 fall=30
meas tran supply avg i(vdd12) from=110n to=158n
meas tran ctl_early find v(xdut.ctl) at=40n
meas tran ctl_late find v(xdut.ctl) at=150n
let n_ok = 0
foreach m t_rise1 t_rise2 t_fall1 high_avg duty_first fall_ps rise_ps delay supply ctl_early ctl_late
  if length($m) = 1
    let n_ok = n_ok + 1
  end
end
if n_ok = 11
  echo "measures_ok 11 of 11"
else
  echo "measures_failed: $&n_ok of 11 ran"
  quit 1
end
* duty of the period that starts at rise 28, and the mean level over 12 periods against half the supply
let duty_pct = 100 * (t_fall1 - t_rise1) / ((t_rise2 - t_rise1) / 12)
let mean_level = high_avg / (t_rise2 - t_rise1)
* the counts of ref_in and ref_clk edges differ, so the delay is taken modulo the period
let delay_ps = 1e12 * (delay - 4n * floor(delay / 4n))
let power_uw = -supply * 1.2e6
print duty_pct mean_level fall_ps rise_ps delay_ps power_uw ctl_early ctl_late
.endc
.end
