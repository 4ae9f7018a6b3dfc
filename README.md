# loiterless-sspll

loiterless-sspll is an integer-N subsampling PLL on IHP SG13G2. It makes the 8.000 GHz sampling clock of a direct-sampling receiver from a 250 MHz reference (N = 32). In lock the phase detector samples the LC oscillator's tank directly on the reference edge, so no divider sits in the phase path. A frequency-locked helper loop (÷32 divider, dead-zone PFD, charge pump) pulls the oscillator into capture and then falls silent inside its dead zone. Logic, dividers and the detector run from 1.2 V, the oscillator, bias and output buffer from 1.5 V.

```
ref_in ──► ref_slicer ──ref_clk──┬──────────────► sspd ─────────────i_ss──┐
250 MHz sine                     │        (sampler, Gm, pulser)           │
                                 ├──► pfd_dz ──up/dn──► charge_pump ─i_cp─┤
                                 │       ▲                                ▼
                                 │     fdiv                          loop_filter
                                 │       │                                │ vtune
                                 │      div4 ◄─ cml2cmos ◄─ div_cml2 ×3 ◄─┤
                                 │                                        ▼
                                 │             amp_detect ◄─── tank ◄─ vco + coil ──► out_buffer ──► clk_out
                                 └──► logic (later) ◄── fdiv, q, amp_high, up/dn
```

Each block is one hand-written ngspice subcircuit in `spice/`, wired together by `spice/sspll_core.sp`. The coil is a pi model (`spice/coil.sp`) kept outside the drawn blocks, and the converter's clock input is `spice/conv_load.sp`. `doc/datasheet.md` describes the blocks and their figures.

## Results

Every row of the specification is listed below with the project's own rows from the design review after it. A figure is the worst of its corner's runs, "not yet" means its bench is not built and "no value" that the run at that corner did not finish, with the reason in the status column and in `signoff/pending`. Every figure so far comes from schematics with estimated wire loads: no block is drawn and the phase-domain model does not exist. The table is written by `tools/results_table.py` from the `spec/values.csv` of the run it names.

Figures from the clean-clone run of .ci/run on commit 68bf134 (schematic, 8 cores); the loop's cycle counts were recomputed from that run's own waveforms with the corrected count window of the following commit, where the run had printed 641 at tt.

| Row | Figure | Limit | Unit | tt | slow | fast | From | Status |
|---|---|---|---|---|---|---|---|---|
| tank_low_edge | tuning.fmin_ghz | ≤ 7.8 | GHz | 7.272 | 6.963 | 7.622 | schematic | met |
| tank_high_edge | tuning.fmax_ghz | ≥ 8.2 | GHz | 8.743 | 8.376 | 9.165 | schematic | met |
| band_overlap | tuning.overlap_min_pct | ≥ 20 | % | 106.5 | 81.69 | 82.13 | schematic | met |
| lock_typ_count | loop.vco_cycles_last20 | = 640 |  | 640 |  |  | schematic | met |
| lock_typ_phase | loop.phase_wander_deg | ≤ 3 | deg | 8.721 |  |  | schematic | pending |
| lock_count | loop.vco_cycles_last20 | = 640 |  | 640 | 640 | no value | schematic | pending |
| lock_phase | loop.phase_wander_deg | ≤ 3 | deg | 8.721 | 23.92 | no value | schematic | pending |
| helper_quiet | loop.helper_pulses_last20 | ≤ 0 |  | 0 | 0 | no value | schematic | pending |
| power | loop.power_mw | ≤ 36 | mW | 17.15 |  |  | schematic | met |
| step_agreement | loop.step_mismatch_pct | ≤ 20 | % | not yet | not yet | not yet |  | pending |
| bandwidth_min | model.bw_mhz | ≥ 4 | MHz | not yet | not yet | not yet |  | pending |
| bandwidth_max | model.bw_mhz | ≤ 6 | MHz | not yet | not yet | not yet |  | pending |
| phase_margin | model.pm_deg | ≥ 55 | deg | not yet | not yet | not yet |  | pending |
| jitter | model.jitter_fs | ≤ 1500 | fs | not yet | not yet | not yet |  | pending |
| jitter_stretch | model.jitter_fs | ≤ 1100 | fs | not yet | not yet | not yet |  | stretch |
| cold_start | model.cold_start_us | ≤ 20 | us | not yet | not yet | not yet |  | pending |
| no_band | model.noband_flagged | ≥ 1 |  | not yet | not yet | not yet |  | pending |
| ref_spur | spur.ref_spur_dbc | ≤ -42 | dBc | not yet | not yet | not yet |  | pending |
| ref_spur_mismatch | spur.ref_spur_dbc | ≤ -42 | dBc | not yet | not yet | not yet |  | pending |
| logic_bench | logic.failures | ≤ 0 |  | not yet |  |  |  | pending |
| logic_reset | logic.reset_unknown_outputs | ≤ 0 |  | not yet |  |  |  | pending |
| flow_violations | flow.route_violations | ≤ 0 |  | not yet |  |  |  | pending |
| flow_setup | flow.setup_slack_ns | ≥ 0 | ns | not yet |  |  |  | pending |
| flow_hold | flow.hold_slack_ns | ≥ 0 | ns | not yet |  |  |  | pending |
| logic_power | flow.power_mw | ≤ 3 | mW | not yet |  |  |  | pending |
| duty_cycle | buffer.duty_error_pct | ≤ 2 | % | not yet | not yet | not yet |  | stretch |
| dz_narrow_min | pfd.dz_narrow_ps | ≥ 100 | ps | 168.8 | 236.2 | 116.2 | schematic | met |
| dz_narrow_max | pfd.dz_narrow_ps | ≤ 250 | ps | 168.8 | 236.2 | 116.2 | schematic | met |
| dz_gap | pfd.dz_gap_ps | ≥ 250 | ps | 333.8 | 406.9 | 275.6 | schematic | met |
| dz_silent_at_zero | pfd.zero_error_pulses | ≤ 0 |  | 0 | 0 | 0 | schematic | met |
| gm_window_min | sspd.d_ratio | ≥ 0.4656 |  | 0.4837 | 0.4756 | 0.4867 | schematic | met |
| gm_window_max | sspd.d_ratio | ≤ 0.4944 |  | 0.4837 | 0.4756 | 0.4867 | schematic | met |
| slicer_duty_min | slicer.duty_pct | ≥ 49 | % | 50.1 | 50.12 | 50.26 | schematic | met |
| slicer_duty_max | slicer.duty_pct | ≤ 51 | % | 50.1 | 50.12 | 50.26 | schematic | met |
| band_reach | tuning.reach_margin_mhz | ≥ 10 | MHz | 9.383 | 6.785 | 4.112 | schematic | pending |
| loop_start_error | loop.start_error_mhz | ≤ 0.3 | MHz | 0.2831 | 0.08095 | no value | schematic | pending |
| loop_cpu | loop.cpu_min | ≤ 30 | min | 42.69 | 45.26 | no value | schematic | pending |

