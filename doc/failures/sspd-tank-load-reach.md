# sspd: band reach with the follower sspd's tank load

Each tank node of the follower sspd drives a 36 fF cap_cmim in series with the 44 fF bottom plate
capacitor, the follower's base and wiring, about 22 fF. The tuning bench runs with ss_en low, so
the followers are off there. With this load `signoff sim signoff/sspll.toml tuning --corner tt`
(schematic) reads fmin 7.210 GHz, fmax 8.717 GHz, band overlap 106.9%, largest V_CE 1.433 V, all
met, and a band reach margin of 9.86 MHz against 10 (11.05 MHz with the sspd before it). Kvco at
the lock vtune of 0.717 V is 212 MHz/V locally (157 MHz/V on the chord).

At the other corners the same bench reads the figures below, next to the sign-off run of ec22a4c
with the sspd before it.

| Figure | tt | slow | fast |
|---|---|---|---|
| reach_margin_mhz | 9.86 (11.05) | 6.27 (7.91) | 14.23 (15.79) |
| fmin_ghz | 7.210 | 6.858 | 7.611 |
| fmax_ghz | 8.717 | 8.325 | 9.153 |
| overlap_min_pct | 106.9 | 78.9 | 134.3 |
| vce_max_v | 1.433 | 1.434 | 1.559 |

band_reach was already missed at slow and is now missed at tt too. No attempt has been made yet. A smaller series capacitor (33 fF) would lighten the tank by about
1.5 fF a side at the cost of about 5% of A.
