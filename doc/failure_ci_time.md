# CI time: the loop bench sets it, and the 30-minute aim is out of reach with the loop at three corners

**Failure.** The clean-clone rehearsal of `.ci/run` on the tree with 14 ns curve segments ran for 80 minutes and
gave no loop figure at any corner. The `loop` bench stopped at its 60-minute time-out at tt, slow and fast, inside
its settling run and its ten transistor cycles, which had used 27 to 30 CPU-minutes each by then. The `blocks`
bench stopped at its 30-minute time-out at tt and fast. About eleven ngspice processes shared the 8 cores for most
of the run.

**Cause.** Three costs added up, each a corner:

- the loop bench ran its own block fit beside the loop, for the model comparison, the same fit that the blocks
  bench ran (12.7 CPU-minutes at tt in that run);
- the first reference edge was trimmed in two or three short runs of each loop deck before the long run;
- the curve's three points now run 46 ns of the whole core (12.1 CPU-minutes at tt, against 2.7 with the earlier
  short segments).

A process also gets much less done a CPU-minute when the machine is full: the same fit at tt took 3.8 CPU-minutes
in the run that made the committed parameter file and 12.7 in the rehearsal.

**Fix.** The fits now run once a corner in `make params`, whose committed files carry a digest of every circuit
source; the `blocks` and `loop` benches read them and refuse a file whose sources have changed. The `blocks` bench
measures the loop filter again at each run (under a second), so a filter change still moves its rows. Each loop deck
places its first edge in two short runs, where the settling run took up to five: the crossing alone, tried first, read
about 39 ps for both the +20 ps and the +10 ps step at tt. KLU was tried for the loop decks (17% less CPU on a 9.5 ns
deck) and dropped, because a settling run then stopped on a time step too small in the PFD where Sparse ran on.
A 25 ps largest step in the settling run saved 13% of its CPU and was not taken, since its figures could not be
checked against the 12.5 ps run in the time left.

**After the fix.** The clean-clone `.ci/run` passed (SIGNOFF OPEN) in 93 minutes: the spec check took
71.5 minutes, with the loop bench at 52 to 61 wall minutes a corner, and the planted faults 20.7 minutes. The
30-minute aim is still far off. What is left is the loop itself, 83 to 98 CPU-minutes a corner, of which the settling
run takes 37 to 43 and the ten transistor cycles 33 to 40.

## What a loop deck costs

Measured on a quiet machine, with the tt settling deck of that rehearsal cut to 2 ns (`rusage all`):

- ngspice spends 31.6 s expanding subcircuits and 8.6 s parsing before the first time step, on every run. Each kit
  MOSFET subcircuit carries every size bin of its model, so the 1,167 MOSFETs of the settling run bring about
  53,600 model cards. A copy of the kit's FET models cut to the bins in use brought the expansion to 9.7 s and left
  the analysis time as it was (19.6 s against 17.6 s). It was not adopted, since the header is signoff's.
- The time step costs device evaluation. A load of the settling run's matrix takes 4.4 ms, about 3.7 us a MOSFET,
  where a five-inverter ring on the same header takes 2.7 us a MOSFET. The dead-zone controller (348 MOSFETs), the
  pump (346) and the PFD (182) are most of it. The run takes about four iterations a time point.
- The time points are set by the circuit. The 408 ns settling run had 33,600 of them, 12.1 ps on average against
  its 12.5 ps cap, because the pump's pulser switches at 1.6 GHz. A 25 ps cap saved only 13%.
- Eight copies of the 2 ns deck side by side took 84 s of CPU each against 49 s for one alone, and their transient
  part 2.35 times as long. A CPU-bound Python loop lost only 20% the same way, so ngspice is bound by memory here,
  and a CPU-minute in CI is worth about half of a quiet one.

On a quiet machine the curve takes 6.35 CPU-minutes at tt, the settling run about 20 and the ten transistor cycles
about 18 (from a 12-cycle trial with both runs side by side). The loop bench at three corners is therefore at least
114 quiet CPU-minutes without the curve, about 230 at CI's load, which is the whole of 8 cores for 29 minutes. Its
longest run, the settling run, takes about 20 minutes alone and 35 to 40 in CI.

## Second fix

