# Loop bench: the first leg's tuning fit at fast

In the whole sign-off run of commit c85bc99 the loop bench stopped at fast after its first leg, because the straight line of period frequency against mean vtune came out with a slope of −29.3 MHz/V. In the run before it (commit c8ef941, the cascoded pump) the same fit had moved vtune from 0.603 V to 0.508 V.

| Period | Frequency | Mean vtune | Tank phase at the edge |
|---|---|---|---|
| 1 | 8.000564 GHz | 0.58920 V | −166.5° |
| 2 | 8.002843 GHz | 0.60529 V | −173.6° |
| 3 | 8.002808 GHz | 0.60570 V | −174.3° |
| 4 | 8.001956 GHz | 0.60264 V | −173.2° |
| 5 | 8.001634 GHz | 0.60194 V | −172.3° |
| 6 | 8.001504 GHz | 0.60217 V | −171.1° |
| 7 | 8.001481 GHz | 0.60270 V | −169.6° |
| 8 | 8.001516 GHz | 0.60328 V | −167.8° |

(read from that run's first_leg.raw with the bench's own functions)

Over periods 3 to 7, which the fit uses, vtune moves by only 1.3 mV while the loop is still pulling in, 1.5 MHz high and slipping about 2° a period. The period frequency then follows the phase error through the proportional path more than it follows the mean vtune, so the slope is noise. In the trials on the loop branch (first-landing pump, PTAT tail unit) the fast fit gave 301 MHz/V and the corner locked with 1.7° of wander.

The fit needs points that span a known vtune step, for example a first leg started a few tens of millivolts off the preset, or a slope taken from the oscillator at that corner (the tuning bench's local Kvco measured in the loop bench), with the fit used only for the offset. Not fixed yet; the loop rows at fast stand in `signoff/pending`.

## Fix

The loop bench now takes the tuning slope from the oscillator deck (two points 25 mV either side of the preset) and uses the leg's later periods only for the offset. With it the same first leg at fast gave a restart vtune of 0.5950 V with 0.10 MHz left (`signoff sim signoff/sspll.toml loop --corner fast`, schematic, on the commit that brought the fix). The restarted leg then ran, with 640 cycles and no pump pulse, but wandered 12.9°: the lock point was still the mean phase of the leg's last edges (-168.6°), while the detector's own zero at fast lies near -135° (sspd bench -136.8°, and the current through R in the leg's periods points to -133°). The mean phase of the judged edges was -150.4°, still moving towards it. The lock point is now taken from the detector's current in the leg's periods (failure note "Loop bench: phase wander after the restart at tt").
