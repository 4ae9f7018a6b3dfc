* behavioural vco: quadrature oscillator with amplitude control, 190 MHz/V about 0.6 V
.subckt vco vdd15 vss tank_p tank_n vtune band4 band3 band2 band1 band0 tail4 tail3 tail2 tail1 tail0 i_vco v_varbias
+ f0=8e9 kvco=190e6
bomega omega 0 v = 6.283185307*({f0} + {kvco}*(v(vtune)-0.6))
cx x 0 1p ic=1
cy y 0 1p ic=0
bx 0 x i = 1p*(-v(omega)*v(y) + 2e9*(1-v(x)*v(x)-v(y)*v(y))*v(x))
by 0 y i = 1p*(v(omega)*v(x) + 2e9*(1-v(x)*v(x)-v(y)*v(y))*v(y))
bp tank_p vss v = v(vdd15) + 0.45*v(x)
bn tank_n vss v = v(vdd15) - 0.45*v(x)
rvco i_vco vss 10k
rvar v_varbias vss 1meg
.ends
