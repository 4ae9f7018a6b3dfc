# Divider bench: no operating point at slow

In the whole sign-off run after ptat_bias gained its preset buffer and flat tail unit, the divider bench stopped at slow before its first run. The 7.25 GHz deck found no operating point with no aid, with the bias core's typical guesses or with a 1 Tohm shunt on every node. Gmin stepping, source stepping and ngspice's transient operating point all failed, and every node voltage came out NaN. The bench divided at tt and fast in the same run.

The first time point of the deck was then solved by hand at slow from that run's folder, with parts of the deck taken out:

| Deck | First point |
|---|---|
| as in the bench | none |
| with ptat_bias solved alone as the guess | none |
| tank, bias and the CML stages | found |
| the whole chain, no loads | found |
| the whole chain with the inverter loads, no pfd_dz | found |
| the whole chain with pfd_dz, no inverter loads | none |
| as in the bench, with pfd_dz solved alone as the guess | found (dynamic gmin stepping) |

The pfd_dz load is the cause. Its flip-flops have no unique DC state with ref_clk and dz_wide tied low, and the solver did not settle them while the chain was being solved too.

The bench now solves the first time point once, before the three frequency runs, because it does not depend on the frequency (every tank source starts at its offset). It tries no aid first. Then it takes ptat_bias and pfd_dz, each solved alone at the corner and tied and loaded as in the chain deck, as the guess for their nodes. Last, it adds source stepping in 100 fixed steps. The node voltages of the solved point are the guess for each frequency run. ngspice's transient operating point is switched off in every run, so each fallback is bounded by count.

In `signoff sim signoff/sspll.toml divider --corner slow` (schematic) the first point failed with no aid and was found with the second aid. The chain then gave 32 tank cycles in every fdiv period at 7.25, 8.0 and 8.75 GHz (divides_ok = 1, current_ma = 2.1504, delay_ps = 895.34). At tt and fast the first point was found with no aid, and the bench printed the same figures as before the change (divides_ok = 1 at both, 2.3114 mA and 699.91 ps at tt, 2.3330 mA and 550.19 ps at fast).
