# Loop bench: no operating point at tt after the block repairs were merged

In the first whole sign-off run after the repairs of the sspd, pump, oscillator and bias were merged (commit c8ef941), the loop bench stopped at tt before its first leg: the open deck found no operating point with the tuning deck's guess, with no guess, with the bias core's guesses or with longer iteration limits. slow and fast went on. The same run lost the bias bench at tt, the model bench's noise estimate at tt, the divider bench at slow and the pulling bench at fast to failed operating points.

The open deck's operating point was then run by hand from that run's folder, with one block at a time put back to its first-landing netlist:

| Deck | Operating point |
|---|---|
| as merged | none |
| first-landing ptat_bias, vco and pump | found |
| first-landing vco and pump, new ptat_bias | found |
| first-landing vco, new pump | none |
| first-landing pump, new vco, guess at band 0 and tail 0 | none |
| first-landing pump, new vco, guess at the chosen band and tail | found |
| a 0.5 ns transient from the guesses with uic, then its end state as the guess | none |
| optran with a supply ramp | converged with the bias core off (vtune 4 mV), so not a solution that the bench can use |

Two causes were found. The cascoded pump adds nodes (vcas and the cascodes' sources) that no guess reaches, and the tuning deck's operating point, which the loop took as its guess, was solved at band 0 and tail 0, which leaves the switched nodes of every bank bit that is on a rail away from their place.

The pump is back to its first-landing mirrors, and the loop's guess is now the tuning deck's operating point at the band and tail that the bench has chosen. The bias bench's deck at tt, which holds the pump too, found its operating point with the first-landing pump in the same hand runs.

The model bench's noise estimate at tt failed in its hold-phase deck, whose 1 Tohm node shunt had been added because it was needed at another tune voltage. With the shunt taken out, that deck found its operating point at tt, so the bench now tries it once more without the shunt when the operating point fails.
