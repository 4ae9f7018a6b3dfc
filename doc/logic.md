# Control logic

sspll_ctrl brings the loop up from reset and then watches it. It runs on clk_logic, the sliced reference divided by 4 (62.5 MHz), and is written as synthesisable SystemVerilog in rtl/, one module a file. The top module holds the clock divider, the sequencer with its frequency counter, a pump-pulse catcher for each of up and dn, and the register block.

## Start-up

After enable is set, the sequencer holds the tail at mid code for 64 cycles while bias and oscillator start (BIAS). BAND then presets vtune to 0.6 V and searches the band code from the top bit down on 0.5 us counts of fdiv. A bit is kept while the oscillator is at or above 8 GHz (a count of 128 or more), because a higher code adds capacitance. TRIM searches the tail code the same way for the smallest code at which amp_high asserts, and checks that code once more.

The 0.5 us count resolves 62.5 MHz against bands about 48 MHz apart, so the search can end a band away from the best one. FINE therefore counts again for 1 us with div4's Gray state at both window edges, which gives 7.8 MHz a count, at the trimmed tail. It steps from the found band towards 8 GHz until the error changes sign and keeps the nearer of the last two bands. The band is accepted within FINE_TOLERANCE counts of 1024 (5 counts, 39 MHz), which is half the largest band step of the tuning bench (68 MHz) plus one count. Otherwise the sequence stops in NO_BAND.

FLL releases the preset and turns on the helper pump with the narrow dead zone. After 64 logic cycles (256 reference cycles) with no pump event, SS turns on the subsampler and the wide dead zone for 1 us, and the sequencer moves to LOCKED. An event reaches the sequencer 2 to 3 cycles after its pulse, so FLL leaves 66 to 67 cycles after the last pulse it could see, and a pulse in the last three cycles before the exit is still in the synchroniser and does not hold it. If the pump is still firing after 5 us, FLL starts again from BAND.

In LOCKED the sequencer counts fdiv over 1 us windows. lock rises after the first window that counts 256 ±1 with a silent pump. A pump pulse or a count outside that range clears lock, sets the sticky lol flag and, with relock_on_lol set, restarts from BAND. With relock_on_lol low the sequencer stays in LOCKED and keeps counting, and lock returns only after a whole window with a good count and no pump pulse. NO_BAND and AMP_FAIL stop with the last codes on the oscillator and lock low, until enable is cleared.

| State | Code | Outputs | Leaves after |
|---|---|---|---|
| RESET | 0 | every code 0, every mode bit low | enable set |
| BIAS | 1 | tail 16, band 16 | 64 cycles |
| BAND | 2 | preset | 5 counts of 32 cycles |
| TRIM | 3 | preset | 5 steps and a verify of 5 cycles each, or AMP_FAIL |
| FINE | 4 | preset | counts of 64 cycles until the error changes sign, or NO_BAND |
| FLL | 5 | fll_en | 64 quiet cycles, or BAND after 313 cycles |
| SS | 6 | fll_en, ss_en, dz_wide | 64 cycles |
| LOCKED | 7 | fll_en, ss_en, dz_wide, lock after one good count | BAND on lol with relock_on_lol |
| NO_BAND | 8 | last codes, preset | enable cleared |
| AMP_FAIL | 9 | last codes, preset | enable cleared |

With CTRL.manual set, BAND takes the codes from the BAND and TAIL registers and goes straight to FLL. The tail code is clamped to TAIL_MAX in every state, manual included, so a manual code of 31 puts 26 on the oscillator. TAIL_MAX is 26, the highest code whose HBTs stay below vce_max at every corner. The tuning bench reads it from the TAIL_MAX parameter of rtl/sspll_ctrl.sv for its vce_max row and stops if it cannot find exactly one such value.

A TRIM step holds a code for TRIM_SETTLE (4) cycles and reads amp_high on the fifth. amp_high passes the two-flop synchroniser, so the decision used is the comparator's at the second edge after the code changed, 32 ns later. The model bench replays the whole search on the running, loaded tank at every corner and reads each decision where sync2 hands it to the sequencer.

