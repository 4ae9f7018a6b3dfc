# div_cml2: last stage ran free instead of dividing

With the first sizing the third stage (2 GHz in) produced a waveform near 1.8 to 3 GHz that did not lock to its clock. Without a tail, a clock swing of only ±0.1 V at the clock gates leaves both clock transistors on, and the two latches then behave as a ring oscillator whose own frequency lay well above 1 GHz. We raised the load resistance of that stage (rlen = 30 µm, about 7.8 kΩ), which lowers its free-running frequency below the wanted 1 GHz and gives it a larger swing. It now divides at every corner from 7.25 to 8.75 GHz.
