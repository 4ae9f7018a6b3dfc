* behavioural divider chain: a CML stage halves the tank, div4 counts four, cml2cmos squares
.subckt div_cml2 vdd12 vss in_p in_n i_div out_p out_n scale=1
bin din 0 v = v(in_p) > v(in_n) ? 1 : 0
aadc [din] [dd] adc_any
adiv dd dq div2_model
adac [dq] [dq_analog] dac_any
bp out_p vss v = 0.9 + 0.2*(2*v(dq_analog)-1)
bn out_n vss v = 0.9 - 0.2*(2*v(dq_analog)-1)
rdiv i_div vss 10k
.model adc_any adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-13 fall_delay=1e-13)
.model dac_any dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
.model div2_model d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1e-13 fall_delay=1e-13)
.ends

.subckt cml2cmos vdd12 vss in_p in_n out
bout raw vss v = v(vdd12)*0.5*(1+tanh(100*(v(in_p)-v(in_n))))
rout raw out 100
cout out vss 20f
.ends

.subckt div4 vdd12 vss in fdiv q1 q0
bin din 0 v = v(in) > 0.6 ? 1 : 0
aadc [din] [dd] adc_any
adiv dd dq div4_model
adac [dq] [dq_analog] dac_any
bout fdiv vss v = v(vdd12)*v(dq_analog)
rq1 q1 vss 1meg
rq0 q0 vss 1meg
.model adc_any adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-13 fall_delay=1e-13)
.model dac_any dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
.model div4_model d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=1e-13 fall_delay=1e-13)
.ends
