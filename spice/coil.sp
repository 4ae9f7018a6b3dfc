* Coil model: plain L, R and C, because the kit has no inductor model
.subckt coil tank_p tank_n ct
* 1.0 nH differential, Q = 10 at 8 GHz (2.51 ohm per half)
lhalf_p ct mid_p 0.5n
rhalf_p mid_p tank_p 2.513
lhalf_n ct mid_n 0.5n
rhalf_n mid_n tank_n 2.513

* substrate, to global ground because the coil has no substrate port
csub_p tank_p 0 8f
csub_n tank_n 0 8f
.ends coil