## Crossings

The frequency counter keeps a free-running count of fdiv periods in the fdiv domain. It is registered at the Gray wrap (fdiv rising, q going from 01 to 11) and copied at mid-cycle (fdiv falling, 10 to 00). Every rising edge of clk_logic samples q and both counts in one bank of flops, and the sampled Gray state chooses the count that was steady around that edge:

| Sampled q | Position in the fdiv period | Count taken |
|---|---|---|
| 11 | just after the wrap | mid-cycle copy plus one |
| 10 | first half | wrap count |
| 00 | just after mid-cycle | wrap count |
| 01 | just before the wrap | mid-cycle copy |

The position is four times the chosen count plus the Gray offset. A window's fine count is the difference of the positions at its two edges, 32 or 64 logic cycles apart, and the coarse count is the difference of the chosen counts. A sample that lands on a change of q settles to one of the two neighbouring states, and each of them is paired with a count that was steady for half an fdiv period, so skew between the sampling flops, or between q and fdiv, moves the result by one state at most. The samples settle for a whole logic cycle before they are used. A stopped oscillator leaves both counts still and reads zero.

Each pump output sets a NAND set-reset latch (two NAND gates, with an inverter on the pulse). The logic sees it through a two-flop synchroniser, clears it for one cycle and ignores the two stale samples. Pulses that arrive while the latch is set merge into one event. A pulse that arrives while the latch is being cleared is lost unless it outlasts the clear, which is harmless, because the event of the pulse before it reached the sequencer no more than a cycle earlier. lock is gated by both latches without a clock, so it falls even when the reference, and with it clk_logic, has stopped. The four latch nets carry a keep attribute, so that synthesis maps two NAND gates and does not fold the latch into one complex gate fed back on itself.

amp_high passes through a two-flop synchroniser. For the flow, the fdiv domain (both counts), the two pump latches, and the q and count sample flops are asynchronous to clk_logic.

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
| lock | out | 1 | lock, gated by the pump latches |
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

