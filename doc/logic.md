# Control logic

sspll_ctrl brings the loop up from reset and then watches it. It runs on clk_logic, the sliced reference divided by 4 (62.5 MHz), and is written as synthesisable SystemVerilog in rtl/, one module a file. The top module holds the clock divider, the sequencer with its frequency counter, a pump-pulse catcher for each of up and dn, and the register block.

## Start-up

After enable is set, the sequencer holds the tail at mid code for 64 cycles while bias and oscillator start (BIAS). BAND then presets vtune to 0.6 V and searches the band code from the top bit down on 0.5 us counts of fdiv. A bit is kept while the oscillator is at or above 8 GHz (a count of 128 or more), because a higher code adds capacitance. TRIM searches the tail code the same way for the smallest code at which amp_high asserts, and checks that code once more.

The 0.5 us count resolves 62.5 MHz against bands about 48 MHz apart, so the search can end a band away from the best one. FINE therefore counts again for 1 us with div4's Gray state at both window edges, which gives 7.8 MHz a count, at the trimmed tail. It steps from the found band towards 8 GHz until the error changes sign and keeps the nearer of the last two bands. The band is accepted within FINE_TOLERANCE counts of 1024 (5 counts, 39 MHz), which is half the largest band step of the tuning bench (68 MHz) plus one count. Otherwise the sequence stops in NO_BAND.

FLL releases the preset and turns on the helper pump with the narrow dead zone. After 64 logic cycles (256 reference cycles) with no pump pulse, SS turns on the subsampler and the wide dead zone for 1 us, and the sequencer moves to LOCKED. If the pump is still firing after 5 us, FLL starts again from BAND.

In LOCKED the sequencer counts fdiv over 1 us windows. lock rises after the first window that counts 256 ±1 with a silent pump. A pump pulse or a count outside that range clears lock, sets the sticky lol flag and, with relock_on_lol set, restarts from BAND. NO_BAND and AMP_FAIL stop with the last codes on the oscillator and lock low, until enable is cleared.

| State | Code | Outputs | Leaves after |
|---|---|---|---|
| RESET | 0 | every code 0, every mode bit low | enable set |
| BIAS | 1 | tail 16, band 16 | 64 cycles |
| BAND | 2 | preset | 5 counts of 32 cycles |
| TRIM | 3 | preset | 6 steps of 16 cycles, or AMP_FAIL |
| FINE | 4 | preset | counts of 64 cycles until the error changes sign, or NO_BAND |
| FLL | 5 | fll_en | 64 quiet cycles, or BAND after 313 cycles |
| SS | 6 | fll_en, ss_en, dz_wide | 64 cycles |
| LOCKED | 7 | fll_en, ss_en, dz_wide, lock after one good count | BAND on lol with relock_on_lol |
| NO_BAND | 8 | last codes, preset | enable cleared |
| AMP_FAIL | 9 | last codes, preset | enable cleared |

With CTRL.manual set, BAND takes the codes from the BAND and TAIL registers and goes straight to FLL. The tail code is clamped to TAIL_MAX in every state, manual included. TAIL_MAX is 31 until the oscillator's crossing runs give the highest code that keeps every HBT below vce_max.

## Crossings

The frequency counter runs in the fdiv domain. A gate from clk_logic is synchronised into it, and the synchronised gate comes back through two flops as the acknowledge, after which the count is read. div4's q[1:0] is sampled by flops clocked by the gate's rising and falling edges, so the fine part of a count agrees with the fdiv edges that the counter saw.

Each pump output clocks a flop whose data is tied high, so a pulse of any width sets it between logic edges. The logic sees it through a two-flop synchroniser and then clears it. Pulses that arrive before the clear merge into one event, which is all the sequencer needs. lock is gated by both catch flops without a clock, so it falls even when the reference, and with it clk_logic, has stopped.

amp_high passes through a two-flop synchroniser. For the flow, the fdiv domain, the up and dn catch flops and the two q sample flops are asynchronous to clk_logic.

## Ports

