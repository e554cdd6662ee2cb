# Control logic

`rtl/hydrel_ctrl.sv` is the slow logic of Hydrel. It runs on `clk25`, the reference divided by four, so every
`clk25` edge is also a reference edge. After reset it powers the core up with `vctrl` preset, picks the oscillator
band by counting `fb` against `clk25`, measures the oscillator gain to choose the pump pulse code, closes the loop
and then watches lock. A small register block gives software the enables, overrides and status.

The pump and the helper stay off (`pump_en`, `fll_on` low) until the loop is closed, so every count during
calibration is the oscillator's own frequency at a preset tap. At 3.2 GHz `fb` runs at 100 MHz, which is four
edges a `clk25` cycle, so the targets are 512 counts over 128 cycles and 4,096 counts over 1,024 cycles.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| `clk25`, `rst_n` | in | clock and asynchronous active-low reset, released inside on `clk25` |
| `fb` | in | helper divider output, counted in its own clock domain |
| `com_q`, `com_i` | in | comparator decisions, synchronised with two flip-flops each |
| `addr[2:0]`, `wdata[7:0]`, `we`, `rdata[7:0]` | in, out | register bus, written on the `clk25` edge, `rdata` registered |
| `band[3:0]` | out | oscillator band; a higher code is a lower frequency |
| `tpul[2:0]` | out | pump pulse code, n = `tpul` + 5 quarter periods |
| `pump_en`, `fll_on`, `dzac_en` | out | pump, helper and dead-zone controller enables |
| `n0[2:0]` | out | clean cycles before the controller clears `en` (1 to 7) |
| `preset`, `psel[1:0]` | out | `vctrl` preset switch and tap (0 = 0.6 V, 1 = 0.9 V, 2 = 1.2 V) |
| `div_rst` | out | helper divider reset, high holds `fb` |
| `pd` | out | bias power-down |

## Sequencer

| State | Code | Action | Time |
|---|---|---|---|
| RESET | 0 | outputs at their reset values; left on the first clock edge | 1 cycle |
| POWER | 1 | bias and oscillator on, `preset` at 0.9 V, divider held (released at the first trial) | 2 us |
| TRIAL | 2 | four trials, MSB first: set the bit, wait 1 us, count 128 cycles, keep the bit if the count is 512 or more | 4 x 6.3 us |
| FINE | 3 | count the result c and c + 1 (14 and 15 after a pass that ends on 15) over 1,024 cycles each, keep the one nearer 4,096, and check its miss | 84 us |
| GAIN | 4 | count 4,096 cycles at the 0.6 V tap and at the 1.2 V tap, 5 us after each tap change, and set `tpul` | 338 us |
| CLOSE | 5 | 0.9 V tap with the divider held for 1 us, then `preset` and `div_rst` low on one edge, then the enables on at the next | 1 us |
| TRACK | 6 | lock watch; back to POWER after 50 us without lock, twice at most | |
| FAIL | 7 | `cal_fail`; the loop stays open on the 0.9 V preset until reset or a `pd` pulse | |

A whole calibration takes about 450 us. Because a higher band code gives a lower frequency, a trial bit stays while
`fb` is still at or above 3.2 GHz, and the MSB-first pass ends on the largest code that is not slow. That band and
the next one up are then compared over 1,024 cycles (0.78 MHz a count), and the nearer is kept. For example, with
band 6 at 3.2119 GHz and band 7 at 3.1821 GHz at 0.9 V, the pass ends on 6, the fine counts are about 4,111 and
4,073, and band 6 is kept with a miss of 15 counts. Band 15 has no slower neighbour, so a pass that ends on 15
compares 14 and 15 instead. The final band is always counted.

`cal_fail` is set when the kept band misses 4,096 by more than half the difference of the two fine counts plus 2
counts. The chip cannot know its corner, so the threshold comes from its own counts, and the logic compares twice
the miss with the difference plus 4 to stay in whole counts. With 3.2 GHz between c and c + 1 the nearer band
misses by at most half their difference, so the search never fails there. It fails only when 3.2 GHz lies beyond
band 0 or band 15, and the threshold keeps what it accepts inside the varactor's reach. On the plant tables of
the logic bench (the schematic `make params` output in `tests/cases/logic_tables`) the thresholds are:

