* CML master-slave divide-by-2
.subckt div_cml2 vdd12 vss in_p in_n i_div out_p out_n scale=8 cside=2.4e-6 rlen=14e-6 wlat=0.75e-6

* clock bias
xmb i_div i_div vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ unit mirror, 50 uA at about 0.7 V
xcb i_div vss cap_cmim w=10e-6 l=10e-6 $ 150 fF holds the bias against clock feedthrough

* AC coupling into the clock gates
* The clock transistors have no common tail. Each is a mirror of xmb biased through
* its coupling resistor, which leaves 1.14 V enough for a two-high stack. The first
* stage keeps cside small because its input capacitance loads the tank.
xcp in_p clk_p cap_cmim w={cside} l={cside} $ 8.6 fF on the tank, 30 fF between stages
xcn in_n clk_n cap_cmim w={cside} l={cside} $ 8.6 fF on the tank, 30 fF between stages
xrbp clk_p i_div vss rppd w=0.5e-6 l=38e-6 $ 20 kOhm, corner 0.9 GHz with 8.6 fF and 0.27 GHz with 30 fF
xrbn clk_n i_div vss rppd w=0.5e-6 l=38e-6 $ 20 kOhm, corner 0.9 GHz with 8.6 fF and 0.27 GHz with 30 fF

* master, tracks while clk_p is high
xrm1 vdd12 mst_p vss rppd w={0.5e-6*scale} l={rlen} $ rlen sets the swing, 0.3 V in the first stage
xrm2 vdd12 mst_n vss rppd w={0.5e-6*scale} l={rlen} $ rlen sets the swing, 0.3 V in the first stage
xmmd1 mst_n out_n mtrk vss sg13_lv_nmos w=1u l=0.13u ng=1 m={scale} $ about 50 uA/um, fT over gain
xmmd2 mst_p out_p mtrk vss sg13_lv_nmos w=1u l=0.13u ng=1 m={scale} $ about 50 uA/um, fT over gain
xmml1 mst_n mst_p mhld vss sg13_lv_nmos w={wlat} l=0.13u ng=1 m={scale} $ loop gain just over 1, light load
xmml2 mst_p mst_n mhld vss sg13_lv_nmos w={wlat} l=0.13u ng=1 m={scale} $ loop gain just over 1, light load
xmmc1 mtrk clk_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m={scale} $ mirror of xmb, scale x 50 uA
xmmc2 mhld clk_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m={scale} $ mirror of xmb, scale x 50 uA

* slave, tracks while clk_n is high
xrs1 vdd12 out_p vss rppd w={0.5e-6*scale} l={rlen} $ rlen sets the swing, 0.3 V in the first stage
xrs2 vdd12 out_n vss rppd w={0.5e-6*scale} l={rlen} $ rlen sets the swing, 0.3 V in the first stage
xmsd1 out_n mst_p strk vss sg13_lv_nmos w=1u l=0.13u ng=1 m={scale} $ about 50 uA/um, fT over gain
xmsd2 out_p mst_n strk vss sg13_lv_nmos w=1u l=0.13u ng=1 m={scale} $ about 50 uA/um, fT over gain
xmsl1 out_n out_p shld vss sg13_lv_nmos w={wlat} l=0.13u ng=1 m={scale} $ loop gain just over 1, light load
xmsl2 out_p out_n shld vss sg13_lv_nmos w={wlat} l=0.13u ng=1 m={scale} $ loop gain just over 1, light load
xmsc1 strk clk_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m={scale} $ mirror of xmb, scale x 50 uA
xmsc2 shld clk_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m={scale} $ mirror of xmb, scale x 50 uA

ccw_out_p out_p vss 10f
ccw_out_n out_n vss 10f
.ends div_cml2