- The curve moved into `make curve` (the last step of `make params`), committed per corner with a digest of every
  circuit source. It took 12.7 to 15.0 CPU-minutes a corner in CI and sat in front of the settling run.
- Each loop deck is one ngspice process. It stops twice before the loop starts, places a calibration edge from the
  I crossing and the loop's first edge from the sampler's reading of it, and resumes
  (`doc/loop_bench.md`). The four placing runs a corner, each with its 40 s of set-up, are gone.
- The loop and blocks benches come first in `signoff/hydrel.toml`.

The clean-clone `.ci/run` on that tree passed (SIGNOFF OPEN) in 88 minutes against 93. Its spec check took 64.5
minutes against 71.5, and the planted faults 22.4. The
loop bench took 76.1, 71.4 and 84.0 CPU-minutes at tt, slow and fast (52.4, 49.5 and 53.4 wall minutes), of which
the settling run took 42.7, 40.1 and 45.3 and the ten transistor cycles 32.7, 30.5 and 38.0. signoff started the
loop at tt and slow 4 minutes into the check and at fast after 11, when a slot came free, and the fast loop ended
the check. Since each loop bench runs two ngspice processes in one slot, about eleven processes shared the 8 cores
for the first quarter of an hour.

The settling run is the floor. It cannot be split, since each cycle follows the last, and it took 40 to 45
CPU-minutes a corner under CI's load against about 20 alone. With the ten transistor cycles beside it, the loop
bench alone fills about a third of CI's 8 cores for 50 minutes at three corners. The specification asks for the
closed loop at each corner in CI, so the loop stays there, and `.ci/run` stays above 30 minutes on this machine
until a settling run costs less. The settling run's 1,167 MOSFETs are the whole core but the clock path, as the
two-run form asks.

## Parameters in the run

The model's parameters are now measured in the run by both model benches at every corner (`doc/model.md`,
Parameters from the run), which puts back the cost that the committed files had taken out. In the clean-clone
rehearsal of commit cd124b1 each bench spent about 21 CPU-minutes a corner on its fits, curve and loop gains, and
the `blocks` bench 8 more on the spur's two decks. Three changes keep the wall time down:

- the fits and the curve run side by side, the curve on the preset band of these circuits, and again on the fits'
  band only when they differ;
- in the `loop` bench the loop gains run beside the settling run and the ten transistor cycles;
- in the `blocks` bench the plant's runs and the noise and spur decks run side by side.

The spec check took 41.1 minutes against 55.6 on the last landing. The settling run and the ten transistor cycles
printed 15.5 and 12.4 CPU-minutes at tt against 36.1 and 29.1 in that landing's rehearsal, on the same loop
circuits. Why they cost less this time is not established, since that rehearsal also shared the machine with
`make loop-full`. The planted faults took 50.0 minutes against 16.4, because the filter fault reruns the whole
`blocks` bench, fits, curve and gains included, at every corner. `.ci/run` took 93.7 minutes in all.

## Runs side by side in the blocks bench

The planted filter fault reruns the `blocks` bench at every corner, and most of that bench's wall time was one
chain of the fits beside the curve, then the loop gains, then the noise budget's steps one after the other. The noise
budget now runs its steps side by side, each on one thread (Noise budget, Run time). The gain bench has a single
ngspice run, whose oscillator steps continue from the state that the placed edges leave, so nothing in it can run
beside the rest without changing its figures.

Two tt runs of `signoff sim signoff/hydrel.toml blocks --corner tt` (schematic), the first on the tree before the
change and the second with two runs at once, as this shared machine allows, gave these wall times from the run
folders' logs:

| Part | Before (`/tmp/citime/before`) | After (`/tmp/citime/after`) |
|---|---|---|
| fits beside the curve | 4.8 min | 6.0 min |
| loop gains | 8.2 min | 8.9 min |
| noise budget and spur | 10.2 min | 5.9 min |
| whole bench | 23.2 min | 20.8 min |

Every printed figure but the CPU minutes is identical, apart from the gain bench's figures on the pump's switch
currents, which are gone. The machine was busier during the second run, where the fits took 5.2 CPU-minutes against
4.0 for the same decks. The noise budget now ends with the lock state, whose three runs follow one another, so four
runs at once should not shorten it much further. What is left is the chain of fits, gains and lock state.

## Nine cores for the faults

