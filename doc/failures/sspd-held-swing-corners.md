# sspd: held swing across the corners

The held swing A of the follower sspd is 0.292, 0.216 and 0.333 V/rad at tt, slow and fast in the
sign-off run of 6e9499e (sspd bench, schematic), while Gm is flat. Kpd follows A, and its spread is
the largest part of the loop bandwidth's spread over the corners. We looked for the stage that
loses the swing at slow and gains it at fast, and tried to make A the same at every corner within
8% of tt. That was not reached, and the cell is unchanged.

## How the stages were measured

The probe deck is the sspd bench's own circuit (`circuit()` in bench/sspd.py: ptat_bias, the sspd
on its own rails, the tank stand-in of 0.9 V peak differential through 10 ohm, ref_clk through
100 ohm, vtune held at 0.6 V), run on scratch folders outside sign-off with the corner sections,
temperatures and supplies of sign-off's headers. The reference falls at six tank phases 60 deg
apart, each held for two periods. The probe's power (1.716, 1.490 and 1.910 mW) matches that of the
sign-off run to the last digit printed, so the circuits are the same.

- Tracking gains are phasors at 8 GHz, fitted over the last 1 ns before each falling edge of
  ref_clk, of the differences att_p - att_n, fol_p - fol_n and gate_p - gate_n.
- The sampling step is the held difference 0.35 to 0.45 ns after the edge (fitted as a sine over
  the six phases) against the tracked amplitude at the gates.
- The hold growth is the bench's held difference (1.0 to 1.8 ns after the edge) against the one at
  0.4 ns. The pair's sources settle in the window and pull the floating gates along through Cgs.

The probe script was not committed. Its figures below are schematic figures from these scratch runs.
The sspd bench now logs the same tracking gains from its fine points at 0.6 V
(`signoff sim signoff/sspll.toml sspd --corner CORNER`, schematic, commit cb7d7ed), and they agree
with the probe: attenuator 0.414 at every corner, follower 0.720, 0.786 and 0.835, sampler 0.838,
0.928 and 0.975 at slow, tt and fast. Every figure of that bench was the same as in the sign-off run.

## Stage gains of the present cell

| Stage at 8 GHz, 0.9 V peak tank | slow | tt | fast |
|---|---|---|---|
| attenuator, att / tank | 0.414 (+0.6 deg) | 0.414 (+0.8 deg) | 0.414 (+1.1 deg) |
| follower, fol / att | 0.720 (-17.7 deg) | 0.786 (-15.6 deg) | 0.835 (-13.3 deg) |
| sampler tracking, gate / fol | 0.838 (-29.6 deg) | 0.929 (-19.5 deg) | 0.975 (-12.4 deg) |
| sampling step | 0.84 | 0.94 | 0.98 |
| hold growth | 1.050 | 1.050 | 1.050 |
| held amplitude (full-turn sine) | 0.199 V | 0.267 V | 0.311 V |
| against tt | 0.745 | 1 | 1.165 |
| A of the sspd bench, against tt | 0.74 | 1 | 1.14 |

The attenuator and the hold growth do not move with the corner. The loss at slow is shared about
equally by the follower (0.92 of tt), the sampler's tracking (0.90) and the sampling step (0.90),
and the gain at fast likewise (1.06, 1.05 and 1.04). The bench's A is a local slope at the lock
point, so it lies 7 to 9% above the full-turn amplitude, but its ratios to tt agree.

With a 0.2 V peak tank, the follower passes 0.778, 0.841 and 0.881 and the sampler 0.896, 0.958 and
0.983, so most of the follower's loss is linear. At 0.9 V the follower's falling edge is also
slew-limited, because the rppd load sinks less near the bottom of the swing. At slow the emitter's
Vbe is 0.78 V at the top of the swing and 0.69 V at the bottom.

| Operating point | slow | tt | fast |
|---|---|---|---|
| follower emitter, DC | 0.408 V | 0.410 V | 0.395 V |
| current of each follower | 0.39 mA | 0.44 mA | 0.47 mA |
| track's midpoint after ref_clk's falling midpoint | 220 ps | 165 ps | 120 ps |
| track's fall, 80% to 20% | 48 ps | 33 ps | 25 ps |

