* ref_slicer design bench: 0.8 Vpp sine through 50 ohm, gate loads of the sspd, pfd_dz and logic
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/ref_slicer.sp
.param vdd=1.2
.temp 27
.option method=trap

vdd vdd12 0 {vdd}
vload vdd_load 0 {vdd}
vref ref_src 0 sin(0 0.4 250e6 0)
rref ref_src ref_in 50
islc 0 i_slc 20u
xdut vdd12 0 ref_in i_slc ref_clk ref_slicer
* Held off balance for the operating point only, so ref_clk starts at a rail.
.ic v(xdut.n1)=0.85 v(xdut.ctl)=0.6 v(xdut.avg)=0.6

* loads on their own supply: sspd clock gates, pfd_dz and logic inputs, routing estimate
xsspd1 sspd_b ref_clk vdd_load 0 sg13g2_inv_2
xsspd2 sspd_w ref_clk 0 0 vdd_load 0 sg13g2_nor3_2
xpfd pfd_b ref_clk vdd_load 0 sg13g2_inv_1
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
meas tran supply avg i(vdd) from=110n to=158n
meas tran ctl_early find v(xdut.ctl) at=40n
meas tran ctl_late find v(xdut.ctl) at=150n
let n_ok = 0
foreach m t_rise1 t_rise2 t_fall1 high_avg duty_first fall_ps rise_ps delay supply ctl_early ctl_late
  if length($m) = 1
    let n_ok = n_ok + 1
  end
end
echo "measures_ok $&n_ok of 11"
* duty of the period that starts at rise 28, and the mean level over 12 periods against half the supply
let duty_pct = 100 * (t_fall1 - t_rise1) / ((t_rise2 - t_rise1) / 12)
let mean_level = high_avg / (t_rise2 - t_rise1)
* the counts of ref_in and ref_clk edges differ, so the delay is taken modulo the period
let delay_ps = 1e12 * (delay - 4n * floor(delay / 4n))
let power_uw = -supply * 1.2e6
print duty_pct mean_level fall_ps rise_ps delay_ps power_uw ctl_early ctl_late
.endc
.end
