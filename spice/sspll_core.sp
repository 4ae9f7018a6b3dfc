* sspll_core: every analog block of the PLL wired together; codes and controls are ports
.subckt sspll_core vdd12 vdd15 vss ref_in clk_out_p clk_out_n
+ band4 band3 band2 band1 band0 tail4 tail3 tail2 tail1 tail0
+ duty_trim3 duty_trim2 duty_trim1 duty_trim0 preset fll_en ss_en dz_wide clk_logic
+ ref_clk fdiv q1 q0 up dn amp_high vtune tank_p tank_n

* bias
xbias vdd15 vss i_vco i_div0 i_div1 i_div2 i_gm i_cp i_slc i_buf i_amp v_amp v_preset v_varbias ptat_bias

* reference path
xslicer vdd12 vss ref_in i_slc ref_clk ref_slicer

* subsampling loop
xsspd vdd12 vdd15 vss tank_p tank_n ref_clk ss_en i_gm vtune sspd
xfilter vdd12 vss vtune v_preset preset loop_filter

* oscillator and tank
xvco vdd15 vss tank_p tank_n vtune band4 band3 band2 band1 band0 tail4 tail3 tail2 tail1 tail0 i_vco v_varbias vco
xcoil tank_p tank_n vdd15 coil
xamp vdd12 vdd15 vss tank_p tank_n clk_logic i_amp v_amp amp_high amp_detect
xbuffer vdd15 vss tank_p tank_n i_buf duty_trim3 duty_trim2 duty_trim1 duty_trim0 clk_out_p clk_out_n out_buffer

* helper loop: divide by 32, dead-zone pfd, pump
xdiv1 vdd12 vss tank_p tank_n i_div0 div1_p div1_n div_cml2 scale=8 cside=2.4e-6 rlen=14e-6 wlat=0.75e-6
xdiv2 vdd12 vss div1_p div1_n i_div1 div2_p div2_n div_cml2 scale=3 cside=4.5e-6 rlen=18e-6 wlat=1e-6
xdiv3 vdd12 vss div2_p div2_n i_div2 div3_p div3_n div_cml2 scale=2 cside=4.5e-6 rlen=30e-6 wlat=1e-6
xcmos vdd12 vss div3_p div3_n div3_cmos cml2cmos
xdiv4 vdd12 vss div3_cmos fdiv q1 q0 div4
xpfd vdd12 vss ref_clk fdiv dz_wide up dn pfd_dz
xpump vdd12 vss up dn fll_en i_cp vtune charge_pump
.ends
