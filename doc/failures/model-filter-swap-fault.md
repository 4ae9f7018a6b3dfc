# Model bench: the filter-swap fault stops in the noise estimate

The planted fault that exchanges C1 and C2 was applied to a copy of the tree and the model bench was run there at tt (`signoff sim signoff/sspll.toml model --corner tt`). The block measurements ran, and the AC fit read the exchanged filter (R 6.91 kΩ, C1 0.772 pF, C2 16.05 pF). The cold start with the logic did not lock, so no cold_start_us was printed. The bench then stopped with exit 1 in the noise estimate, because the hold-phase .noise deck (loaded oscillator, Gm on, filter attached) found no operating point: ngspice named the ptat_bias core transistor. No figure was printed, so sign-off would count the fault as a crash rather than a catch.

The model built from the block figures of that run (with Gm from the unpatched tt run, because the patched run printed none) gives a unity-gain frequency of 2.38 MHz and a phase margin of −1.5°, well below the 55° limit. Not fixed yet: the hold-phase deck needs an operating point that does not depend on the filter, for example the same start from a separately solved bias that the dead-zone decks use.

## Fix: the noise estimate is a bench of its own

The model bench no longer runs any .noise deck. The jitter estimate is the `noise` bench, so the fault reruns only the model bench, which measures the blocks and prints bandwidth, margin, stack and cold start. The fault is now named filter_swap in the configuration.

The patch was applied to a copy of the tree at commit ab59cdd and the model bench run there at tt (`signoff sim signoff/sspll.toml model --corner tt --out build/fault_tt`). The AC fit read the exchanged filter (R 6.91 kΩ, C1 0.772 pF, C2 16.05 pF), and the bench printed a phase margin of −3.71° against 55 (bandwidth 2.36 MHz), so phase_margin fails as the fault expects. The cold start did not lock, so no cold_start_us was printed, and handover_exits read 3. The run took 12.3 CPU minutes. Slow and fast were not run with the fault.

With the filter re-centred to R = 10.45 kΩ, the patch was made again against the new deck. Applied to a copy of the tree at commit 2859738, the model bench at tt (`signoff sim signoff/sspll.toml model --corner tt --out build/fault_tt`) read the exchanged filter (R 7.59 kΩ, C1 0.576 pF, C2 16.05 pF) and printed a phase margin of −1.0° against 55, with the bandwidth at 2.39 MHz, so phase_margin fails as the fault expects. The cold start did not lock (no cold_start_us), and handover_exits read 3. The run took 11.6 CPU minutes.

With the bisected dead zones and the shorter tuning grid (failure note "Model and noise benches: CPU time") the patch applies unchanged. Applied to a copy of the tree at commit a82c604, the model bench at tt (`signoff sim signoff/sspll.toml model --corner tt --out build/fault_tt`) read the same exchanged filter (R 7.59 kΩ, C1 0.576 pF, C2 16.05 pF) and printed a phase margin of −1.01° against 55, with the bandwidth at 2.39 MHz, so phase_margin fails as the fault expects. The cold start did not lock and handover_exits read 3, as before. The run simulated 377.7 ns and took 8.6 CPU minutes. Slow and fast were not run with the fault.

## The fault moves to the jitter row

TRIM's replay on the running tank made each run of the model bench about 30 CPU minutes (27.2, 27.3 and 31.8 at tt, slow and fast in the .ci/run of commit e9a032b). Sign-off reruns a fault's bench at every corner after the rows, two runs at a time on eight cores, so the filter-swap fault alone took about an hour of that run, beyond what CI allows. The fault now names the jitter row, which the noise bench computes from the model's closed loop with the same filter fit, in about 6 CPU minutes a corner. Applied to a copy of the tree at commit b1df8fc, the noise bench at tt (`signoff sim signoff/sspll.toml noise --corner tt`, schematic blocks, model loop) read a unity-gain frequency of 2.30 MHz and estimated 1520 fs of jitter against the row's 1500 fs. The same copy gave 1829 fs at slow and 1242 fs at fast, so jitter fails at tt and slow, by 1.3 and 22 %, and holds at fast. The catch is narrow. Why the estimate stays this low for a loop with almost no margin was not examined, and a wider catch stays open in `signoff/pending` (fault_filter_swap_margin). phase_margin still judges the filter on the model bench in every run without the fault.
