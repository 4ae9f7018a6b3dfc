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

Every row of the specification is listed below with the project's own rows from the design review after it. A figure is the worst of its corner's runs, and "not yet" means its bench is not built, with the reason in the status column and in `signoff/pending`. Every figure so far comes from schematics with estimated wire loads: no block is drawn and the phase-domain model does not exist. The table is written by `tools/results_table.py` from the `spec/values.csv` of the run it names.

The table of figures is filled from the sign-off run named below it.

The loop bench's CPU time per corner is given in the table (loop_cpu). It is above the 30 minutes at which the specification lets two shorter runs stand in, and that two-run form is not built yet.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs the benches of `signoff/sspll.toml` at the typical, slow and fast corners and holds every figure to the specification's locked limits, which `signoff/sspll.limits.toml` copies unchanged. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the project's list of unmet rows and unbuilt parts, each with its reason.

## The loop bench

The closed loop runs on transistors at each corner in one ngspice deck: every analog block of `spice/`, the coil, the converter load, kit tie cells for every code and control, and kit cells as the logic's input loads. `bench/loop.py` first finds the band nearest 8 GHz and trims the tail as the tuning bench does, settles the slicer's duty loop in a run of its own, and takes the sspd's lock point from the sspd bench at the same corner. It then searches the preset vtune with open-loop runs of the same deck (ss_en and fll_en low, the same options and a fixed 2.5 ps step) to within 0.3 MHz of 8.000 GHz. From the last of those runs it delays the reference so that the first sampling edge comes 10° after the lock point and fdiv lands within half a tank period of the sampling edge, which is what starting the divider in a chosen state would do. The closed loop then runs 40 reference periods with ss_en, fll_en and dz_wide high. The last 20 periods give the cycle count, the phase wander at the sampling edges, the helper pump's pulses and the power of both rails. `make lock` runs it at typical and plots the tank phase and vtune at every sampling edge.

![Lock transient at typical](doc/plots/lock_tt.png)

## Use

```
make test     # installs the Python packages and runs the tests
make lock     # the closed loop on transistors at typical, and doc/plots/lock_tt.png
make signoff  # the whole sign-off, about an hour on eight cores
make gmid     # gm/ID and fT tables of the kit's devices into doc/gmid
```

CI runs `.ci/run`, which installs what it uses, runs `make test`, then `signoff run signoff/sspll.toml` whole, and prints `signoff/pending`.
