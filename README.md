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

The table below is written by `tools/results_table.py` from signoff's own tables of one run: `signoff run` on both configurations in a clean clone of commit ec22a4c, with ../shared beside it, on eight cores, which took 58 minutes (32 for the rows, 26 for the planted faults) while one more loop run shared the machine. Every figure comes from schematics with estimated wire loads, or from the model with parameters measured on those schematics in the same run. No block is drawn yet.

That run ended in SIGNOFF FAIL for the models configuration, because its `signoff/pending` still held the list of an earlier run: it had rows under which nothing failed any more (loop_start_error, loop_start_phase_max, loop_ref_drift) and lacked rows for what now failed (lock_typ_phase, kpd_high_max, the model rows at tt and the planted filter swap, which cannot fail phase_margin while the row has no figure at tt). The pending list was then rewritten from that run's report, item by item, with no change to any circuit, bench or model. The sspd configuration ended in SIGNOFF OPEN.

Figures from the sign-off run sspll of commit ec22a4c, run on 8 cores. Its verdict was SIGNOFF FAIL.

| Row | Figure | Limit | Unit | tt | slow | fast | tt temp=-40 | tt temp=27 | tt temp=125 | slow temp=-40 | slow temp=27 | slow temp=125 | fast temp=-40 | fast temp=27 | fast temp=125 | From | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tank_low_edge | tuning.fmin_ghz | at most 7.8 | GHz | 7.21427 | 6.86618 | 7.61064 |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| tank_high_edge | tuning.fmax_ghz | at least 8.2 | GHz | 8.72873 | 8.35124 | 9.15803 |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| band_overlap | tuning.overlap_min_pct | at least 20 | % | 108.175 | 81.0769 | 140.7 |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| lock_typ_count | loop.vco_cycles_last20 | at least 640, at most 640 |  | 640.0 |  |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| lock_typ_phase | loop.phase_wander_deg | at most 3 | deg | 6.97466 |  |  |  |  |  |  |  |  |  |  |  | schematic | missed on the schematic |
| lock_count | loop.vco_cycles_last20 | at least 640, at most 640 |  | 640.0 | 640.0 | 640.0 |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| lock_phase | loop.phase_wander_deg | at most 3 | deg | 6.97466 | 5.80549 | 1.69746 |  |  |  |  |  |  |  |  |  | schematic | missed on the schematic |
| helper_quiet | loop.helper_pulses_last20 | at most 0 |  | 0.0 | 0.0 | 0.0 |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| power | loop.power_mw | at most 36 | mW | 17.6085 |  |  |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| step_agreement | loop.step_mismatch_pct | at most 20 | % | 139.544 | 107.697 | 172.101 |  |  |  |  |  |  |  |  |  | schematic | missed on the schematic |
| bandwidth_min | model.bw_mhz | at least 4 | MHz |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |
| bandwidth_max | model.bw_mhz | at most 6 | MHz |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |
| phase_margin | model.pm_deg | at least 55 | deg |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |
| jitter | model.jitter_fs | at most 1500 | fs |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |
| jitter_stretch | model.jitter_fs | at most 1100 | fs |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured (stretch) |
| cold_start | model.cold_start_us | at most 20 | us |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |
| no_band | model.noband_flagged | at least 1 |  |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |
| ref_spur | spur.ref_spur_dbc | at most -42 | dBc |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |
| ref_spur_mismatch | spur.ref_spur_dbc | at most -42 | dBc |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |
| logic_bench | logic.failures | at most 0 |  | 0.0 |  |  |  |  |  |  |  |  |  |  |  | configured | met |
| logic_reset | logic.reset_unknown_outputs | at most 0 |  | 0.0 |  |  |  |  |  |  |  |  |  |  |  | configured | met |
| flow_violations | flow.route_violations | at most 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |
| flow_setup | flow.setup_slack_ns | at least 0 | ns |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |
| flow_hold | flow.hold_slack_ns | at least 0 | ns |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |
| logic_power | flow.power_mw | at most 3 | mW |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |
| duty_cycle | buffer.duty_error_pct | at most 2 | % |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured (stretch) |
| loop_start_error | loop.start_error_mhz | at most 0.3 | MHz | 0.0337175 | 0.0568267 | 0.0976305 |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| loop_cpu | loop.cpu_min | at most 30 | min | 22.079 | 24.0328 | 26.1443 |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| loop_start_phase_min | loop.start_phase_deg | at least 7 | deg | 5.93874 | 9.74325 | 4.61274 |  |  |  |  |  |  |  |  |  | schematic | missed on the schematic |
| loop_start_phase_max | loop.start_phase_deg | at most 13 | deg | 5.93874 | 9.74325 | 4.61274 |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| loop_ref_drift | loop.ref_drift_ps | at most 1 | ps | 0.190744 | 0.573666 | 0.024683 |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| bandwidth_stack_min | model.bw_stack_min_mhz | at least 4 | MHz |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |
| bandwidth_stack_max | model.bw_stack_max_mhz | at most 6 | MHz |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |
| handover_exits | model.handover_exits | at most 0 |  |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |
| band_reach | tuning.reach_margin_mhz | at least 10 | MHz | 11.0545 | 7.90876 | 15.7895 |  |  |  |  |  |  |  |  |  | schematic | missed on the schematic |
| vce_max | tuning.vce_max_v | at most 1.6 | V | 1.42343 | 1.34034 | 1.55193 |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| pulling_slope | pulling.pulling_mhz_per_rad | at most 0.5 | MHz/rad | 0.197839 | 1.11118 | 0.229794 |  |  |  |  |  |  |  |  |  | schematic | missed on the schematic |
| div_divides | divider.divides_ok | at least 1 |  | 1.0 | 1.0 | 1.0 |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| trimmed_swing_min | amp.trimmed_swing_error_pct | at least -3 | % |  |  |  | -0.284231 | 0.0279202 | -0.59615 | -0.598918 | -0.286813 | -1.22302 | 0.341733 | 0.341815 | -0.28221 | schematic | met on the schematic |
| trimmed_swing_max | amp.trimmed_swing_error_pct | at most 3 | % |  |  |  | -0.284231 | 0.0279202 | -0.59615 | -0.598918 | -0.286813 | -1.22302 | 0.341733 | 0.341815 | -0.28221 | schematic | met on the schematic |
| gm_window_min | sspd.d_ratio | at least 0.4656 |  | 0.484891 | 0.466807 | 0.491106 |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| gm_window_max | sspd.d_ratio | at most 0.4944 |  | 0.484891 | 0.466807 | 0.491106 |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| kpd_low_min | sspd.kpd_ratio_low | at least 0.9 |  | 0.882978 | 0.62921 | 0.916911 |  |  |  |  |  |  |  |  |  | schematic | missed on the schematic |
| kpd_low_max | sspd.kpd_ratio_low | at most 1.1 |  | 0.882978 | 0.62921 | 0.916911 |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| kpd_high_min | sspd.kpd_ratio_high | at least 0.9 |  | 1.22589 | 0.0 | 1.02279 |  |  |  |  |  |  |  |  |  | schematic | missed on the schematic |
| kpd_high_max | sspd.kpd_ratio_high | at most 1.1 |  | 1.22589 | 0.0 | 1.02279 |  |  |  |  |  |  |  |  |  | schematic | missed on the schematic |
| lock_shift | sspd.lock_shift_deg | at most 10 | deg | 15.2868 | 180.0 | 12.4469 |  |  |  |  |  |  |  |  |  | schematic | missed on the schematic |
| dz_narrow_min | pfd.dz_narrow_ps | at least 100 | ps | 168.75 | 236.25 | 116.25 |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| dz_narrow_max | pfd.dz_narrow_ps | at most 250 | ps | 168.75 | 236.25 | 116.25 |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| dz_gap | pfd.dz_gap_ps | at least 250 | ps | 333.75 | 406.875 | 275.625 |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| dz_silent_at_zero | pfd.zero_error_pulses | at most 0 |  | 0.0 | 0.0 | 0.0 |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| pump_mismatch | pfd.pump_mismatch_pct | at most 10 | % | 17.0162 | 27.3455 | 21.5414 |  |  |  |  |  |  |  |  |  | schematic | missed on the schematic |
| slicer_duty_min | slicer.duty_pct | at least 49 | % | 50.0855 | 50.119 | 50.2801 |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| slicer_duty_max | slicer.duty_pct | at most 51 | % | 50.0855 | 50.119 | 50.2801 |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |
| vamp_at_trim | bias.vamp_error_pct | at most 1 | % | 2.13504e-06 | 2.20192e-05 | 8.83025e-07 |  |  |  |  |  |  |  |  |  | schematic | met on the schematic |

