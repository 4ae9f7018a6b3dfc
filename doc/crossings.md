# Crossings

The sign-off corners move process, supply, temperature and passives together: slow is ss silicon with slow passives, low supplies and 125 °C, and fast is the opposite. A block can also fail where these pull against each other, so the block benches are run at four crossings as well. The crossings are defined in `crossings/crossings.toml`, which uses the same cells and bench commands as `signoff/sspll.toml`. They are run outside CI and outside sign-off, and no sign-off check covers them, so the results are judged here against the limits of the project's rows in `signoff/sspll.toml`.

| Crossing | Devices | vdd12 | vdd15 | Temperature | Resistors, capacitors | HBT |
|---|---|---|---|---|---|---|
| slow_cold | ss | 1.14 V | 1.425 V | −40 °C | wcs | wcs |
| fast_hot_low | ff | 1.14 V | 1.425 V | 125 °C | bcs | bcs |
| slow_passives_fast | ss | 1.14 V | 1.425 V | 27 °C | bcs | wcs |
| fast_passives_slow | ff | 1.26 V | 1.575 V | 27 °C | wcs | bcs |

`make crossings` runs every bench of that file at each of its crossings, one run at a time, as `signoff sim crossings/crossings.toml BENCH --corner NAME`, and writes one log per run to `build/crossings/BENCH-NAME.log`. The target fails if any run fails. A new block bench is added as a `[[bench]]` of the crossings file and its results as rows of the table below.

## Results

Run: `make crossings` on commit 7923e1a, one core, schematic netlists. The figures are those printed by each run.

| Block | Bench | Crossing | Figures | Rows and limits | Met | Action |
|---|---|---|---|---|---|---|
| pfd_dz | pfd | slow_cold | narrow zone 236.25 ps (lag 240 ps), wide 686.25 ps, gap 450 ps, 0 pulses at zero error, narrowest pulse 207.9 ps | dz_narrow 100 to 250 ps, dz_gap ≥ 250 ps, no pulse at zero | met | none |
| pfd_dz | pfd | fast_hot_low | narrow zone 150 ps (lag 161.25 ps), wide 420 ps, gap 262.5 ps, 0 pulses at zero error, narrowest pulse 232.9 ps | as above | met | none |
| pfd_dz | pfd | slow_passives_fast | narrow zone 225 ps (lag 228.75 ps), wide 521.25 ps, gap 296.25 ps, 0 pulses at zero error, narrowest pulse 280.2 ps | as above | met | none |
| pfd_dz | pfd | fast_passives_slow | narrow zone 131.25 ps (lag 138.75 ps), wide 521.25 ps, gap 382.5 ps, 0 pulses at zero error, narrowest pulse 209.1 ps | as above | met | none |
| ref_slicer | slicer | slow_cold | duty 49.67 %, settling 100.6 ns, delay 601.2 ps, fall 43.7 ps, 165.6 µW | slicer_duty 49 to 51 % | met | operating point found by a fallback aid |
| ref_slicer | slicer | fast_hot_low | duty 50.39 %, settling 48.3 ns, delay 279.0 ps, fall 40.3 ps, 214.4 µW | as above | met | operating point found by a fallback aid |
| ref_slicer | slicer | slow_passives_fast | duty 50.09 %, settling 92.5 ns, delay 535.3 ps, fall 47.1 ps, 171.6 µW | as above | met | operating point found by a fallback aid |
| ref_slicer | slicer | fast_passives_slow | duty 50.28 %, settling 48.3 ns, delay 269.4 ps, fall 35.9 ps, 245.8 µW | as above | met | operating point found by a fallback aid |

The slicer's fall time lies between 35.9 and 47.1 ps at the crossings, below the 53.5 ps of the slow corner that `signoff/pending` carries as the open case slicer_fall_slow. No row holds the fall time.

In the first crossing run the slicer bench stopped at all four crossings because the transient operating point did not converge. No figure was lost to a design fault. The bench now tries the typical bias guesses, no guesses, and the guesses with a 1 TΩ shunt on every node, in that order, and only when ngspice reports a failed operating point. The results above come from that bench, and the failure note "ref_slicer: no operating point at the crossings" gives the details.

## Not run yet

The sspd, tuning and loop benches and the design decks of the other blocks have not been run at the crossings.