`signoff` shares its cores among the faults, so on 8 cores each of the three faults got 2 and the filter fault ran
two corners of the `blocks` bench and then the third. `make signoff` now asks for 9, which gives each fault 3, so
the filter fault runs its three corners at once. In the clean-clone rehearsal of commit 559c7ad (extracted sampler
in the loop) the planted faults took 21.5 minutes against 50.0, the spec check 44.0 minutes, the sampler's own
configuration about 7, and `.ci/run` 70 minutes in all. The tree that landed after it has the sampler's schematic
back in the loop and no sampler configuration, and its own `.ci/run` was not timed.

## Both drawn blocks in the loop

With the extracted sampler and pump in every bench, the benches of the spec check take about 460 CPU-minutes over
the three corners, against 330 on the schematics, and the loop bench about 54 wall minutes a corner. In
`signoff run signoff/hydrel.toml --only spec` on commit 7f7acdc the spec check took 62.6 minutes, beside the drawn
blocks' own configurations and a few single decks. Those configurations, `signoff/sampler.toml` (10.7 minutes) and
`signoff/pump.toml` (15.3 minutes, 11.7 of them its planted fault), would add 26 minutes after the loop's run, so
`make signoff` now starts them first in the background, each into its own log under `build/`, runs the loop's
configuration, and prints their logs once it has ended; a missing exit code counts as a failure. The clean-clone
`.ci/run` rehearsal of commit b5e2320 took 90.4 minutes and exited 0: the loop's spec check 60.7 minutes, its three
planted faults 27.1 (3 of 3), and beside them the pump's configuration with its fault (13.8 minutes for the fault)
and the sampler's, both SIGNOFF PASS. That is three times the 30 minutes CI aims at.

## Past 120 minutes: more runs at once than the machine has cores

**Failure.** CI stopped a tree with the PFD's arming flip-flop at its 120 minutes, with the `blocks` bench unfinished
after its 90 at tt and slow. A clean-clone `.ci/run` of the same circuits and benches was stopped by hand after 82
minutes. By then the `blocks` bench at tt had spent 46 wall minutes on the fits beside the curve (16.6 and
18.8 CPU-minutes) and 35 more on the loop gains, still running; the `loop` bench at fast had not yet ended its
settling run; and `signoff/pump.toml`, beside the loop's configuration, had failed, its bench at tt unfinished after
its 30 minutes. Between 15 and 21 ngspice processes shared the 8 cores, with 20 of the 24 GB in use.