| Corner | Preset band | Threshold with the next faster and the next slower band | Bands 0 and 1 | `vctrl` that band 0 needs at that miss | Bands 14 and 15 | `vctrl` that band 15 needs |
|---|---|---|---|---|---|---|
| tt | 6 | 21.5 and 20.8 counts | 25.0 counts | 1.17 V | 17.2 counts | 0.62 V |
| slow | 2 | 25.2 and 24.3 counts | 25.9 counts | 1.25 V | 17.6 counts | 0.60 V |
| fast | 10 | 18.5 and 18.2 counts | 24.2 counts | 1.13 V | 16.7 counts | 0.64 V |

Halfway between two bands, the worst place inside the table, either band reaches 3.2 GHz within 0.59 to 1.23 V at
slow, 0.64 to 1.16 V at tt and 0.68 to 1.11 V at fast. These figures come from the tables' 0.9 V points and their
linear interpolation.

A count that a stopped reference or a stopped `fb` interrupts is never used. The logic waits the band's or the
tap's settling time again and counts once more, in the trials, the fine step and GAIN alike. After 31 repeats in a
row (`REPEAT_LIMIT`) the calibration ends in `cal_fail`, so a dead oscillator still ends the search.

The gain step uses the difference d of the two 4,096-cycle counts. One count is 195 kHz of oscillator frequency,
so d is Kvco times 0.6 V times 5.12 us, and 58.9 MHz/V gives d = 180.94. We want n times d nearest 8 times 180.94.
Code n + 1 beats n when (2n + 1) d <= 2,895 (`GAIN_PRODUCT`, twice 8 times 180.94), which turns the choice into
compares against constants:

| d | n | `tpul` |
|---|---|---|
| above 263 | 5 | 0 |
| 223 to 263 | 6 | 1 |
| 194 to 222 | 7 | 2 |
| 171 to 193 | 8 | 3 |
| 153 to 170 | 9 | 4 |
| 138 to 152 | 10 | 5 |
| 126 to 137 | 11 | 6 |
| 125 or less | 12 | 7 |

