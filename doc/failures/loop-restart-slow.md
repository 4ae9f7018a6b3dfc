# Loop bench: the restart at slow runs away from the first leg's lock point

At slow (commit 94f27f9, `signoff sim signoff/sspll.toml loop --corner slow`, schematic) the first leg's estimates settled at −131.7° (−131.1° to −132.7° over its last four periods) with the Gm gates holding −65.9 mV. The restart put its first edge there (−133.6°) and set the gates to the held voltage at which the detector deck's Gm curve gives no current, which at slow is +35.3 mV. In the settling periods the tank phase stayed within 0.5° of −133.5°, yet the detector sank a growing current (6.2 mV across R in the first period, 11.0 mV in the fifth), so the estimates ran from −159.7° to −167.0° (7.3° of spread) and the start error read 1.60 MHz. After the step the phase fell to −179.8° and was still returning at the end (16.1° of wander, start phase 40.8° against the settling estimate, model mismatch 223 % with a fitted gain of 1.54).

The two zeros disagree by about 100 mV of held voltage. At slow the pair's tails sit in triode and its common-mode gain equals its differential Gm (design review of the landings, LR-24), so the held voltage of zero current depends on the gates' common mode, which the detector deck sets differently from the loop. The restart then started the gates 100 mV from where the loop holds them at its own lock point, the window sank current, and the estimates followed the gates' slow return rather than the tank's phase. At tt the deck's zero is 0.8 mV, and the same restart kept its settling phase within 0.1° and its estimates within 3.1° (failure note "Loop bench: the settling periods' lock-point estimates drift").

The next attempt takes the gates' held voltage at the lock point from the first leg itself, from its gate voltage against tank phase over its later periods, instead of from the detector deck. It was not run before the end of this work, so the loop rows at slow stay unmet with the figures above.
