# pfd bench: up and dn loaded by the earlier catch flops

The pfd bench loaded up and dn with an sg13g2_dfrbp_1 each, clocked by the pulse, which is how the logic caught pump pulses before. sspll_ctrl now catches each pulse in a NAND set-reset latch of kit cells (pump_catch), so the flops no longer were the next stage. The bench now takes the latch from the catcher as Yosys maps it (the synthesis of the catcher bench) and places one on up and one on dn. The pulse drives an sg13g2_inv_1, which sets two cross-coupled sg13g2_nand2_1. The latch's clear input is tied low by a kit tie cell, as in reset, so every pulse finds the latch clear. The bench stops if the mapped catcher no longer holds that structure.

We left the catcher's flops and synchroniser out of the load because they hang on caught and not on the pulse. A run with the whole mapped catcher on each output (15 kit cells, held in reset with its clock low) gave the same dead zones and a narrowest pulse 0.011 ps apart, and took 6.97 CPU minutes in place of 3.36.

| Figure (`signoff sim signoff/sspll.toml pfd --corner tt`, schematic) | dfrbp_1 loads (run of 6e9499e) | whole mapped catcher | pulse latch |
|---|---|---|---|
| dz_narrow_lead_ps, dz_narrow_lag_ps | 168.75, 176.25 | 168.75, 176.25 | 168.75, 176.25 |
| dz_wide_lead_ps, dz_wide_lag_ps | 502.5, 511.875 | 502.5, 511.875 | 502.5, 511.875 |
| dz_gap_ps | 333.75 | 333.75 | 333.75 |
| zero_error_pulses | 0 | 0 | 0 |
| min_pulse_ps | 295.084 | 294.629 | 294.640 |
| pump_mismatch_pct, pump_charge_mismatch_pct | 17.0162, 29.067 | the same | the same |
| CPU minutes | 3.3 | 6.97 | 3.36 |

The dead zones are searched to 4 ps, so the new load moves none of them, and the narrowest pulse is 0.44 ps shorter. The pump figures come from runs without the phase detector and do not change.

At slow and fast (`--corner slow`, `--corner fast`) every dead zone and pump figure is again that of the 6e9499e run, and the bench took 3.65 and 3.89 CPU minutes against 3.51 and 3.18. The narrowest pulse moved from 306.775 to 306.668 ps at slow and from 222.389 to 235.264 ps at fast. The narrowest pulse comes from a probe a few picoseconds outside a zone, where the pulse is only just resolved, so its width is the figure most sensitive to the load. No row reads it. The pump_mismatch row stays missed at every corner (17.0, 27.3 and 21.5 %), as before.
