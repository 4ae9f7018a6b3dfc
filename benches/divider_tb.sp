* divider design deck: the divide-by-32 chain from the tank to fdiv, started in state 0
* Run with make decks, or from a folder that holds the kit's .spiceinit: PDK=ihp-sg13g2 ngspice -b divider_tb.sp
* The kit's .spiceinit finds these files through $PDK_ROOT and $PDK. Other corners swap the sections, supplies and .temp.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/ptat_bias.sp
.include ../spice/pfd_dz.sp
.include ../spice/div_cml2.sp
.include ../spice/cml2cmos.sp
.include ../spice/div4.sp
.temp 27

.param vdd=1.2 vdd_osc=1.5 f=8e9 amp=0.45

* supply, one meter per block
vdd vdd12 0 {vdd}
vmeter0 vdd12 vdd_div0 0
vmeter1 vdd12 vdd_div1 0
vmeter2 vdd12 vdd_div2 0
vmeter3 vdd12 vdd_conv 0
vmeter4 vdd12 vdd_div4 0

* tank, rising zero crossing of tank_p - tank_n at t = 0
vtank_p tank_src_p 0 sin(1.5 {amp} {f} 0 0 0)
vtank_n tank_src_n 0 sin(1.5 {-amp} {f} 0 0 0)
rtank_p tank_src_p tank_p 10
rtank_n tank_src_n tank_n 10

* bias from ptat_bias; outputs that no block here takes go into mirror-input loads. The bias core
* gets no starting guesses here, because with this deck's .ic they stopped its operating point at tt.
vdd15 vdd15 0 {vdd_osc}
xbias vdd15 0 i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp v_amp v_preset v_varbias ptat_bias
xl_vco i_vco i_vco 0 0 sg13_lv_nmos w=2u l=0.5u
xl_gm i_gm i_gm 0 0 sg13_lv_nmos w=2u l=0.5u
xl_cp i_cp i_cp 0 0 sg13_lv_nmos w=2u l=0.5u
xl_slc i_slc i_slc 0 0 sg13_lv_nmos w=2u l=0.5u
xl_buf i_buf i_buf 0 0 sg13_lv_nmos w=2u l=0.5u
xl_amp i_amp i_amp 0 0 sg13_lv_nmos w=2u l=0.5u

xdiv0 vdd_div0 0 tank_p tank_n i_div0 div0_p div0_n div_cml2 scale=8 cside=2.4e-6 rlen=14e-6 wlat=0.75e-6
xdiv1 vdd_div1 0 div0_p div0_n i_div1 div1_p div1_n div_cml2 scale=3 cside=4.5e-6 rlen=18e-6 wlat=1e-6
xdiv2 vdd_div2 0 div1_p div1_n i_div2 div2_p div2_n div_cml2 scale=2 cside=4.5e-6 rlen=30e-6 wlat=1e-6
xconv vdd_conv 0 div2_p div2_n clk_1g cml2cmos
xdiv4 vdd_div4 0 clk_1g fdiv q1 q0 div4

* loads on their own supply: the pfd_dz with ref_clk and dz_wide tied low, and the logic's inputs
vload vdd_load 0 {vdd}
xpfd vdd_load 0 ref_clk fdiv dz_wide up dn pfd_dz
xref ref_clk vdd_load 0 sg13g2_tielo
xwide dz_wide vdd_load 0 sg13g2_tielo
xload_fdiv fdiv_b fdiv vdd_load 0 sg13g2_inv_1
xload_q1 q1_b q1 vdd_load 0 sg13g2_inv_1
xload_q0 q0_b q0 vdd_load 0 sg13g2_inv_1