**Cause.** Too many runs at once for the machine. `signoff` runs nine bench-corner jobs at once, and the `loop` and
`blocks` jobs each run two to five ngspice processes (the fits beside the curve; the settling run, the transistor
cycles and the gains; the noise budget's four decks), with the drawn blocks' configurations beside them. A run then
costs far more CPU than alone: the first 12 ns of the tt curve deck took 99 s of analysis alone (151 s with its
set-up) and 314 s in the rehearsal, where eight copies of a short deck had taken 1.7 times their CPU alone (What a
loop deck costs, above). The same cut deck on the PFD before its arming flip-flop took 302 s beside it, so the
flip-flop costs about 4%. After the spec check, the planted filter fault reran the whole `blocks` bench, fits,
curve, gains and noise budget, at three corners.

**Fix.**

- The benches' own ngspice runs take a slot each, one a core (`HYDREL_NGSPICE_SLOTS` sets another count), shared by
  every bench and corner through file locks in `/tmp/hydrel-ngspice-slots`. A run waits for a free slot, the runs
  take the slots in the order in which they asked, and the system drops a lock when its holder ends. The plain decks
  that `signoff` runs itself come on top.
- `make signoff` runs the drawn blocks' configurations first, side by side on the idle machine, and the loop's after
  them.
- The planted filter fault now moves the `phase_margin_fits` row of the new `fit_model` bench: the phase-domain model
  at tt on the block fits alone, with the loop gains that they imply (the pump's conductance times the held slope
  times the pulse width; the band's static slope with no lag) and no deck on the core. On this tree it read 57.10 deg,
  and 24.70 deg on a copy with the fault's patch, in 13.3 CPU-minutes (`signoff sim`, schematic view with the drawn
  sampler and pump extracted). The locked `phase_margin` row still holds the margin on the core's own gains at every
  corner.

**First rehearsal of the fix.** The first clean-clone `.ci/run` with slots had them two fewer than the cores,
taken by whichever waiting run looked first. It shared the machine with `make close` at three corners from its 7th
to its 34th minute (an equal share of the cores, through the scheduler's session groups, for the first 11 minutes
of the spec check) and with single bench runs from its 101st minute. Build and unit tests took 6 minutes, and the drawn blocks'
configurations 23 (`signoff/sampler.toml` 9.7, `signoff/pump.toml` 19.6, both SIGNOFF PASS). In the spec check the
load stayed between 7 and 9 where it had been 15 to 21, and the plain decks ran about twice as fast (`osc` 14 wall
minutes a corner against 26). But the slots starved whole chains: the `loop` bench's fits at tt waited 15 minutes
for their first slot and 39 minutes for a 10-second comparator deck, and its settling run started 84 minutes into
the check; the `blocks` bench reached its model's runs at tt after 86 minutes and was stopped at its 90 at every
corner; and once the plain decks had ended, two cores stood idle while runs waited. The `loop` bench at fast took
135.9 CPU-minutes and 79.7 wall minutes.

**Second fix.** There is now one slot a core, and the runs take them in the order in which they asked: each waiting
run holds a lock on a numbered file, and only the oldest living waiter takes a free slot, so a bench whose decks
follow one another waits behind the runs that asked before each deck, not behind every run that polls. No
clean-clone `.ci/run` of this form has run to its end, so its CI time is not known.

## Past 120 minutes again: the drawn blocks first, and chains sent to the back of the line

**Failure.** CI stopped the tree of the second fix (one slot a core, taken in the order asked) at its 120 minutes.
What it printed ends in the spec check: the `blocks` bench at fast had not ended after its 90 minutes.

**Cause.** Two costs, each seen in the runs named here:

- `make signoff` ran the drawn blocks' configurations first. In the first rehearsal with slots they took 23
  minutes, on four to six of the 8 cores.
- A run that asked for a slot went to the back of the line, and so did each later deck of the same chain. The block
  fits ran eleven decks one after the other, and the `blocks` bench's noise decks waited for the gain deck, though
  they need only the fits.

**Fix.**

- The fits run their independent decks side by side (`benches/fit.py`): the comparator and both PFD decks start
  with the filter, and the sampler, pump, helper pump and divide-by-16 together once the bands' lock point is
  known. `signoff sim signoff/hydrel.toml fit_model --corner tt` read 57.10 deg as before, with the fits in 7.9
  wall minutes (schematic view with the drawn sampler and pump extracted).
- The `blocks` bench starts the noise budget's decks as soon as its fits are written, beside the curve and the gain
  deck, and only the budget's sums wait for the gains (`doc/noise_budget.md`, Run time). The lock state's first
  alignment takes the sampler fit's slope.
- `make signoff` runs the drawn blocks' configurations beside the loop's, two benches at a time each, each holding
  two slots (`benches/deck.py hold-slots`).
- A thread's later runs keep the place in the line of its first, and the unit tests take slots in folders of their
  own, since they had waited on a bench running beside them.
- The `loop` and `blocks` benches may run 115 minutes.

Rehearsals stopped by hand on the way showed the order of the line at work. With every deck of a chain sent to the
back of the line, the `blocks` bench's fits at tt ended 54 minutes into the spec check. With the `loop` bench's runs
put ahead of every other run (taken back), the `loop` bench held five and six of the eight slots from about 30
minutes in, and 50 minutes in the `blocks` bench at tt and fast had not started its curve.

**After the fix.** The clean-clone `.ci/run` of commit 2e38e8f passed (SIGNOFF OPEN) in 86.5 minutes, beside
`make close` at the lowest scheduling priority. `signoff` gave the spec check 76.4 minutes and the planted faults
7.5, and the drawn blocks' configurations ended SIGNOFF PASS 10 and 25 minutes into the spec check. The
`loop` bench set the end: its settling run and transistor cycles were written 21, 24 and 30 minutes into the spec
check at tt, slow and fast, and waited 13 to 22 minutes in line behind the `blocks` bench's gain and noise decks
before they started. In the last minutes of the spec check the `loop` bench at fast ran alone, with cores to spare. The
benches of the spec check took about 482 CPU-minutes (README, CPU time).
