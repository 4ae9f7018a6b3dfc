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
                                 └──► sspll_ctrl ◄── fdiv, q, amp_high, up/dn   (rtl/)
```

Each block is one hand-written ngspice subcircuit in `spice/`, wired together by `spice/sspll_core.sp`. The coil is a pi model (`spice/coil.sp`) kept outside the drawn blocks, and the converter's clock input is `spice/conv_load.sp`. The control logic sspll_ctrl is SystemVerilog in `rtl/`, and the phase-domain model of the loop is Python in `model/`. `doc/datasheet.md` describes the blocks and their figures, `doc/design_review.rst` lists the design review's findings with what covers each, and `doc/failures/` keeps a short note for every design failure.

## Results

The table below is written by `tools/results_table.py` from signoff's own tables of one run: `.ci/run` in a clean clone of commit d2e2452, with ../shared beside it and an empty HOME, on eight cores. Sign-off took 38.8 minutes for the rows and 10.4 for the planted faults, and the whole run 50 minutes. It ended in SIGNOFF OPEN for the sspll configuration and SIGNOFF OPEN for sspd. Every figure comes from schematics with estimated wire loads, or from the model with parameters measured on those schematics in the same run, as the From column says. No block is drawn yet. The datasheet's loop-dynamics tables come from this run and from the model bench's runs on commit 233937a, whose figures this run repeats, and its other tables from the run of commit e9a032b on the same circuits, before the oscillator decks held vtune with the loop filter.

Figures from the sign-off run sspll of commit d2e2452, run on 8 cores. Its verdict was SIGNOFF OPEN.

| Row | Figure | Limit | Unit | tt | slow | fast | tt temp=-40 | tt temp=27 | tt temp=125 | slow temp=-40 | slow temp=27 | slow temp=125 | fast temp=-40 | fast temp=27 | fast temp=125 | tt, sigma of 20 samples | From | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tank_low_edge | tuning.fmin_ghz | at most 7.8 | GHz | 7.17964 | 6.82489 | 7.58337 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| tank_high_edge | tuning.fmax_ghz | at least 8.2 | GHz | 8.67893 | 8.28274 | 9.1151 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| band_overlap | tuning.overlap_min_pct | at least 20 | % | 60.9346 | 42.6017 | 79.3605 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| lock_typ_count | loop.vco_cycles_last20 | at least 640, at most 640 |  | 640.0 |  |  |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| lock_typ_phase | loop.phase_wander_deg | at most 3 | deg | 0.309607 |  |  |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| lock_count | loop.vco_cycles_last20 | at least 640, at most 640 |  | 640.0 | 640.0 | 640.0 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| lock_phase | loop.phase_wander_deg | at most 3 | deg | 0.309607 | 1.15416 | 0.639456 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| helper_quiet | loop.helper_pulses_last20 | at most 0 |  | 0.0 | 0.0 | 0.0 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| power | loop.power_mw | at most 36 | mW | 19.3516 |  |  |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| step_agreement | loop.step_mismatch_pct | at most 20 | % | 8.55782 | 6.9278 | 10.3563 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| bandwidth_min | model.bw_mhz | at least 4 | MHz | 4.92815 | 2.47537 | 4.29894 |  |  |  |  |  |  |  |  |  |  | model, schematic blocks | missed on the schematic |
| bandwidth_max | model.bw_mhz | at most 6 | MHz | 4.92815 | 2.47537 | 4.29894 |  |  |  |  |  |  |  |  |  |  | model, schematic blocks | met on the schematic |
| phase_margin | model.pm_deg | at least 55 | deg | 67.5071 | 65.264 | 65.8769 |  |  |  |  |  |  |  |  |  |  | model, schematic blocks | met on the schematic |
| jitter | noise.jitter_fs | at most 1500 | fs | 199.448 | 230.172 | 293.053 |  |  |  |  |  |  |  |  |  |  | model, schematic blocks | met on the schematic |
| jitter_stretch | noise.jitter_fs | at most 1100 | fs | 199.448 | 230.172 | 293.053 |  |  |  |  |  |  |  |  |  |  | model, schematic blocks | met on the schematic (stretch) |
| cold_start | model.cold_start_us | at most 20 | us | 11.298 | 10.868 | 12.778 |  |  |  |  |  |  |  |  |  |  | model, schematic blocks | met on the schematic |
| no_band | model.noband_flagged | at least 1 |  | 1.0 | 1.0 | 1.0 |  |  |  |  |  |  |  |  |  |  | model, schematic blocks | met on the schematic |
| ref_spur | spur.ref_spur_dbc | at most -42 | dBc |  |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |
| ref_spur_mismatch | spur.ref_spur_dbc | at most -42 | dBc |  |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |
| logic_bench | logic.failures | at most 0 |  | 0.0 |  |  |  |  |  |  |  |  |  |  |  |  | configured | met |
| logic_reset | logic.reset_unknown_outputs | at most 0 |  | 0.0 |  |  |  |  |  |  |  |  |  |  |  |  | configured | met |
| flow_violations | flow.route_violations | at most 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |
| flow_setup | flow.setup_slack_ns | at least 0 | ns |  |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |
| flow_hold | flow.hold_slack_ns | at least 0 | ns |  |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |
| logic_power | flow.power_mw | at most 3 | mW |  |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |
| duty_cycle | buffer.duty_error_pct | at most 2 | % |  |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured (stretch) |
| loop_start_error | loop.start_error_mhz | at most 0.3 | MHz | 0.0960102 | 0.27475 | 0.0312065 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| loop_settle_spread | loop.settle_spread_deg | at most 2 | deg | 0.319637 | 1.9337 | 0.624785 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| loop_transistor_ns | loop.transistor_ns | at most 220 | ns | 211.746 | 211.912 | 211.693 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| loop_start_phase_min | loop.start_phase_deg | at least 7 | deg | 9.00003 | 7.47001 | 8.84617 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| loop_start_phase_max | loop.start_phase_deg | at most 13 | deg | 9.00003 | 7.47001 | 8.84617 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| loop_gain_ratio_min | loop.gain_ratio | at least 0.8 |  | 0.990891 | 1.0169 | 0.923228 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| loop_gain_ratio_max | loop.gain_ratio | at most 1.2 |  | 0.990891 | 1.0169 | 0.923228 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| loop_ref_drift | loop.ref_drift_ps | at most 1 | ps | 0.0732105 | 0.295396 | 0.0118554 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| bandwidth_window_min | model.bw_window_min_mhz | at least 4 | MHz | 3.38493 | 1.88985 | 4.18605 |  |  |  |  |  |  |  |  |  |  | model, schematic blocks | missed on the schematic |
| bandwidth_window_max | model.bw_window_max_mhz | at most 6 | MHz | 5.14809 | 3.53991 | 5.93148 |  |  |  |  |  |  |  |  |  |  | model, schematic blocks | met on the schematic |
| phase_margin_window | model.pm_window_min_deg | at least 55 | deg | 66.0423 | 61.748 | 65.6878 |  |  |  |  |  |  |  |  |  |  | model, schematic blocks | met on the schematic |
| bandwidth_stack_min | model.bw_stack_min_mhz | at least 4 | MHz | 3.16022 | 1.78111 | 3.8877 |  |  |  |  |  |  |  |  |  |  | model, schematic blocks | missed on the schematic |
| bandwidth_stack_max | model.bw_stack_max_mhz | at most 6 | MHz | 5.58799 | 3.76685 | 6.4487 |  |  |  |  |  |  |  |  |  |  | model, schematic blocks | missed on the schematic |
| handover_exits | model.handover_exits | at most 0 |  | 0.0 | 0.0 | 0.0 |  |  |  |  |  |  |  |  |  |  | model, schematic blocks | met on the schematic |
| trim_amp_fail | model.trim_amp_fail | at most 0 |  | 0.0 | 0.0 | 0.0 |  |  |  |  |  |  |  |  |  |  | model, schematic blocks | met on the schematic |
| trim_swing_min | model.trim_swing_error_pct | at least -3 | % | 1.95706 | 0.556662 | 3.68528 |  |  |  |  |  |  |  |  |  |  | model, schematic blocks | met on the schematic |
| trim_swing_max | model.trim_below_error_pct | at most 3 | % | -1.31611 | -2.19738 | 0.245692 |  |  |  |  |  |  |  |  |  |  | model, schematic blocks | met on the schematic |
| trim_headroom | model.trim_headroom_pct | at least 7.5 | % | 20.589 | 8.27777 | 36.5993 |  |  |  |  |  |  |  |  |  |  | model, schematic blocks | met on the schematic |
| band_reach | tuning.reach_margin_mhz | at least 10 | MHz | -4.05695 | -7.67714 | 1.92784 |  |  |  |  |  |  |  |  |  |  | schematic | missed on the schematic |
| vce_max | tuning.vce_max_v | at most 1.6 | V | 1.41483 | 1.41943 | 1.53471 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| pulling_slope | pulling.pulling_mhz_per_rad | at most 0.5 | MHz/rad | 0.0358809 | 0.0567378 | 0.00308865 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| bank_steps | bank.step_error_max | at most 0.25 |  | 0.0672214 | 0.0788357 | 0.0627712 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| div_divides | divider.divides_ok | at least 1 |  | 1.0 | 1.0 | 1.0 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| trimmed_swing_min | amp.trimmed_swing_error_pct | at least -3 | % |  |  |  | -0.322194 | -0.0102147 | -0.322171 | 0.288706 | 0.288656 | -0.647225 | -0.311218 | 0.312851 | -0.623102 |  | schematic | met on the schematic |
| trimmed_swing_max | amp.trimmed_swing_error_pct | at most 3 | % |  |  |  | -0.322194 | -0.0102147 | -0.322171 | 0.288706 | 0.288656 | -0.647225 | -0.311218 | 0.312851 | -0.623102 |  | schematic | met on the schematic |
| amp_mismatch | amp.trimmed_swing_error_pct | at most 2.5 | % |  |  |  |  |  |  |  |  |  |  |  |  | 3.2674159589910303 | schematic | missed on the schematic |
| gm_window_min | sspd.d_ratio | at least 0.4656 |  | 0.486936 | 0.430495 | 0.506277 |  |  |  |  |  |  |  |  |  |  | schematic | missed on the schematic |
| gm_window_max | sspd.d_ratio | at most 0.4944 |  | 0.486936 | 0.430495 | 0.506277 |  |  |  |  |  |  |  |  |  |  | schematic | missed on the schematic |
| kpd_low_min | sspd.kpd_ratio_low | at least 0.9 |  | 0.897244 | 0.710951 | 0.937613 |  |  |  |  |  |  |  |  |  |  | schematic | missed on the schematic |
| kpd_low_max | sspd.kpd_ratio_low | at most 1.1 |  | 0.897244 | 0.710951 | 0.937613 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| kpd_high_min | sspd.kpd_ratio_high | at least 0.9 |  | 1.02646 | 1.04655 | 1.04056 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| kpd_high_max | sspd.kpd_ratio_high | at most 1.1 |  | 1.02646 | 1.04655 | 1.04056 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| lock_shift | sspd.lock_shift_deg | at most 10 | deg | 9.69723 | 23.1845 | 6.82171 |  |  |  |  |  |  |  |  |  |  | schematic | missed on the schematic |
| first_period_share | sspd.first_period_share | at least 0.9 |  | 1.00239 | 1.00251 | 0.99715 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| cm_gain_ratio | sspd.cm_gain_ratio | at most 0.33 |  | 0.085778 | 0.2232 | 0.060609 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| dz_narrow_min | pfd.dz_narrow_ps | at least 100 | ps | 168.75 | 236.25 | 116.25 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| dz_narrow_max | pfd.dz_narrow_ps | at most 250 | ps | 168.75 | 236.25 | 116.25 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| dz_gap | pfd.dz_gap_ps | at least 250 | ps | 333.75 | 406.875 | 275.625 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| dz_silent_at_zero | pfd.zero_error_pulses | at most 0 |  | 0.0 | 0.0 | 0.0 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| pump_mismatch | pfd.pump_mismatch_pct | at most 10 | % | 17.0225 | 27.3081 | 21.5222 |  |  |  |  |  |  |  |  |  |  | schematic | missed on the schematic |
| slicer_duty_min | slicer.duty_pct | at least 49 | % | 50.0744 | 50.1274 | 50.2372 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| slicer_duty_max | slicer.duty_pct | at most 51 | % | 50.0744 | 50.1274 | 50.2372 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| vamp_at_trim | bias.vamp_error_pct | at most 1 | % | 3.27082e-06 | 1.183e-05 | 3.55885e-06 |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| catcher_missed | catcher.intervals_missed | at most 0 |  | 12.0 | 15.0 | 7.0 |  |  |  |  |  |  |  |  |  |  | configured | missed |

Written by tools/results_table.py from that run's spec/table.md, spec/values.csv and report.json.

amp_detect now holds its peak on a common-mode tap, so it reads the differential swing of the running tank, whose common mode dips near each crest. The model bench replays the sequencer's TRIM on the running, loaded tank, and TRIM picks codes 19, 23 and 16 at tt, slow and fast with settled swings of 0.918, 0.905 and 0.933 V, where the run of commit 77deac9 ended in AMP_FAIL at slow. The cold start with TRIM's decisions locks in 11.3, 10.9 and 12.8 µs (model). The trimmed_swing rows are amp_detect's trip on a clean differential sine, within 0.65% of 0.9 V at every corner and temperature; on the tank the trip lies between the swings of the picked code and the code below it. Over 20 fixed seeds the clean-sine trip spreads by 3.27% sigma, and amp_mismatch misses its 2.5%. The model bench takes the circuit's frequencies. It corrects every tank frequency for the trapezoidal rule's error at its 2.5 ps step, checks the correction against one point at 1.25 ps, and takes the lock vtune and Kvco with the sspd sampling and with vtune held by the loop filter, as sspll_core holds it. On vtune through 1 kΩ alone the varactors' current rippled vtune far more, and the bench read Kvco as 200, 176 and 188 MHz/V (model bench runs of commit 1bd89e5, failure note "Oscillator decks: vtune on a bare 1 kΩ"). In this run the lock falls at 0.662, 0.543 and 0.514 V at tt, slow and fast with Kvco 193, 131 and 152 MHz/V, and the bandwidth is 4.93, 2.48 and 4.30 MHz with 65 to 68° of margin (model), so bandwidth_min misses at slow. Over the lock vtunes that band search can leave it spans 1.89 to 5.93 MHz. The varactor's slope peaks near 0.75 V, so slow's lock sits low on its curve, and slow's Kpd is 0.53 of fast's. A lower varactor bias and bootstrapped samplers brought the nominal bandwidth inside 4 to 6 MHz on scratch copies, but the transistor loop then settled faster than the model, so neither was taken (failure note "Loop bandwidth over the corners: varactor centre and detector gain"). With the loop filter on vtune in the model's Kvco as well, the transistor loop's gain is 0.99, 1.02 and 0.92 of the model's, and the loop rows at slow now hold. On transistors the loop counts 640 cycles in the last 20 periods with the helper silent at every corner. The jitter estimate is 199, 230 and 293 fs (an estimate from simulated sensitivities and device noise, model), and at fast two thirds of it comes from ptat_bias by a path not yet traced (`signoff/pending`, noise_fast_ptat_bias). The filter-swap fault now reruns the noise bench, because sign-off's rerun of the model bench for it ran past its 60 minutes in the run of commit e9a032b. On a patched copy of commit b1df8fc the noise bench estimated 1520 and 1829 fs of jitter at tt and slow against 1500, and 1242 fs at fast, a narrow catch that stands in `signoff/pending` (fault_filter_swap_margin). `signoff/pending` lists every open row with its figure and reason, and the failure notes in `doc/failures/` hold the attempts behind them.

### CI time

CPU minutes of the same run by bench and corner, from the "s of CPU" line that every ngspice run of a bench logs, with the planted faults' reruns at the end. The logic bench runs Icarus and no ngspice, so it is not counted.

| Bench | tt | slow | fast | all corners |
|---|---|---|---|---|
| amp | 33.2 | 2.8 | 2.6 | 38.5 |
| bank | 0.6 | 1.8 | 0.9 | 3.4 |
| bias | 0.3 | 0.3 | 0.3 | 0.8 |
| catcher | 0.6 | 0.7 | 0.6 | 1.9 |
| divider | 2.8 | 2.8 | 2.5 | 8.0 |
| logic | not counted |  |  | not counted |
| loop | 20.7 | 22.0 | 26.0 | 68.7 |
| model | 28.4 | 28.5 | 34.6 | 91.5 |
| noise | 5.2 | 6.8 | 5.8 | 17.8 |
| pfd | 1.2 | 1.3 | 1.3 | 3.8 |
| pulling | 7.3 | 9.1 | 10.5 | 26.9 |
| slicer | 0.7 | 0.5 | 0.9 | 2.1 |
| sspd | 3.6 | 4.4 | 3.0 | 11.0 |
| tuning | 4.0 | 7.8 | 4.7 | 16.5 |
| bank, fault band_bit | 0.6 | 1.3 | 0.7 | 2.6 |
| logic, fault band_search | not counted |  |  | not counted |
| noise, fault filter_swap | 4.9 | 6.3 | 5.3 | 16.5 |
| all benches |  |  |  | 310.1 |

Written by tools/cpu_table.py from that run's command logs.

The run took 310.1 CPU minutes by the benches' counts against the plan's 168, and the shortfall stands in `signoff/pending` (ci_time). The model bench takes 91.5 of them, most of it TRIM's replay on the running tank (512.5 simulated ns at every corner), the loop bench 68.7 and the amp bench 38.5, most of it the 20 mismatch samples.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs the benches of `signoff/sspll.toml` at the typical, slow and fast corners and holds every figure to the specification's locked limits, which `signoff/sspll.limits.toml` copies unchanged. `signoff/sspd.toml` holds the sspd cell to its own locked row, the reference spur of the drawn and extracted cell, which waits for the layout. The last line of a run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the project's list of unmet rows and unbuilt parts, each with its reason.

Every figure is printed by `python3 -m bench.run MODE`, one command bench per mode, which signoff starts with the corner's netlist and settings. One bench at one corner runs as

```
signoff sim signoff/sspll.toml sspd --corner tt
```

and leaves its decks, logs and figures under `build/signoff/sspll.sim.sspd/`. The modes share their deck pieces and measurements (`bench/deck.py`, `bench/oscillator.py`, `bench/lock.py`, `bench/measure.py`, `bench/blocks.py`, `bench/noise.py`) and never call each other's run.

| Mode | What it measures |
|---|---|
| tuning | both ends of the tune window (0.3 and 0.9 V) on every band with every tank load, 0.6 V on the bands that band search may accept, the largest V_CE at the highest tail code that the RTL allows |
| bank | the tank at 0.6 V on the bank's least significant bit and every carry, each step against the mean code step |
| loop | the closed loop on transistors, below |
| model | TRIM replayed on the running, loaded tank with amp_detect deciding, then the block figures of the model at that corner with TRIM's code, with A, Gm, D and the response per period from the detector's step about the lock point and Kvco with the sspd sampling, then the model: bandwidth, margin, stacked bandwidth, handover, cold start with the logic and TRIM's decisions |
| noise | the jitter estimate: the tank's impulse sensitivity from charge kicks and .noise of every block at its bias points, with the loop gain of the model bench's blocks |
| sspd | Gm, window share D, Kpd and lock point at vtune 0.3, 0.6 and 0.9 V, the share of a phase step that reaches the first period, the common-mode to differential transconductance |
| pulling | the tank's frequency against the sampling phase at the lock point, with ref_clk from ref_slicer |
| pfd | the two dead zones, pulses at zero error, pump mismatch over the tune window |
| slicer | duty, settling, delay and fall time of ref_clk |
| divider | the ÷32 chain at 7.25, 8.0 and 8.75 GHz |
| bias | v_amp at the TRIM time after the preset switch closes |
| amp | amp_detect's trip on a clean differential sine at −40, 27 and 125 °C, and its spread over 20 fixed mismatch seeds at tt |
| catcher | the pump-pulse latch of sspll_ctrl, mapped onto kit cells by Yosys, on transistors with pulses of 20 to 300 ps |
| logic | the logic's reset test and its self-checking cocotb bench around the plant model |

## The loop bench

The closed loop runs on transistors at each corner in one ngspice deck: every analog block of `spice/`, the coil, the converter load, one pair of kit tie cells for every code and control, and kit cells as the logic's input loads. The bench finds the band and trims the tail as the tuning bench does, and settles the slicer's duty loop in a run of its own. A 5.2 ns open-loop run with the sspd enabled and the helper pump off gives a first frequency and fdiv's first edge, because the sspd pulls the tank by several megahertz once it samples (9.5 MHz at slow). The preset vtune is corrected from it on the chord of the oscillator deck's tuning curve. The blocks are then measured at the preset as the model bench measures them, and the first closed leg places its first sampling edge on the detector deck's zero. That leg runs 7 reference periods with the sspd and pump started from an operating point of the two with ss_en and fll_en high, and with the converter's coupling capacitors charged to the offset that they hold in the open-loop run's last divider period. From the divider's typical start state the converter dropped a clock at slow_cold. The vtune that gives 8.000 GHz is fitted from its later periods against the varactor gates' mean, and the lock point is estimated from the detector's current in each later period, with the charge that C2 takes.

The run then restarts from a snapshot of every named node, taken in the samplers' tracking half, so that every node of the sspd keeps its state. vtune and both filter capacitors restart at the fitted vtune, the varactors' bias string at its operating point with the gates' means on v_varbias, the slicer's nodes at the snapshot moment plus the reference's shift, and the first sampling edge on the lock point. It settles for 4 periods with no step. Their lock-point estimates give the lock point and its spread (loop.settle_spread_deg), and their residual frequency gives loop.start_error_mhz. The reference's edges then move by 10° of tank phase (3.47 ps) inside the same run, and the run goes on for 40 reference periods. The last 20 give the cycle count, the phase wander, the helper pump's pulses, the power of both rails and the drift of the reference-to-ref_clk delay. The model starts from the transistors' phase at the first edge after the step, with vtune and C1 averaged over the tank period centred on that edge, because vtune carries 12 to 13 mV of tank ripple. Its blocks are measured in the same run by the model bench's own code: A, Gm, the window share and the response per period from the detector's step about the lock point, and Kvco with the sspd enabled and sampling. Where that step shows the detector keeping more than 1 % of a step past its first period, both detector decks run again with two periods a phase, as in the model bench. step_mismatch_pct is the largest difference between the two trajectories against the settling periods' lock point, as a share of the step. Beside it the bench prints loop.gain_ratio, the loop gain fitted to the transistors' trajectory over the model's, the Kpd and Kvco that the transistors' own periods after the step imply (step_loop_kpd_ua_per_rad, step_loop_kvco_mhz_per_v), and loop.lock_point_difference_deg, the settled phase less the lock point.

The loop deck runs at a 3 ps step against 2.5 ps in the block decks. Every frequency the bench uses comes from the loop deck itself, so the loop and its model see the same tank. The trapezoidal rule runs that tank several megahertz slow, though, and the real tank reaches 8 GHz lower on the band's curve, where Kvco is smaller. The loop bench's lock vtune and Kvco are therefore those of the simulated tank, not the chip's. The bench's cost is judged by loop.transistor_ns, the simulated nanoseconds of the whole-loop deck (operating point, open loop, first leg, probe and restarted leg), and its CPU minutes are printed beside it. ngspice's transient operating point is switched off in every loop run, so a point that fails ends the run at once. `make lock` runs the bench at typical and plots the tank phase at every sampling edge against the measured lock point, with the reference step marked.

![Lock transient at typical](doc/plots/lock_tt.png)

The lock plot is `tools/plot_lock.py` on the lock trace of the loop bench at tt in the .ci/run named above (schematic). At the settling edges the tank phase lies within 0.35° of the lock point that the detector's current gives, and in the judged periods after the 10° step it settles 0.4 to 0.6° below it. The phase-noise estimate by source is `tools/plot_phase_noise.py` on the noise bench's output at tt in the same run. It is an estimate from simulated sensitivities and device noise (model).

![Phase noise by source at typical](doc/plots/phase_noise_tt.png)

## Use

The tools are those of this machine: ngspice 45, Icarus Verilog 13.0, cocotb 2.1.0 (from PyPI, with numpy, scipy, control and matplotlib), Yosys 0.69, Python 3.11, signoff 1.6c, and the IHP SG13G2 open PDK under `$PDK_ROOT` (its versions.txt names ngspice 43 as the kit's tested simulator). The kit is named through `$PDK_ROOT`, and every deck sets PDK=ihp-sg13g2.

```
make test       # installs the Python packages and runs the tests
make lock       # the closed loop on transistors at typical, and doc/plots/lock_tt.png
make plots      # the phase-noise estimate by source from a noise bench run at typical
make signoff    # every configuration of signoff/, as CI runs them
make crossings  # the block benches at the four crossings of crossings/crossings.toml (outside CI)
make decks      # the design decks of benches/ at typical
make gmid       # gm/ID and fT tables of the kit's devices into doc/gmid
```

The planted RTL bugs of the logic bench's cases run outside CI with `python3 tests/logic/planted.py`. `python3 tools/results_table.py build/signoff/sspll --commit C --machine M` and `python3 tools/cpu_table.py --faults build/signoff/sspll` write the README's two tables from a sign-off run.

CI runs `.ci/run`, which installs what it uses (make, rsync, Icarus and Yosys from Debian where they are missing, the Python packages of requirements.txt), runs `make test`, rebuilds the gm/ID tables, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. It needs ngspice, `signoff` and the IHP kit under `$PDK_ROOT`.