At tt the preset band's chord between the taps is 59.3 MHz/V on the logic bench's tt table (d near 182, schematic,
through the plant's curve), so the code is n = 8. The constant is one for every corner, because the chip cannot know
its corner, and it sits in the middle of the loop gains that meet the bandwidth and phase margin (`doc/model.md`,
Loop sizing).

At CLOSE the divider reset is released on a `clk25` edge. The divider's own synchroniser then lets it run from the
next reference edge, so `fb` trails every reference edge by the divider's delay plus the I phase at the release,
0.9 to 2.4 ns over the corners. The enables follow one `clk25` cycle later, on a `clk25` edge, so `fll_on` rises
1 to 2 ns after a reference edge, in the middle of that window. The helper's PFD therefore does not start when
`fll_on` rises. It arms on the next falling reference edge, so the first edge that it takes is the reference edge,
and the helper starts inside its dead zone whatever the logic's output delay
(`doc/failure_helper_close_handover.md`).

## Lock watch

TRACK counts `fb` over back-to-back 128-cycle windows and looks at the synchronised `com_q` on every `clk25` edge.
Note that this is one comparator decision in four, because `clk25` is a quarter of the reference.

| Event | Rule |
|---|---|
| lock | 64 consecutive cycles of `com_q` = 0 and the last count within 511 to 513 |
| loss of lock | 2 of the last 8 cycles with `com_q` = 1, or a count outside 510 to 514 |
| no lock | 50 us in TRACK without lock (counted again from a loss): back to POWER, then search again |
| `cal_fail` | a third 50 us without lock, after two returns |

The sign of the frequency error comes from the direction in which the phase slips through pi. The quadrants of
(`com_i`, `com_q`) in the order of a rising phase error (oscillator fast) are (0,0), (1,0), (1,1), (0,1). A step from
(1,1) to (0,1) sets the sign bit, the reverse step clears it, and either step sets "sign seen". Steps inside region
I are ignored, because the locked loop dithers there. The sign is only reliable while the phase moves less than half
a turn a `clk25` cycle, that is for errors under about 25 MHz at the oscillator.

## fb counter and stopped clocks

`fb` is counted in its own clock domain. `clk25` raises a window level, which reaches the `fb` domain through two
flip-flops. The `fb` side counts its edges while its copy of the window is high and returns that copy to `clk25`
through two more flip-flops. When the window has closed and the returned copy has fallen, the count can no longer
change and `clk25` takes it directly. This multi-bit path is held stable by the handshake and is a timing exception
for the flow. The window delay is the same at both ends, so the count is exact to one edge.

A stopped `fb` cannot hold the logic. Every wait for the handshake ends after 31 cycles, and a window that `fb` never
acknowledged gives a count of zero. A `clk25` watchdog on `fb` divided by 16, whose edges come every second cycle,
flags a silent `fb` after 8 quiet cycles (320 ns) whenever the divider is not held. Either sets STATUS bit 6.

If the reference stops, `clk25` stops with it and the logic simply waits. The `fb` domain watches a `clk25`
heartbeat, which changes every fourth `fb` cycle, and notes the stop after 15 quiet `fb` cycles (about 150 ns).
STATUS bit 7 shows it as soon as `clk25` runs again.

The counter marks a count as interrupted when its window was never acknowledged, when a handshake ran out, or when
either watchdog saw its clock stopped at any time from the window's start to the count's end. The flag of a
reference stop reaches `clk25` two cycles after `clk25` runs again, before a window that the stop stretched can
close. In the calibration an interrupted count is repeated. In TRACK the window that spanned a stop reads out of
range, so lock is lost. A `pd` pulse in CTRL restarts the calibration.

## Registers

Writes take effect on the `clk25` edge with `we` high. `rdata` shows the register at `addr` one cycle later. The
reset synchroniser keeps the registers at their reset values for two cycles after `rst_n` rises.

| Address | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0 | CTRL | read, write | 0x0C | see below |
| 1 | TUNE | read, write | 0x04 | see below |
| 2 | STATUS | read, write 1 to clear bits 1, 6, 7 | 0x00 | see below |
| 3 | BAND | read | 0x30 | [3:0] band, [6:4] `tpul` in use |
| 4 | COUNT_LO | read | 0x00 | last `fb` count, bits 7 to 0 |
| 5 | COUNT_HI | read | 0x00 | last `fb` count, bits 15 to 8 |
| 6 | STATE | read | 0x00 | [3:0] sequencer state code, [5:4] returns from TRACK |
| 7 | | read | 0x00 | reads zero |

| Bit | CTRL | TUNE | STATUS |
|---|---|---|---|
| 0 | `pd`: power down and hold the sequencer in RESET | `n0` bit 0 | lock |
| 1 | manual band: skip the search and use bits 7 to 4 | `n0` bit 1 | loss of lock (sticky) |
| 2 | allow `dzac_en` in TRACK | `n0` bit 2 | `cal_done` (loop closed after calibration) |
| 3 | allow `fll_on` in TRACK | `tpul` override | `cal_fail`: no band within the fine step's threshold, 31 repeated counts in a row, or a third 50 us without lock |
| 4 | manual band bit 0 | override code bit 0 | frequency sign, 1 = oscillator fast |
| 5 | manual band bit 1 | override code bit 1 | sign seen in this TRACK |
| 6 | manual band bit 2 | override code bit 2 | `fb` stopped (sticky); a calibration count that it interrupted was repeated |
| 7 | manual band bit 3 | reads 0 | reference stopped (sticky); a calibration count that it interrupted was repeated |

A manual band is still counted over 1,024 cycles, and `cal_fail` is not set on its miss. COUNT is updated once a
window and its two bytes are not captured together, so software reads COUNT_HI, COUNT_LO and COUNT_HI again and
repeats if the high byte moved. To restart, write CTRL with bit 0 set and then cleared.

## Synthesis

`yosys -p "read_slang rtl/hydrel_ctrl.sv; synth -top hydrel_ctrl"` (Yosys 0.69) gives 1,777 generic cells, of which
252 are flip-flops, and no latch. read_slang reports no warning or error. The same command gave 1,530 cells before
the repeated counts and the fine step's threshold went in. The count is before technology mapping and is not the
flow's figure.

## Verification

`python3 tb/run_logic.py` is the `logic` bench. It runs the Icarus reset test (`tb/reset_test.sv`) and then the
Verilator bench (`tb/logic_bench.sv`), which closes the loop around `hydrel_plant` from `model/hydrel_model.sv` with
each corner's plant table from `tests/cases/logic_tables` (`--params` names another folder). It prints `failures` and
`unknown_outputs` and exits non-zero when a tool, a file or a run is missing or fails. Each case gets its own copy of
the corner's table with every band frequency scaled, which is the same as moving the reference.

The tables are copies of the schematic `make params` output of this tree's circuits, band tables and gain files
alike, and the first lines of each say so. The logic rows judge the logic alone, so the plant only has to look like
the oscillator and the loop, and the copies stay as they are when the circuits change.

| Case | Shift of the table | Checks |
|---|---|---|
| `edge_0`, `edge_half`, `edge_1` | 3.2 GHz at the preset band's 0.9 V point, half a step above it, and one step above (the next band) | band nearest 3.2 GHz, no `cal_fail`, lock reported and true, gain code |
| `none_low`, `none_high` | every band below or above 3.2 GHz over the whole `vctrl` range | `cal_fail`, loop held on the 0.9 V preset |
| `miss_25_fastest`, `miss_25_slowest` | 3.2 GHz 25 counts above band 0 (band 0 counts 4,071) or below band 15 (band 15 counts 4,121) | `cal_fail` as the threshold of the table's end pair says, open within 2 counts of it; lock when it passes |
| `threshold_inside`, `threshold_outside` | 3.2 GHz above band 0 by the threshold of bands 0 and 1 less or more 3 counts | lock in band 0, or `cal_fail` |
| `sweep_0.50` to `sweep_1.30` | the preset band's 3.2 GHz point at 0.50 to 1.30 V in 50 mV steps | no `cal_fail`, band nearest 3.2 GHz, lock, and the band reaches 3.2 GHz within 0.5 to 1.3 V |
| `reset_search` | as `edge_0` | reset values during a reset in the second trial, then a normal calibration |
| `fb_stop_search`, `fb_stop_fine`, `fb_stop_gain` | as `gain_8` | a calibration, then after a restart `fb` held 30 us in the first trial count, or 3 us, 10 us into the fine step's first count or 20 us into GAIN's 0.6 V count: STATUS bit 6, a count thrown away, and band and `tpul` equal to the calibration without the stop |
| `ref_stop_search`, `ref_stop_fine`, `ref_stop_gain` | as `gain_8` | the same with `clk25` held 3 us, and STATUS bit 7 |
| `fb_dead` | as `edge_0` | `fb` held from the first trial on: STATUS bit 6, 32 counts thrown away, then `cal_fail` on the 0.9 V preset |
| `fb_stop_track`, `ref_stop_track` | as `edge_0` | `fb` or `clk25` held 3 us in lock: flag, loss of lock, no stuck state, clean run after a restart |
| `sign_fast`, `sign_slow` | the preset band 0.3 step fast or slow, pump and helper held off at the plant | frequency sign, two returns, then `cal_fail` |
| `registers` | as `edge_0` | reset values, `tpul` and `n0` override, manual band with no trial |
| `gain_6`, `gain_8`, `gain_12` | as `edge_0`, with each curve steepened or flattened about its 0.9 V point to d = 235, 175.5 and 107 | the pulse code for n = 6, 8 and 12 |

The bench expects no `cal_fail` whenever 3.2 GHz lies between two bands at 0.9 V. Beyond the end bands it expects
`cal_fail` when the nearest band misses by more than the threshold of the pair the search ends on plus 2 counts,
and a pass when it misses by less than the threshold less 2 counts. Within those 2 counts the quantisation of the
two fine counts decides.

Every case also checks each count of the search and the gain step twice. It must lie within one of the `fb` edges
that the bench itself sees in the same `clk25` window, and those edges must match the table at the band and tap.
The allowance there is two counts plus the curve's bend between table points and 5 mV of tap error. A window that a
stop overlaps is left out. Each fine step's kept band and verdict must follow the rule on the two counts that the
bench checked (`fine_rule`), and the gain code must follow the rule on its two counts. Every case also fails if
`pump_en` or `fll_on` is high before CLOSE. The reset test holds `rst_n` low with every input unknown and then
random, and counts each output bit and each `rdata` bit at the eight addresses that is ever unknown after it.

Last, the bench builds `hydrel_model`, the plant around the real controller with the model's two dead-zone
assertions, and runs a cold start at each corner (`tb/cold_start.sv`): reset, band search, gain step, CLOSE and
lock, read from STATUS over the register bus. A run that does not lock within 1 ms, ends in `cal_fail`, or trips an
assertion counts as a failure.

## Results

These figures are from `signoff sim signoff/hydrel.toml logic` on this tree, with the model plant on the schematic
tables in `tests/cases/logic_tables`. All 42 cases passed at the three corners, 1,247 checks in all with the cold
starts. The row logic_bench read 0 failures and logic_reset 0 unknown output bits. Every cold start locked 456.5 us
after reset (bands 6, 2 and 10 at tt, slow and fast, each at `tpul` = 3) with no assertion failing. Most of that
time is the gain step's two 4,096-cycle counts. The command took 248 CPU seconds.

| Case | tt | slow | fast |
|---|---|---|---|
| `edge_half`: kept band, miss, threshold | 5, 19.5, 21.5 counts, lock | 1, 23.0, 25.0 counts, lock | 9, 16.5, 18.5 counts, lock |
| `miss_25_fastest`: threshold of bands 0 and 1 | 23.6 counts, `cal_fail` | 25.2 counts, lock | 22.2 counts, `cal_fail` |
| `miss_25_slowest`: threshold of bands 14 and 15 | 18.5 counts, `cal_fail` | 19.8 counts, `cal_fail` | 17.4 counts, `cal_fail` |
| `threshold_inside`: miss of band 0 | 20.6 counts, lock | 22.2 counts, lock | 19.3 counts, lock |
| `threshold_outside`: miss of band 0 | 26.6 counts, `cal_fail` | 28.2 counts, `cal_fail` | 25.2 counts, `cal_fail` |
| sweep: bands kept, `vctrl` in lock | 7, 6, 5; 0.66 to 1.10 V | 3, 2, 1; 0.65 to 1.20 V | 11, 10, 9; 0.71 to 1.09 V |
| stops in the calibration: counts thrown away | 12 for the 30 us `fb` stop, 1 for each other | the same | the same |
| `fb_dead`: counts thrown away, time of `cal_fail` | 32, 203.1 us into the run | the same | the same |

In the sweep the logic keeps the preset band over the middle of the range and the next band where that one is
nearer, at the low and the high end. The thresholds in this table are those of each case's scaled table, so beyond
band 0 they sit a little below the unscaled ones above. In every stop case band and `tpul` equalled those of the run without
the stop. We also ran the GAIN stop cases, `edge_half` and the sweep points at 0.60 and 1.25 V with this bench on
the logic as it was before the repeat and the new threshold (`python3 tb/run_logic.py` on a copy, the bench's count
of thrown-away counts tied to zero). They failed 26 checks. At every corner the reference stop gave `tpul` = 7 and
the `fb` stop `tpul` = 0 where the run without the stop gave 3, and at slow `edge_half` and both sweep points ended
in `cal_fail`.

The planted fault `tests/faults/logic_fine_farther.patch` keeps the farther of c and c + 1, and the bench catches it
(419 failures with `python3 tb/run_logic.py` on the patched tree).

## Known limits

A reference stop shorter than about 150 ns or an `fb` stop shorter than 320 ns is not seen, so a count can gain up
to 15 counts or lose up to 32 unnoticed. Against GAIN's count difference of about 175 that can move the pulse code
by one or two.

The threshold is conservative beyond band 0. In `threshold_outside` at slow, band 0 misses by 28.2 counts, which
its curve reaches at 1.29 V on that case's table, and the search ends in `cal_fail`.