At slow the samplers' gates reach only 1.14 V against a source near 0.40 V at 125 C, so the
switches track with about 11 ps of RC (the phase of -29.6 deg) and the sampling step loses
another 16% while they turn off.

## Attempts

Every attempt is a copy of spice/sspd.sp changed as given, run in the probe above. The held
amplitude is the full-turn figure of the table (tt of the present cell 0.267 V).

| Attempt | Change | Held amplitude at slow, tt, fast | Finding |
|---|---|---|---|
| 1 | samplers and dummies 20 um (ng=8), pedestal devices 10 um | 0.174 at slow | follower 0.606, sampler 0.904: the wider switch loads the follower more than it gains |
| 2 | emitter rppd 5.2 um instead of 6.5 um (follower current +20%) | 0.209 at slow | follower 0.740, sampler 0.863 (the emitter falls to 0.390 V) |
| 3 | level diode 6 um instead of 1.5 um, emitter rppd 5 um | 0.217 at slow | emitter at 0.266 V: sampler 0.960, sampling step 0.91, but follower 0.635 at 0.32 mA |
| 4 | track drivers inv_16, input buffer inv_8, middle inverter and pass gate twice as wide | 0.203 at slow | track falls in 40 ps instead of 48, the held swing hardly moves |
| 5 | as 3 with the emitter rppd 3.8 um | 0.224, 0.282, 0.316 | slow 0.79 and fast 1.12 of tt, fast at 2.07 mW |
| 6 | as 5 with npn13G2 Nx=2 followers | 0.230 at slow | follower 0.717, attenuator 0.401 |
| 7 | as 5 with a 1.5 fF hold cap_cmim and 10 fF dummy caps | 0.236 at slow | follower 0.680, sampler 0.972 |
| 8 | 5, 6 and 7 together | 0.241, 0.296, 0.327 | slow 0.81 and fast 1.10 of tt. Power 1.55, 1.89 and 2.17 mW |
| 9 | as 8 with the emitter rppd 2.9 um at slow, 5 um at fast (current +20% and -20%) | 0.245 at slow, 0.324 at fast | the follower moves 2% for 20% of current |
| 10 | as 8 with the drivers of 4 | 0.241 at slow | no change |
| 11 | as 8 without the pedestal devices | 0.195 at fast | the pedestal devices stay |
| 12 | as 8 with a 10 fF hold cap_cmim and 17 fF dummy caps | 0.214 at slow, 0.311 at fast | follower 0.692 at slow |
| 13 | as 8 with Nx=4 followers | 0.236, 0.290, 0.319 | follower 0.772, 0.846, 0.884, attenuator 0.38. Power 1.64, 1.98 and 2.25 mW |
| 14 | as 8 with the emitters near 0.2 V (level diode 24 um, emitter rppd 2.6 um) | 0.219 at slow, 0.315 at fast | sampler 0.984 and sampling step 0.92 at slow, follower 0.630 |

Attempt 8 is the flattest, at -19% and +10% of tt against -25% and +17% for the present cell, and
it breaks the 2 mW budget at fast. It was not taken into the cell, because the swing is still far
from 8% and every other row of the sspd bench would have to be measured again.

## What is left

A lower follower level takes most of the sampler's spread out (tracking 0.965, 0.982 and 0.991
with the emitters at 0.27 to 0.29 V). The spread then sits in the follower, whose gain at slow is
0.85 of that at fast and hardly follows its current. A lower level also
weakens the rppd pull-down, so the follower loses more there. The sampling step at slow stays
near 0.88 even with faster drivers. Follower currents that follow the corner cannot close the
gap within 2 mW, since 20% of current gives 2% of gain.

Not tried yet:

- an emitter load that pulls harder at the bottom of the swing (a pull-down driven from the
  opposite attenuator node), or the samplers AC-coupled from a follower that sits higher,
- a sampler gate driven above vdd12 at slow,
- trimming the amplitude after the followers instead of at the tank (the amplitude detector
  senses tank_p and tank_n today), which would take the follower's spread out of A. Even then, the
  samplers of attempt 8 leave slow about 10% below tt.

Bootstrapped samplers were tried later, and they brought A within 5% of tt at every corner, but the loop did not pass with them (failure note "Loop bandwidth over the corners: varactor centre and detector gain", attempts 8 and 9).
