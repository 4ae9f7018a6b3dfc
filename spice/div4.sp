* Johnson divide-by-4 of kit flip-flops
.subckt div4 vdd12 vss in fdiv q1 q0

xtie reset_b vdd12 vss sg13g2_tiehi $ reset never asserted, tie cell instead of a bare rail

* state q1 q0 runs 00, 01, 11, 10
xff0 state0 state0_b in state1_b reset_b vdd12 vss sg13g2_dfrbp_1 $ 1 GHz is well inside the cell
xff1 state1 state1_b in state0 reset_b vdd12 vss sg13g2_dfrbp_1 $ 1 GHz is well inside the cell

* output buffers
xbfdiv fdiv state1 vdd12 vss sg13g2_buf_4 $ PFD and logic, about 30 fF plus wire
xbq1 q1 state1 vdd12 vss sg13g2_buf_1 $ 5 fF logic input
xbq0 q0 state0 vdd12 vss sg13g2_buf_1 $ 5 fF logic input

ccw_fdiv fdiv vss 10f
.ends div4
