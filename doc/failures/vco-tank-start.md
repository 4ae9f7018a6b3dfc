# vco: transient stopped when the tank was started with a large .ic

The first decks started the oscillator with `.ic v(tank_p)=1.725 v(tank_n)=1.275` and stopped after 60 ps with "timestep too small" at tank_p.
Without `uic`, ngspice solves the operating point with the .ic nodes held, and the coil is a short at DC, so the held 0.45 V across about 5 ohm of coil resistance put 90 mA into the coil at t = 0.
That current is five times the peak coil current of a 0.9 V oscillation, and the pair went into deep saturation on the first half cycle.
The fix was to hold only A / Q across the tank (about 90 mV for A = 0.9 V and Q = 10), which leaves A / (w L) in the coil, the current of the quadrature point of the wanted oscillation.
The frequency then settles to within 0.1 MHz in about 0.5 ns, which is what makes the short points of the tuning bench possible.
