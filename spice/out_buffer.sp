* Output buffer, tank to converter clock input
.subckt out_buffer vdd15 vss tank_p tank_n i_buf duty_trim3 duty_trim2 duty_trim1 duty_trim0 clk_out_p clk_out_n

* bias reference
xmref i_buf i_buf vss vss sg13_lv_nmos w=4u l=0.5u ng=2 $ 50 uA at 0.48 V, long l for mirror accuracy

* input coupling
xccp tank_p base_p cap_cmim w=1.8e-6 l=1.8e-6 $ 5 fF, keeps tank load near 4 fF
xccn tank_n base_n cap_cmim w=1.8e-6 l=1.8e-6 $ 5 fF, keeps tank load near 4 fF
xrbp base_p bias1 vss rppd w=0.5e-6 l=40e-6 $ 21 kOhm, high-pass near 0.5 GHz
xrbn base_n bias1 vss rppd w=0.5e-6 l=40e-6 $ 21 kOhm, high-pass near 0.5 GHz
xrbt vdd15 bias1 vss rppd w=0.5e-6 l=12e-6 $ divider sets bias1 = 0.8 vdd15
xrbb bias1 vss vss rppd w=0.5e-6 l=48e-6 $ divider, about 50 uA
xcb1 bias1 vss cap_cmim w=10e-6 l=10e-6 $ 150 fF bypass

* first stage
xq1p mid_n base_p emit1 vss npn13G2 Nx=2 $ 0.8 mA tail, well below peak-fT current
xq1n mid_p base_n emit1 vss npn13G2 Nx=2 $ 0.8 mA tail, well below peak-fT current
xr1p vdd15 mid_p vss rppd w=2e-6 l=2.6e-6 $ 350 Ohm, 0.28 V swing, pole near 18 GHz
xr1n vdd15 mid_n vss rppd w=2e-6 l=2.6e-6 $ 350 Ohm, 0.28 V swing, pole near 18 GHz
xmt1 emit1 i_buf vss vss sg13_lv_nmos w=64u l=0.5u ng=32 $ 16 x i_buf
ccw_mid_p mid_p vss 5f
ccw_mid_n mid_n vss 5f

* duty trim, code 8 balances the fixed current on mid_n
* Switch widths follow the bit weights, so every bit mirror keeps the same drain voltage.
xmd0 trim0 i_buf vss vss sg13_lv_nmos w=0.86u l=0.5u ng=1 $ 11 uA, about 0.5 % of duty at tt
xmd1 trim1 i_buf vss vss sg13_lv_nmos w=1.72u l=0.5u ng=1 $ 2 x bit 0
xmd2 trim2 i_buf vss vss sg13_lv_nmos w=3.44u l=0.5u ng=2 $ 4 x bit 0
xmd3 trim3 i_buf vss vss sg13_lv_nmos w=6.88u l=0.5u ng=4 $ 8 x bit 0
xms0 mid_p duty_trim0 trim0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ switch, small drain load
xms1 mid_p duty_trim1 trim1 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ switch, 2 x bit 0
xms2 mid_p duty_trim2 trim2 vss sg13_lv_nmos w=2u l=0.13u ng=1 $ switch, 4 x bit 0
xms3 mid_p duty_trim3 trim3 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ switch, 8 x bit 0
xmdc trimc i_buf vss vss sg13_lv_nmos w=6.88u l=0.5u ng=4 $ fixed 8 x bit 0 on mid_n
xmsc mid_n bias1 trimc vss sg13_lv_nmos w=4u l=0.13u ng=2 $ always on, copies bit 3 switch

* Dummy switches load mid_n like the idle trim switches on mid_p, to avoid a duty error at code 8.
xmx0 mid_n vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matches bit 0 switch
xmx1 mid_n vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matches bit 1 switch
xmx2 mid_n vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ matches bit 2 switch

* second stage
xq2p clk_out_n mid_p emit2 vss npn13G2 Nx=4 $ 4 mA switched, about 1 mA per unit
xq2n clk_out_p mid_n emit2 vss npn13G2 Nx=4 $ 4 mA switched, about 1 mA per unit
xr2p vdd15 clk_out_p vss rppd w=4e-6 l=2e-6 $ 150 Ohm, swing against pole into 180 fF
xr2n vdd15 clk_out_n vss rppd w=4e-6 l=2e-6 $ 150 Ohm, swing against pole into 180 fF
xmt2 emit2 i_buf vss vss sg13_lv_nmos w=320u l=0.5u ng=160 $ 80 x i_buf, 4 mA
.ends out_buffer
