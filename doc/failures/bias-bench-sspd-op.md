# Bias bench: no operating point with the sspd at ss and -40 °C

The first bias bench loaded vtune and i_gm with the sspd itself (ss_en low, ref_clk tied high, tank held at vdd15). At slow_cold (ss, 1.14 and 1.425 V, -40 °C, every passive wcs) ngspice found no operating point for it. Dynamic and true gmin stepping and source stepping all failed, the transient operating point stopped with a time step too small at Q1 of ptat_bias, and neither the bias core's starting guesses nor longer iteration limits helped. Taking the sspd out alone let the same deck converge, with v_amp at 452.8 mV. The bench now loads i_gm with a diode like the other unused outputs and keeps the pump on vtune. The sspd adds only its off-state output capacitance there, which does not bear on v_amp or v_preset.