| Port | Direction | Width | Use |
|---|---|---|---|
| ref_clk | in | 1 | sliced reference, 250 MHz |
| fdiv | in | 1 | divider output, 250 MHz in lock |
| q | in | 2 | div4 state, Gray coded (fdiv is q[1]) |
| up, dn | in | 1 each | helper pump pulses |
| amp_high | in | 1 | amplitude detector |
| reg_address, reg_write, reg_write_data | in | 3, 1, 8 | register writes on the rising edge of clk_logic |
| reg_read_data | out | 8 | the addressed register, one cycle later |
| reset | in | 1 | asynchronous, active high |
| band, tail | out | 5 each | oscillator codes |
| preset, fll_en, ss_en, dz_wide | out | 1 each | loop modes |
| duty_trim | out | 4 | output buffer trim |
| clk_logic | out | 1 | 62.5 MHz, for amp_detect |
| lock | out | 1 | lock, gated by the catch flops |
| status | out | 8 | the STATUS register |

## Registers

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0x0 | CTRL | 0 enable, 1 manual, 2 relock_on_lol | 0x4 |
| 0x1 | BAND | 4:0 manual band code, read back as the code in use | 0 |
| 0x2 | TAIL | 4:0 manual tail code, read back as the code in use | 0 |
| 0x3 | DUTY | 3:0 duty_trim | 8, the buffer's balanced code |
| 0x4 | STATUS | 0 lock, 1 lol (sticky, write 1 to clear), 2 no_band, 3 amp_fail, 7:4 state | 0 |
| 0x5, 0x6 | COUNT | the kept band's fine count, bits 7:0 and 11:8 (1024 at 8 GHz) | 0 |

## Verification

The reset test (tests/logic/reset_tb.sv, Icarus) holds reset for 200 ns and then runs 2 us with the sequencer disabled, and counts every output bit that is ever unknown from the first nanosecond on. The self-checking bench (tests/logic/cases.py, cocotb with Icarus) closes the loops around the behavioural plant in model/plant.py, with 32 bands from 8.75 to 7.25 GHz at 0.6 V, 190 MHz/V, the tank swing proportional to the tail current with amp_high at 0.9 V, a helper pull-in of about 3 us from a band edge, and the subsampler's lock range and dead zones. The tail clamp case runs in a second build with TAIL_MAX = 20. `python3 -m bench.run logic` runs both and prints failures, cases and reset_unknown_outputs, which the sign-off rows logic_bench and logic_reset judge.

| Case | What it checks |
|---|---|
| normal_lock | lock within 20 us on the band nearest 8 GHz at the trimmed tail, STATUS, COUNT and read-back |
| registers | reset values, DUTY, manual codes, and disable back to RESET |
| no_band | every band 1.2 GHz high ends in NO_BAND with lock low |
| amp_fail | a swing that never reaches the threshold ends in AMP_FAIL |
| pushed_band | trim moves the tank by 25 MHz and FINE moves to the neighbouring band |
| lol_relock | a 70 MHz tank shift in lock sets lol, and the loop relocks on a new band |
| fll_timeout | a band out of the helper's reach leaves FLL for BAND after 5 us |
| pump_pulses | 200 pulses of 20 to 300 ps at random phase (seed 9), every one counted |
| fine_phases | 16 divider phases, the search ending on both sides of the best band, always locked on it |
| lock_without_clock | a 20 ps pulse drops lock between logic edges, and lock falls when the reference stops |
| tail_clamp | with TAIL_MAX = 20 the tail never passes 20, and trim that needs more ends in AMP_FAIL |

In `signoff sim signoff/sspll.toml logic --corner tt` all 11 cases passed and no output was unknown after reset. The normal cold start took 13.4 us from enable to lock (model, behavioural plant with nominal parameters), and 10.5 to 13.9 us over the 16 divider phases. With the planted fault tests/faults/band_search.patch applied to a copy, 7 of the 11 cases failed.

model/coldstart.py runs the same logic and plant with a corner's parameters for the model bench, and returns the cold-start time and whether NO_BAND was flagged.