The reset test (tests/logic/reset_tb.sv, Icarus) holds reset for 200 ns and then runs 2 us with the sequencer disabled, and counts every output bit that is ever unknown from the first nanosecond on. The self-checking bench (tests/logic/cases.py, cocotb with Icarus) closes the loops around the behavioural plant in model/plant.py, with 32 bands from 8.75 to 7.25 GHz at 0.6 V, 190 MHz/V, the tank swing proportional to the tail current with amp_high at 0.9 V, a helper pull-in of about 3 us from a band edge, and the subsampler's lock range and dead zones. A second build runs freq_counter alone (tests/logic/counter_cases.py), with div4's edges placed to the picosecond. `python3 -m bench.run logic` runs all three and prints failures, cases and reset_unknown_outputs, which the sign-off rows logic_bench and logic_reset judge.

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
| lol_silent_pump | with the wide zone wider than half a reference period the pump stays silent in lock, the tank moves 120 MHz down (about 76 MHz beyond the tune window's reach), lock falls on the count alone, the sequencer goes to BAND and relocks on the new best band |
| lol_hold | with relock_on_lol low, a pump pulse halfway through a count window drops lock, which returns only after the next whole window, and then a count off 256 drops lock, while the sequencer never leaves LOCKED |
| fll_exit_timing | FLL leaves 66 to 69 logic cycles after the last pump pulse it could see |
| fine_tolerance | a nearest band 4.3 fine counts off locks and COUNT reads 1028 or 1029, and one 6.3 counts off ends in NO_BAND |
| trim_verify_droop | the tank swing falls by a fifth as TRIM verifies its code (the bench watches the sequencer's verify flag), and TRIM ends in AMP_FAIL |
| tail_clamp | the build has TAIL_MAX = 26, trim that needs more ends in AMP_FAIL without passing 26, and a manual code of 31 gives 26 |
| wrap_sweep | counter alone: the window's first or last sampling edge stepped by 20 ps through ±100 ps of every change of q, with fdiv 200 ps behind or ahead of q, every fine count within one state of the true count |
| skewed_edges | counter alone: q[0], q[1] and fdiv skewed by ±30 ps against each other in four combinations, 40 windows each at random phases (seed 30) |
| dead_oscillator | counter alone: a stopped oscillator reads zero |

In `signoff sim signoff/sspll.toml logic` on this branch all 19 cases passed (16 of sspll_ctrl and 3 of the counter) and no output was unknown after reset. The normal cold start took 13.3 us from enable to lock (behavioural plant with nominal parameters), 10.1 to 13.4 us over the 16 divider phases, and FLL left 1.071 us after its last pump pulse. With the planted fault tests/faults/band_search.patch applied by hand to a copy of rtl/, `python3 tests/logic/run.py` failed 11 of the 19 cases there.

### Planted bugs

Each new case was run once against the RTL bug it must catch, outside CI. The bugs are patches in tests/cases/logic/, and `python3 tests/logic/planted.py [NAME ...]` applies each to a copy of rtl/, runs both builds there and lists the cases that missed. It stops with an error when a patch leaves every case passing.

| Patch | Bug | Cases that missed |
|---|---|---|
| tail_clamp_31 | TAIL_MAX back at 31 | tail_clamp |
| lol_to_fll | a loss of lock returns to FLL in the same band | lol_silent_pump |
| count_always_good | the lock count check always true | lol_silent_pump, lol_hold |
| pulse_in_window_ignored | a pump pulse in a count window not remembered | lol_hold |
| relock_ignored | relock_on_lol ignored | lol_hold |
| fll_quiet_16 | FLL leaves after 16 quiet cycles | fll_exit_timing |
| fine_tolerance_12 | FINE accepts 12 counts off | fine_tolerance |
| trim_verify_skipped | the verify goes on to FINE whatever amp_high says | trim_verify_droop |
| count_at_wrap_only | every Gray state paired with the wrap count | wrap_sweep, skewed_edges |
| separate_sampling | the first counter, with the window decided by a flop in the fdiv domain and q sampled by the gate's edges | wrap_sweep, skewed_edges |

### Catcher on transistors

RTL simulation has no pulse-width limit, so the catcher bench (bench/catcher.py) runs the pump_catch module on transistors at each corner. Yosys maps it with the kit's typical Liberty (synth, dfflibmap, abc, as a flow would) and the bench writes the mapped cells as a SPICE subcircuit in the port order of the kit's cell library. The deck drives it through 100 Ω with the 62.5 MHz logic clock (50 ps edges) and pump pulses with 10 ps edges, and loads the pulse with the pump's switch gate (sg13g2_nand2_1), caught with the lock gate and event_seen with a sequencer flop. It feeds 16 single pulses at random phase (seed 28, the first four 20 ps wide, the rest 20 to 300 ps) and 6 pairs whose second pulse falls in the interval in which the latch is cleared for the first.

Interval i runs from rising clock edge i to edge i + 1, and the logic samples event_seen 1 ns before each edge. An interval that holds a pulse counts as seen when an event is sampled at its own opening edge or at any of the next four. The opening edge covers a pulse lost in the clear, whose interval opens at the edge that sampled the pulse before. The bench prints catcher.intervals_missed, which the row catcher_missed judges, with the intervals, pulses, events, events with no pulse before them, and the narrowest pulse that sets the latch (set_width_min_ps, by bisection in the same run).

| Corner | intervals_missed (of 28) | set_width_min_ps |
|---|---|---|
| tt | 12 | 70 |
| slow | 15 | 98 |
| fast | 7 | 52 |

These are from `signoff sim signoff/sspll.toml catcher --corner X` on this branch, which took 1.4, 1.3 and 1.4 CPU minutes at tt, slow and fast. The latch misses every pulse shorter than about two of its gate delays, so catcher_missed is unmet at every corner. The failure note "sspll_ctrl: the pump-pulse latch misses pulses shorter than about two gate delays" holds the attempts.

model/coldstart.py runs the same logic and plant with a corner's parameters for the model bench, and returns the cold-start time and whether NO_BAND was flagged.
