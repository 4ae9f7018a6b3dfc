# ptat_bias: amplifier offset moved the reference

With short amplifier devices (l = 1 µm) the inputs na and nb differed by 3 to 6 mV in ptat_bias_tb, and the offset changed with temperature. An offset adds straight to the 54 mV delta-VBE, so the PTAT current and v_preset moved by several percent and the R2 trim for a flat v_preset stopped holding. Most of the error was systematic: the diode side of the load mirror (nd) sat 0.1 to 0.15 V away from vg, and the amplifier gain of about 30 turned that into millivolts at the input. We sized the load PMOS (xmp4, xmp5) at the same current density as the core sources and made them 4 µm long. That held the offset below 0.8 mV over temperature, but with the tail on an always-on PMOS the offset still moved by 0.8 mV between 1.425 and 1.575 V, which shifted v_preset by 0.7% for a 5% supply step. With the tail copied from the core current (xmpt on vg), nd follows vg at every supply, the offset stays below 0.3 mV at tt from −40 to 125 °C and 1.425 to 1.575 V, and v_preset moves by 0.27% for a 5% supply step at tt (it was 0.72%).
