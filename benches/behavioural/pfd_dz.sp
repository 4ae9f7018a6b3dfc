* behavioural pfd: phase error from the sampling edge of ref_clk and the rising edge of fdiv, dead zone on the difference
.subckt pfd_dz vdd12 vss ref_clk fdiv dz_wide up dn
bref rd 0 v = v(ref_clk) < 0.6 ? 1 : 0
bfd fd 0 v = v(fdiv) > 0.6 ? 1 : 0
aadc [rd fd] [rdd fdd] adc_any
aup one rdd null reset_any upq upqb dff_any
adn one fdd null reset_any dnq dnqb dff_any
aand [upq dnq] both and_any
adelay both reset_any buf_any
aone [one_analog] [one] adc_high
vone one_analog 0 1
anup [upq dnqb] upraw and_any
andn [dnq upqb] dnraw and_any
adz1 upraw updel dz_delay
adz2 dnraw dndel dz_delay
aup2 [upraw updel] upout and_any
adn2 [dnraw dndel] dnout and_any
adac [upout dnout] [up_analog dn_analog] dac_any
bup up vss v = v(vdd12)*v(up_analog)
bdn dn vss v = v(vdd12)*v(dn_analog)
.model adc_any adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-13 fall_delay=1e-13)
.model adc_high adc_bridge(in_low=0.5 in_high=0.5)
.model dac_any dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.model dff_any d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0)
.model and_any d_and(rise_delay=1e-12 fall_delay=1e-12)
.model buf_any d_buffer(rise_delay=100e-12 fall_delay=1e-12)
.model dz_delay d_buffer(rise_delay=450e-12 fall_delay=1e-12)
.ends
