# Pulling bench: one period for each coarse phase moved the lock point

The pulling bench's coarse run only places the lock point for the fine run, so we tried holding each of its four phases for one reference period in place of two, with one closing edge after the last, and read the vtune current over the period that each phase's own edge opens. We expected the current of that period to come from its edge's sample alone, because every sample replaces the last on the Gm gates. The run would have been 8 periods in place of 11 (32 ns in place of 44).

`signoff sim signoff/sspll.toml pulling --corner tt` on commit fa12023 (schematic) placed the coarse lock point at −7.1°, where the same run with two periods a phase (commit 014c39f) placed it at 0.6°. The fine run was centred on −7.1°. Its reads pooled with the coarse ones then gave 0.6°, 12.1° from the middle of the fine points against the 12° at which the bench moves the points, so a second fine run of 76 ns started. We stopped the run there. The coarse run took 100.6 s of CPU against 143.5 s, and the second fine run would have cost about 185 s more.

So the current in the first period after a 90° step still carries part of the step, through the tank or the sspd's bias rather than the held gates, and one period is not enough for the lock point. The coarse run holds each phase for two periods again (commit 297b070).

## Second attempt: no warm-up in the coarse run

The coarse run then kept two periods a phase and dropped its two warm-up periods (commit 4f02cb6), so that it ran 9 periods in place of 11. The fine runs kept their warm-up, because their frequency reads carry the tank's slow creep. `signoff sim signoff/sspll.toml pulling --corner CORNER` on that commit (schematic) needed one fine run at every corner and simulated 126.9, 126.7 and 126.6 ns of the oscillator deck at tt, slow and fast, against 135.0 ns before. The coarse lock point moved by less than 1° at tt (0.0° against 0.6°), but the figures moved far more than the saving was worth.

| Figure (schematic) | tt, 014c39f | tt, 4f02cb6 | slow, 014c39f | slow, 4f02cb6 | fast, 014c39f | fast, 4f02cb6 |
|---|---|---|---|---|---|---|
| pulling_mhz_per_rad | 0.044959 | 0.0557872 | 0.0465716 | 0.0606433 | 0.136926 | 0.0666361 |
| lock_deg | −1.8739 | −1.62547 | −131.252 | −130.973 | 98.1374 | 98.3967 |
| cpu_min | 7.29 | 6.50 | | 7.04 | | 7.55 |

The tt column of 014c39f is our own run on this machine, and the slow and fast ones are the figures of the note "Oscillator runs: CPU time of band search, tail trim and the tuning bench", whose bench code is the same. The fine points landed a degree or two away from where they had been, and the slope read from them moved by −51 to +30 %. The fine reads of one run fall by 0.30 MHz over its 19 periods while the pulling across its 60° is about 0.05 MHz, so the figure rests on the up-and-down order cancelling that creep, and the creep is not straight in time. The row is met by a factor of 3.7 or more either way. We kept the earlier coarse run, so that the figure stays comparable with earlier runs, and saved nothing here.