The loop bench's CPU time per corner was 42.7 minutes at tt and 45.3 at slow in that run, and at fast the closed-loop deck found no operating point by Newton's method, so ngspice fell back to its slow transient operating point and the run did not finish within the bench's time limit. Every corner is above the 30 minutes at which the specification lets two shorter runs stand in, and that two-run form is not built yet, so `loop_cpu` stands in `signoff/pending`. A whole sign-off run takes about 80 minutes on eight cores, most of it the fast loop run reaching the bench's 75-minute limit, against the 30 minutes the project aims at.

The closed loop does not meet the lock rows yet. It counts 640 cycles in the last 20 periods with the helper pump silent, but its phase is still settling when the run ends (8.7° peak-to-peak at tt against 3°). The open-loop preset leaves C1 several millivolts short of what the closed loop needs, because vtune is kicked at the start and the sspd's offset current flows through R, and the slow tail set by R·C1 outlasts 40 periods. `signoff/pending` carries these rows with their figures.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs the benches of `signoff/sspll.toml` at the typical, slow and fast corners and holds every figure to the specification's locked limits, which `signoff/sspll.limits.toml` copies unchanged. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the project's list of unmet rows and unbuilt parts, each with its reason.

## The loop bench

The closed loop runs on transistors at each corner in one ngspice deck: every analog block of `spice/`, the coil, the converter load, kit tie cells for every code and control, and kit cells as the logic's input loads. `bench/loop.py` first finds the band nearest 8 GHz and trims the tail as the tuning bench does, settles the slicer's duty loop in a run of its own, and takes the sspd's lock point from the sspd bench at the same corner. It then searches the preset vtune with open-loop runs of the same deck (ss_en and fll_en low, the same options and a fixed 2.5 ps step) to within 0.3 MHz of 8.000 GHz. From the last of those runs it delays the reference so that the first sampling edge comes 10° after the lock point and fdiv lands within half a tank period of the sampling edge, which is what starting the divider in a chosen state would do. The closed loop then runs 40 reference periods with ss_en, fll_en and dz_wide high. The last 20 periods give the cycle count, the phase wander at the sampling edges, the helper pump's pulses and the power of both rails. `make lock` runs it at typical and plots the tank phase and vtune at every sampling edge.

![Lock transient at typical](doc/plots/lock_tt.png)

## Use

```
make test     # installs the Python packages and runs the tests
make lock     # the closed loop on transistors at typical, and doc/plots/lock_tt.png
make signoff  # the whole sign-off, about 80 minutes on eight cores
make gmid     # gm/ID and fT tables of the kit's devices into doc/gmid
```

CI runs `.ci/run`, which installs what it uses, runs `make test`, then `signoff run signoff/sspll.toml` whole, and prints `signoff/pending`.
