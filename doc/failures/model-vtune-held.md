# Oscillator decks: vtune on a bare 1 kΩ

Every oscillator deck (model, tuning, bank, pulling, noise and the loop bench's Kvco) set vtune through 1 kΩ with nothing else on the node. The varactors' sources and drains sit on vtune, and the current that they draw as the tank swings rippled it, with nothing to hold it, which moved their large-signal C-V. In sspll_core vtune carries the loop filter's C2 and its wiring, which hold the ripple down (12 to 13 mV in the loop deck, README section on the loop bench). The ripple on the 1 kΩ deck was not printed by any bench here. The model bench's lock vtune, Kvco and lock-window slopes all came from that deck, so the bandwidth rows were set on a Kvco up to a third above the chip's.

## Fix

The oscillator deck now carries loop_filter on vtune with its preset open, still set through 1 kΩ, as sspll_core holds it. TRIM's replay closes the same filter's preset onto v_preset, and the noise bench's hold deck uses the deck's own filter in place of a second one.

## Figures

Model bench on the change (`signoff sim signoff/sspll.toml model --corner NAME`, one run a corner, model with schematic blocks), against the runs of commit 1bd89e5 with vtune on 1 kΩ alone.

| Figure | tt | slow | fast |
|---|---|---|---|
| lock vtune, 1 kΩ alone and now | 0.658, 0.662 V | 0.580, 0.543 V | 0.512, 0.514 V |
| Kvco with the sspd sampling (MHz/V) | 200.3, 193.0 | 175.7, 131.1 | 188.4, 152.2 |
| grid slopes now (MHz/V, 0.05 V apart, low to high) | 127 to 199 | 97 to 194 | 146 to 212 |
| Kpd of the step (µA/rad) | 3.26, 3.22 | 2.12, 2.05 | 3.91, 3.88 |
| bandwidth (MHz) | 5.15, 4.93 | 3.34, 2.48 | 5.28, 4.30 |
| bandwidth over the lock window now (MHz) | 3.38 to 5.15 | 1.89 to 3.54 | 4.19 to 5.93 |
| stack now (MHz) | 3.16 to 5.59 | 1.78 to 3.77 | 3.89 to 6.45 |

The slow corner's lock window widens to 0.390 to 0.784 V, because the band step of 51.8 MHz now spans more vtune on the lower slope. bandwidth_min, bandwidth_window_min and bandwidth_stack_min miss at slow, and the window and stack rows also miss at tt. The loop bench's loop gain fitted to the transistors was 0.74 of the model's at slow and 0.80 at fast, close to the ratios of these Kvco to the old ones (0.75 and 0.81).
