# sspd: output conductance of the pulsed output

The output of the follower sspd is a long pmos source of 10 uA that feeds vtune all the time. In
the window the n side's drain current, mirrored 1:1, sinks it, and outside the window a fixed copy
of the tail current does. Each nmos branch sits under a pair of cascodes with the same on level
(vcn), one to vtune and one to vdd12, so the node below them never moves and vtune never swaps to a
dummy node. The review asks for at most 3.4 uS over vtune 0.3 to 0.9 V on the 1.14 V rail, so that
Kpd stays within 10% and the lock point within 10 deg.

## Attempts

The DC figures come from operating points of the sspd with its gates forced (hold phase) or with
ref_clk high (tracking), on scratch decks outside sign-off (schematic). The bench figures are
`signoff sim signoff/sspll.toml sspd --corner CORNER`.

| Attempt | Change | Figure |
|---|---|---|
| 1 | pmos and nmos sources each steered by a cascode pair, plain nmos diodes, 20 uA tails | Gm 12.6 uS instead of 20, because the output mirror sat at 0.13 V against 0.47 V on its diode, and 6 uS over the window at tt |
| 2 | cascoded diodes, so the mirror sees its output's drain voltage | Gm 20 uS, still 5 uS at tt |
| 3 | the pmos source on vtune all the time, a fixed nmos copy of the tail current in the other half | 2.8 uS at tt, 4.0 uS at slow in the hold phase |
| 4 | every pmos unit at 1 uA instead of 2 (tails and source 10 uA), vcn lowered | 1.1 uS at tt, 1.3 uS at slow. The sspd bench at tt still gave a lock shift of 12.4 deg, because the current outside the window moved as much |
| 5 | the reference mirror 24u/2u and every cascode 6u/0.5u | 0.75 uS outside and about 1 uS inside the window at tt, 1.0 and 1.3 uS at slow |

With attempt 5 and the later enable switches (note "sspd: tuning deck without an operating point"),
the sspd bench reads the figures below. At slow the mean current moves by about 0.8 uA for each 0.3 V of vtune,
while the static current in the window moves by 0.5 uA, about 1.7 uS, more than the 1.3 uS of the DC
sweep. The rest comes with the switching of the cascodes (each 6u/0.5u switch carries about 5 fC of
channel charge, and its split between vtune and the node below depends on vtune) and is not yet
separated from the slow corner's smaller Kpd. The next step is a cascode pair whose switching charge
does not reach vtune, for example switches below the cascodes with the cascode to vtune always on.

| Figure | tt | slow | fast |
|---|---|---|---|
| kpd_ratio_low | 0.897 | 0.710 | 0.938 |
| kpd_ratio_high | 1.026 | 1.047 | 1.040 |
| lock_shift_deg | 9.70 | 23.2 | 6.82 |
| Kpd at 0.6 V | 3.085 uA/rad | 2.263 uA/rad | 3.765 uA/rad |
