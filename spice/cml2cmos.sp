* 1 GHz CML to CMOS clock
.subckt cml2cmos vdd12 vss in_p in_n out

* AC coupling, each input held at its inverter trip point
xcp in_p sense_p cap_cmim w=6e-6 l=6e-6 $ 54 fF, passes nearly all of the swing
xcn in_n sense_n cap_cmim w=6e-6 l=6e-6 $ 54 fF, passes nearly all of the swing
xip slice_p sense_p vdd12 vss sg13g2_inv_1 $ smallest cell, its crowbar current sets the power
xin slice_n sense_n vdd12 vss sg13g2_inv_1 $ smallest cell, its crowbar current sets the power
xrfp slice_p sense_p vss rppd w=0.5e-6 l=80e-6 $ 42 kOhm with 54 fF, corner near 70 MHz
xrfn slice_n sense_n vss rppd w=0.5e-6 l=80e-6 $ 42 kOhm with 54 fF, corner near 70 MHz

* clock out, the in_n side stays a matched load on the last CML stage
xdrv out slice_p vdd12 vss sg13g2_inv_4 $ two flip-flop clocks and 10 fF in 30 ps
xdummy dummy slice_n vdd12 vss sg13g2_inv_4 $ same load as xdrv

ccw_out out vss 10f
.ends cml2cmos