Written by tools/results_table.py from that run's spec/table.md, spec/values.csv and report.json.

At slow and fast the model bench printed its figures in that run, but signoff's tables hold no value for the model rows because tt gave none. The lines it printed in that run's model folders (model, with parameters measured on the schematic) give bandwidth 4.50 and 5.01 MHz with 61.3 and 60.6° of margin, a jitter estimate of 262 and 263 fs (an estimate from simulated sensitivities and device noise), cold start 12.9 and 12.5 µs, and band search flags NO_BAND with lock low when no band can reach 8 GHz. At tt the model bench stops in its hold-noise deck, which finds no operating point with the resized samplers, so no model row has a figure there. The logic bench passes its 11 cases and its reset test. On transistors the loop counts 640 cycles in the last 20 periods with the helper silent at every corner, takes 17.6 mW at tt, and holds its phase within 1.70° at fast, 5.81° at slow and 6.97° at tt. The resized samplers pull the tank by 0.20 and 0.23 MHz/rad at tt and fast, against 1.11 at slow. The model parts from the transistors' step response by 108 to 172% of the step. `signoff/pending` lists every open row with its figure and reason, and the failure notes in `doc/failures/` the attempts behind them.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs the benches of `signoff/sspll.toml` at the typical, slow and fast corners and holds every figure to the specification's locked limits, which `signoff/sspll.limits.toml` copies unchanged. `signoff/sspd.toml` holds the sspd cell to its own locked row, the reference spur of the drawn and extracted cell, which waits for the layout. The last line of a run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the project's list of unmet rows and unbuilt parts, each with its reason.