* start state 0 at tt
* These are the node voltages of the running chain sampled at a rising tank
* crossing. Setting the combinational nodes too keeps edges that are in flight
* at t = 0 on time, so the first fdiv edge lands where every later one does.
* Stepping to state k moves fdiv by k tank periods.
.ic v(div0_p)=0.967 v(div0_n)=0.804 v(xdiv0.mst_p)=1.088 v(xdiv0.mst_n)=0.708
.ic v(xdiv0.mtrk)=0.295 v(xdiv0.mhld)=0.276 v(xdiv0.strk)=0.322 v(xdiv0.shld)=0.263
.ic v(xdiv0.clk_p)=0.715 v(xdiv0.clk_n)=0.710 v(div1_p)=0.974 v(div1_n)=0.625
.ic v(xdiv1.mst_p)=1.000 v(xdiv1.mst_n)=0.647 v(xdiv1.mtrk)=0.234 v(xdiv1.mhld)=0.313
.ic v(xdiv1.strk)=0.316 v(xdiv1.shld)=0.217 v(xdiv1.clk_p)=0.767 v(xdiv1.clk_n)=0.644
.ic v(div2_p)=0.292 v(div2_n)=0.937 v(xdiv2.mst_p)=0.639 v(xdiv2.mst_n)=0.665
.ic v(xdiv2.mtrk)=0.149 v(xdiv2.mhld)=0.174 v(xdiv2.strk)=0.154 v(xdiv2.shld)=0.119
.ic v(xdiv2.clk_p)=0.853 v(xdiv2.clk_n)=0.563 v(xconv.sense_p)=0.304 v(xconv.sense_n)=0.920
.ic v(xconv.slice_p)=0.939 v(xconv.slice_n)=0.217 v(xconv.dummy)=1.189 v(clk_1g)=0.035
.ic v(xdiv4.state0)=1.204 v(xdiv4.state0_b)=-0.000 v(xdiv4.state1)=-0.000 v(xdiv4.state1_b)=1.198
.ic v(xdiv4.xff0.Db)=0.026 v(xdiv4.xff0.clkneg)=0.829 v(xdiv4.xff0.clkpos)=1.201 v(xdiv4.xff0.net1)=0.001
.ic v(xdiv4.xff0.net2)=0.013 v(xdiv4.xff0.net3)=1.191 v(xdiv4.xff0.net4)=1.226 v(xdiv4.xff0.net5)=1.272
.ic v(xdiv4.xff0.net6)=0.033 v(xdiv4.xff0.net7)=0.724 v(xdiv4.xff0.net8)=0.009 v(xdiv4.xff0.net9)=0.017
.ic v(xdiv4.xff0.net10)=0.013 v(xdiv4.xff0.net11)=0.007 v(xdiv4.xff0.net12)=0.208 v(xdiv4.xff1.Db)=0.078
.ic v(xdiv4.xff1.clkneg)=0.837 v(xdiv4.xff1.clkpos)=1.191 v(xdiv4.xff1.net1)=1.198 v(xdiv4.xff1.net2)=1.198
.ic v(xdiv4.xff1.net3)=0.803 v(xdiv4.xff1.net4)=0.009 v(xdiv4.xff1.net5)=0.024 v(xdiv4.xff1.net6)=1.242
.ic v(xdiv4.xff1.net7)=1.222 v(xdiv4.xff1.net8)=-0.001 v(xdiv4.xff1.net9)=0.787 v(xdiv4.xff1.net10)=0.035
.ic v(xdiv4.xff1.net11)=-0.001 v(xdiv4.xff1.net12)=0.016 v(xdiv4.xbfdiv.net1)=1.200 v(xdiv4.xbq1.net1)=1.200
.ic v(xdiv4.xbq0.net1)=0.000 v(fdiv)=-0.000 v(q1)=-0.000 v(q0)=1.200

.option method=trap
.control
set num_threads=1
tran 2.5p 9.5n 0 2.5p

meas tran current_div0 avg i(vmeter0) from=1n to=9n
meas tran current_div1 avg i(vmeter1) from=1n to=9n
meas tran current_div2 avg i(vmeter2) from=1n to=9n
meas tran current_conv avg i(vmeter3) from=1n to=9n
meas tran current_div4 avg i(vmeter4) from=1n to=9n

* first edge of state 0 follows the tank falling crossing at 62.5 ps
meas tran fdiv_rise1 when v(fdiv)=0.6 rise=1
meas tran fdiv_rise2 when v(fdiv)=0.6 rise=2
meas tran fdiv_fall1 when v(fdiv)=0.6 fall=1
meas tran clk_mean avg v(clk_1g) from=5n to=9n
let n_ok = 0
foreach m current_div0 current_div1 current_div2 current_conv current_div4 fdiv_rise1 fdiv_rise2 fdiv_fall1 clk_mean
  if length($m) = 1
    let n_ok = n_ok + 1
  end
end
if n_ok = 9
  echo "measures_ok 9 of 9"
else
  echo "measures_failed: $&n_ok of 9 ran"
  quit 1
end
let fdiv_period = fdiv_rise2 - fdiv_rise1
let fdiv_duty = (fdiv_fall1 - fdiv_rise1) / fdiv_period
let delay_tank_rise = fdiv_rise2 - 4n
let clk_duty = clk_mean / v(vdd12)[0]
print fdiv_period fdiv_duty delay_tank_rise clk_duty
.endc
.end
