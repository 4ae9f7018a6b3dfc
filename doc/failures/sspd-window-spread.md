# sspd: window share D across the corners

D is the slope of the period's mean vtune current against the static current late in the window,
over the fine points at 0.6 V. It must lie within 0.4656 to 0.4944 at every corner. In the follower
sspd the window opens when track_b has risen (the sample is taken) and closes when ref_b falls, one
stage after ref_clk rises and before the samplers track again. Every figure below is
`signoff sim signoff/sspll.toml sspd --corner CORNER` on the schematic.

| Attempt | Window | D at tt, slow, fast |
|---|---|---|
| 1 | two inv_2 after track_b, nand3_1, inv_2, nmos drivers for the output cascodes | 0.479 at tt. At slow the drivers never reached vcn (note "sspd: drivers of the output cascodes") and the fine points at 0.6 V gave about 0.39 |
| 2 | transmission-gate drivers, a wide nand of our own with track_b nearest its output, no delay | 0.511, 0.478, 0.520 |
| 3 | as 2, with the opening edge through an RC of rppd and cap_cmim and two inv_1 | 0.485, 0.431, 0.512 |
| 4 | as 3, with rppd emitter loads and the enable switches of the tuning-deck fix | 0.487, 0.430, 0.506 |

On the design deck at the three corners, the time for which the cascode gates stay above half of
vcn spreads by only -0.8% to +1.0% in attempt 2 (1933, 1948 and 1967 ps at slow, tt and fast), yet
D spreads by -6% to +2%. D is therefore not the gate window alone. The current in the window keeps
growing after the static read (1.0 to 1.8 ns after the edge), because the pair's sources settle
slowly and pull the floating gates along through Cgs, and this growth is fastest at fast. At slow
the output current also rises later after each opening. The next step is to make the held
difference settle within a few hundred picoseconds (smaller tail drains on the source nodes, or a
larger hold capacitor against Cgs) before the window is tuned again, so that D follows the gate
window.