Every figure is printed by `python3 -m bench.run MODE`, one command bench per mode. The modes share their deck pieces and measurements (`bench/deck.py`, `bench/oscillator.py`, `bench/lock.py`, `bench/measure.py`, `bench/blocks.py`, `bench/noise.py`) and never call each other's run.

| Mode | What it measures |
|---|---|
| tuning | every band at 0.3, 0.6 and 0.9 V with every tank load, the local Kvco at lock, the largest V_CE at the highest allowed tail code |
| loop | the closed loop on transistors, below |
| model | the block figures of the model at that corner, then the model: bandwidth, margin, stacked bandwidth, handover, jitter estimate, cold start with the logic |
| sspd | Gm, hold share, Kpd and lock point at vtune 0.3, 0.6 and 0.9 V |
| pulling | the tank's frequency against the sampling phase at the lock point |
| pfd | the two dead zones, pulses at zero error, pump mismatch over the tune window |
| slicer | duty, settling, delay and fall time of ref_clk |
| divider | the ÷32 chain at 7.25, 8.0 and 8.75 GHz |
| bias | v_amp at the TRIM time after the preset switch closes |
| amp | the trimmed swing at −40, 27 and 125 °C |
| logic | the logic's reset test and its self-checking cocotb bench around the plant model |

## The loop bench

The closed loop runs on transistors at each corner in one ngspice deck: every analog block of `spice/`, the coil, the converter load, kit tie cells for every code and control, and kit cells as the logic's input loads. The bench finds the band and trims the tail as the tuning bench does, and settles the slicer's duty loop in a run of its own. A 5.2 ns open-loop run gives a first frequency and fdiv's first edge. The first closed leg starts its reference at the phase that puts its first sampling edge on that fdiv edge, and the slicer starts in its state from the open-loop run at that phase.

The first leg runs 7 reference periods with ss_en, fll_en and dz_wide high, with every named node forced from the open deck's operating point so that only device-internal nodes are solved. The sspd's and the pump's nodes come instead from an operating point of those two blocks with ss_en and fll_en high, because switching the sspd's tails on at the start kicked its bias and the samplers' input level for longer than the leg. The slicer's slow nodes are taken at the reference phase at which every run starts, not as their period mean, since the duty loop would otherwise integrate the ripple of its averaging node through both legs. It starts from a preset vtune taken on the chord of the oscillator deck's tuning curve from 0.6 V. The vtune that gives 8.000 GHz comes from its later periods, on the local slope of that deck, because vtune moves by only a few millivolts in them. The blocks are then measured at that vtune as the model bench does (Kvco, the detector at six phases, the helper pump and the loop filter). The lock point is where the detector's current would vanish: in each later period the current through R into C1, plus the current into C2, over Kpd moves the period's mid phase onto the zero, so a leg that is still pulling in still measures it. The run then restarts from a snapshot of every named node taken a quarter period before the last edge, with vtune, C1 and C2 (and the kit capacitors' inner plates) all set to the fitted vtune, since in lock no mean current flows through R, and the tank nodes moved by the coil's own voltage. A 0.2 ns probe measures the tank's step at the restart, and the reference moves so that the first edge comes 10° after the lock point. The restarted leg lasts 32 periods, and the last 20 give the cycle count, the phase wander, the helper pump's pulses, the power of both rails and the drift of the reference-to-ref_clk delay. The model then runs from the restarted leg's start state with the measured blocks, and step_mismatch_pct compares its phase with the transistors' at every sampling edge. The loop deck runs at a 3 ps step against 2.5 ps in the block decks, to stay inside the bench's CPU row; every frequency the bench uses comes from the loop deck itself, so the 5 MHz that the trapezoidal rule moves the tank by does not enter the lock. ngspice's transient operating point is switched off in every loop run, so a point that fails ends the run at once. `make lock` runs the bench at typical and plots the tank phase at every sampling edge against the measured lock point.

![Lock transient at typical](doc/plots/lock_tt.png)

The plot is `tools/plot_lock.py` on the lock trace of the loop bench at tt in the run named above (schematic). The phase-noise estimate by source below is `tools/plot_phase_noise.py` on the model bench's output at tt in the `.ci/run` of commit c42fd6c, before the samplers were resized, because the model bench stops at tt in the run named above. It is an estimate from simulated sensitivities and device noise.

![Phase noise by source at typical](doc/plots/phase_noise_tt.png)

## Use

```
make test       # installs the Python packages and runs the tests
make lock       # the closed loop on transistors at typical, and doc/plots/lock_tt.png
make plots      # the phase-noise estimate by source from a model bench run at typical
make signoff    # every configuration of signoff/, as CI runs them
make crossings  # the block benches at the four crossings of crossings/crossings.toml (outside CI)
make decks      # the design decks of benches/ at typical
make gmid       # gm/ID and fT tables of the kit's devices into doc/gmid
```

CI runs `.ci/run`, which installs what it uses (make, rsync and Icarus from Debian, the Python packages of requirements.txt), runs `make test`, rebuilds the gm/ID tables, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. It needs ngspice, `signoff` and the IHP kit under `$PDK_ROOT`.
