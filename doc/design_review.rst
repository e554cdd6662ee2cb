Design review
=============

This table keeps the findings raised against the plan before any circuit was drawn, each with the failing case that
showed it, how the plan changed, and the test or run that covers the fix now. "Pending" means that the part which
will cover it is not built yet and stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Varactor across ``vdd - vctrl`` sits on the flat part of the kit's C-V curve. Kvco is twelve times higher at
       1.4 V than at 0.9 V and spreads 4.4 times over supply.
     - blocker
     - Varactors AC-coupled through MIM capacitors, gates biased from the vss-referred ``vvar`` in offset sections.
     - ``osc`` bench, every band at five ``vctrl`` points at all three corners (rows range_low, range_high,
       band_overlap, with Kvco printed per band). The bandwidth row at every corner is pending with the model.
   * - R2
     - Keep-if-at-least search leaves up to a whole step upward and ``cal_fail`` misses a 20 MHz residual.
     - blocker
     - Count c and c + 1, always count the final band, ``cal_fail`` at 15 MHz, ``vctrl`` back to 0.9 V before CLOSE,
       SEARCH again after 50 us without lock.
     - Logic bench cases at 0, 1/2 and 1 step above a band edge and with no reachable band, from each corner's
       tuning table (row logic_bench).
   * - R3
     - Pulse width from kit delay cells and a constant-gm CML swing move the loop gain outside calibration; the slow
       corner reaches 6.9 MHz crossover with 47.8 degrees of margin.
     - blocker
     - Pulse timed in quarter periods of the 1.6 GHz I/Q clock, replica-biased divider swing, 4,096-cycle gain counts.
     - ``pump`` bench (pulse width per code), ``div2`` bench (swing at 2.9 and 3.5 GHz). Pending: ``blocks`` bench
       and the bandwidth and phase_margin rows at every corner, now on the ``blocks`` bench.
   * - R4
     - A gate that passes only the excess of a long pulse lets the sampler balance the helper 2.5 to 4.1 ns out;
       6 of 64 starting phases stuck and read as locked.
     - blocker
     - Whole pulses longer than t_DZ pass and raise ``passed``, which sets ``en`` and restarts the N0 count; t_DZ
       exceeds I_sspd,max T_ref / I_fll by 20%.
     - ``pfd`` bench (whole-pulse gate, t_DZ), ``dzac`` bench (restart on ``passed``), ``make loop-region2``.
       Row lock_time with the model's 64 starting phases and 8 ``fb`` offsets (see also L8).
   * - R5
     - The 4.2 MHz figure was the crossover; the closed-loop bandwidth was 6.2 to 6.9 MHz.
     - major
     - Crossover 2.6 MHz with C1/C2 = 16 (5.5 kOhm, 46 pF, 2.9 pF); bandwidth now means the closed-loop -3 dB.
     - ``loop_filter`` bench (component values). Pending: bandwidth and phase_margin rows.
   * - R6
     - The mean of the last five cycles hid a 5.4 ps tail, the stuck state read 0 ps, and rising-edge timing jumped
       by 625 ps.
     - major
     - Error read from the held I sample and from unwrapped falling-crossing timing, void if ``com_q`` rose or a
       helper pulse passed.
     - Unit tests of the lock measurement (known step, sign, slow tail, wrapped crossing, garbled waveform) and the
       lock_typical row.
   * - R7
     - The divider flip-flops could start the helper outside its dead zone; a ladder tap left 13 to 20 ps.
     - major
     - ``div16`` reset released on a reference edge; the deck starts within 20 mV of the band's 3.2 GHz ``vctrl``.
     - ``div16`` bench (reset release), ``loop`` bench, which prints the starting ``fb`` offset and ``vctrl``. The
       offset came out at 1.09 ns (tt), 1.53 ns (slow) and 0.89 ns (fast), inside the dead zone but not within
       0.5 ns.
   * - R8
     - A pump left on during calibration phase-locks trial bands and skews the gain counts.
     - major
     - ``pump_en`` and ``fll_on`` low until CLOSE.
     - ``pump`` bench (no current with ``pump_en`` low), and the logic bench's check that the pump and helper stay
       off in every calibration cycle.
   * - R9
     - Coherent supply paths with peaking summed to 9.2 to 11.8 ps; junctions followed ``vdd`` with the tap there.
     - major
     - Tail source on top, filter and ``vvar`` referred to ``vss``, pushing held to 5 MHz/V, sampling clock within
       60 ps at slow.
     - ``sampler`` bench (clock delay), the fitted pushing of the oscillator, divider, buffer and sampling clock,
       and the supply_jitter row on the ``blocks`` bench.
   * - R10
     - ``loop`` repeated ``blocks`` and the run reached the tool's 30-minute limit.
     - major
     - ``loop`` runs only the tuning curve of its band and the deck; CPU time recorded.
     - The ``loop`` bench's ``minutes`` and the CPU time in the README. The 40-cycle deck alone takes about 45
       CPU-minutes a corner, over the 30 minutes, so the two-run form replaced it (L2).
   * - R11
     - The reference floor gives about 0.2 ps, not 0.1 ps.
     - minor
     - Budget carries 0.2 ps.
     - The noise budget's per-source table (``doc/noise_budget.md``) carries the floor as an assumed input.

Second review
-------------

Three more cases were raised later from the plan and the specification, without simulation. Each was checked here
with the shortest run that could show it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A band picked at -40 C loses lock as the die warms to 125 C, because the band is chosen once and TRACK only
       flags a later loss. Checked on the ``osc`` bench at tt with ``--at temp=-40,125``, with 40 fF estimated tank loads and
       ``vvar`` held at 1.2 V: band 7 drops 7.9 MHz at
       ``vctrl`` = 0.9 V, and its 3.2 GHz point moves from 1.11 V at -40 C to 1.30 V at 125 C, the very end of the
       range. The case holds.
     - major
     - Fixed with a temperature-following ``vvar`` (L5).
     - Own row ``temperature_drift`` on the ``osc`` bench.
   * - S2
     - No transistor run wakes the helper, so UP and DN crossed between ``pfd`` and ``fll_pump`` in the core, or
       ``ref`` and ``fb`` swapped at the PFD, pass every row, and the part never locks from a real band-search
       residual.
     - major
     - The ``helper`` bench runs the core's own helper wiring (``hydrel_helper``) with ``fb`` about 4 ns early and
       then late, at every corner, and requires ``passed`` and ``en`` to rise and ``vctrl`` to move the correcting
       way.
     - Row ``helper_direction`` of ``signoff/hydrel.toml``, with a planted fault that crosses UP and DN.
   * - S3
     - The helper's two rules hold at n = 8 only. At n = 12, I_sspd,max is 37.5 uA and the sampler can hold 2.34 ns
       from the PFD's zero, beyond t_DZ = 2.5 ns less its 20% margin. At n = 5 the helper gives 5 uA at 312 ps
       against a limit of 3.9 uA.
     - major
     - ``fll_pump`` takes ``tpul`` and carries 20 uA times n (100 to 240 uA, 160 uA at n = 8), so I_fll keeps a
       fixed ratio to I_sspd,max at every code.
     - ``fll_pump`` bench (current at tpul = 0, 3 and 7), and the model's check of both rules for n = 5 to 12 at every
       corner on the ``blocks`` bench (own row ``helper_rules``).

Review of the first loop
------------------------

The first closed loop was reviewed after it landed, and the logic, model and corners work carried the repairs.
The two-run form, the model and the logic also turned up five more cases (L8 to L12), which are kept here with
the same columns. Figures name their run in ``README.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The held I sample rests at +41 mV (about 8 ps) at tt, so current reaches ``vctrl`` every cycle and
       lock_typical reads 9.76 ps.
     - blocker
     - The ``balance`` bench found the pump's LVT pair at the divider's common mode starving its tail, so the PMOS
       halves out-ran it and the dump node sat 100 to 220 mV above ``vctrl``. The halves are now servoed to the
       tail through a symmetric amplifier, the pair is wider and the ``vctrl`` switch is split. The offset at tt
       fell from 1.84 to 0.23 uA and at slow from 5.40 to 0.86 uA. The case also showed that the first loop was
       still charging its filter at cycle 40 because it started 30 mV low.
     - Row ``balance_offset`` (own row, at most 0.2 uA), met at fast and pending at tt and slow with those figures
       (``doc/failure_vctrl_balance.md``). Three further attempts on the pump, the best at 0.236 and 0.376 uA and
       not yet committed, are in ``doc/balance_attempts.md``.
   * - L2
     - The 40-cycle transistor deck takes 45 to 51 CPU-minutes a corner.
     - blocker
     - The ``loop`` bench runs the settling run with the clock path as a fitted behavioural twin and ten cycles of
       the whole core in transistors, side by side. ``make loop-full`` keeps the 40-cycle deck.
     - Rows lock_typical, lock_corners, lock_transistor_count, lock_transistor_sign, power and model_agreement
       (``doc/loop_bench.md``).
   * - L3
     - The tuning-curve deck rebuilt the tank's loads by hand and started ``vctrl`` 25 mV low.
     - major
     - The clock path is its own level, ``hydrel_clock``, with a transistor and a behavioural definition of the
       same ports, and every loop deck instantiates ``hydrel_core``. The curve runs 18 ns past the oscillator's
       start-up drift (L10), and the start lands within about 1 mV of the 3.2 GHz point.
     - ``loop`` bench, which prints ``vctrl_start_offset_mv``.
   * - L4
     - Kvco fell from 69 to 29 MHz/V above 0.9 V, so the loop gain ran from 0.38 to 1.40 of nominal over the band
       and the worst bandwidth was 1.70 MHz.
     - major
     - One varactor section now spans the differential swing (gate on one side from ``vvar``, well on the other
       from ``vctrl``), so a single C-V bump covers 0.5 to 1.3 V. Local Kvco stays within 0.87 to 1.06 of the
       GAIN step's chord at every corner (``doc/kvco_attempts.md``).
     - Rows bandwidth and phase_margin on the ``blocks`` bench, worst over the band's ``vctrl`` range at the code
       that GAIN picks.
   * - L5
     - Band 7 at tt moved its 3.2 GHz point from 1.11 V to 1.30 V between -40 and 125 C.
     - major
     - ``vvar`` comes from a two-diode stack that falls about 0.96 mV/C, and the oscillator's tail current is held
       flat over temperature by a follower on ``vvar``. The osc bench now runs on the real bias cell.
     - Own row ``temperature_drift`` on the ``osc`` bench at every corner (``doc/failure_temperature_drift.md``).
   * - L6
     - The slow corner read 57.7 ps with the phase still moving at cycle 40.
     - major
     - Forced runs with ``vctrl`` held showed +5.3 uA at zero error against a pump gain of 35 nA/ps at slow, so no
       rest point lay inside the sampler's range. This is L1, and the pump change took the slow offset to
       0.86 uA.
     - ``doc/loop_slow_corner.md``, row lock_corners at slow, row ``balance_offset`` at slow.
   * - L7
     - With only the machine image's tools, ``make loop`` simulated for 43 CPU-minutes and then stopped on
       ``import matplotlib`` with no figure printed, since only ``.ci/run`` installed the Python packages.
     - major
     - ``requirements.txt`` lists the packages that ``model/``, ``benches/`` and ``tests/`` import. ``make deps``
       installs them and imports each one, and ``make loop``, ``make loop-region2``, ``make plots`` and
       ``make test`` depend on it.
     - Run here: in a new Python environment with no packages, ``benches/loop.py loop`` stopped at once on
       the missing import, and ``make deps`` installed the three packages and passed its import check.
   * - L8
     - In the model's lock sweep (16 MHz off, 64 phases, 8 ``fb`` offsets) 85 to 115 of 1,024 runs never locked.
       A sampler stable point just outside t_DZ let one pulse pass, the helper dragged the phase 117 ps, ``en``
       cleared after N0 cycles short of region II, and the sampler pulled it back.
     - blocker
     - While ``en`` is high, a PFD pulse longer than a release threshold of about 0.9 t_DZ raises ``passed``, so
       ``en`` clears only once the helper has pulled the phase well inside the sampler's hold range. The PFD
       switches a parallel resistor into each timer with ``en``, so the ratio tracks over corners.
     - ``pfd`` bench (``tdz_release_ns``), the model's lock sweep and its test of the chattering case, row
       lock_time (``doc/lock_time_attempts.md``).
   * - L9
     - ``cal_fail`` at 19 counts assumes 26 MHz band steps, but the bands step 24 to 37 MHz, so a 3.2 GHz point
       between bands can end in ``cal_fail`` although the varactor reaches it (16% of positions at slow on the
       first oscillator).
     - major
     - Not fixed. The limit is the plan's, and widening it is an architecture change still to be reviewed.
     - Logic bench case ``edge_half`` at slow, which records the case.
   * - L10
     - The oscillator runs 2 to 3 MHz fast for about 5 ns after start-up, from its AC-coupled bias nodes. A curve
       measured too early reads ``vctrl`` low, and a deck started from ``.ic`` follows the drift.
     - major
     - The curve's first point runs 18 ns. Most of the drift was the tank's kick about the wrong common mode
       (L11); with the kick about the measured common mode the curve puts the 3.2 GHz point 17 mV higher at tt,
       26 mV at slow and 12 mV at fast. The loop bench still prints ``transistor_startup_offset_mhz``.
     - ``doc/failure_oscillator_startup_drift.md``, row lock_transistor_sign.
   * - L11
     - In the ten transistor cycles ``vctrl`` sits 31 mV (tt), 37 mV (slow) and 22 mV (fast) below its ``.ic``
       start at the first edge, and the loop spends the ten cycles pulling it back, so the sign check reads 0 at tt
       and slow and the model, started from the sagged ``vctrl``, differs by 270, 308 and 161%.
     - major
     - The ``.ic`` kicked the tank about 0.80 V while it oscillates about 0.66 V, and the coupling capacitors moved
       that step's charge onto the wells (``vctrl``) and the varactor gates (``vvar``, 5 pF, about 100 ns to
       recover), so the frequency also drifted by 0.6 to 1.0 MHz over the ten cycles. Every transistor deck now
       kicks the tank about the common mode measured by the curve, holds ``vctrl`` until 2 ns before the loop's
       first edge, and places that edge in the same run from a calibration edge.
     - ``doc/failure_transistor_start_droop.md``, rows lock_transistor_sign and model_agreement.
   * - L12
     - With the start fixed, the model started from the ten transistor cycles' first error and ``vctrl`` falls
       faster than the transistors: at tt from +14.1 ps to 1.4 ps at cycle 10 where the transistors reach 5.4 ps,
       29% apart, and 21% at slow. The settling run's undershoot after the zero crossing (−6.0 ps at tt) is also
       about twice the model's.
     - major
     - Not fixed. The model's loop gain sits above the transistor loop's. Its pump gain is fitted with the held
       inputs driven from sources (``pump_gm`` in the parameter file), and the gain that the loop sees from a
       timing error to the charge on ``vctrl`` is not yet measured in the loop itself.
     - Row model_agreement, ``doc/failure_transistor_start_droop.md``.

Review of the model and corners work
------------------------------------

These findings were raised against the landing of the logic, the model and the corners, and the plan was revised
on the loop's measured gains (P1 to P5). The loop-gain work carries M1 to M4, the pulser of M6, M9 and M10, and the
parameters-from-the-run work carries the rest. Figures name their run in ``README.md`` and in the notes
named here.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Three transistor runs at tt follow the linear model only with the loop gain at 0.55 to 0.60 of the model's,
       so the bandwidth at tt is about 2.3 MHz.
     - blocker
     - The ``gain`` bench measures both gains in the core with the loop opened by its own controls. On the first
       circuits the charge on ``vctrl`` per picosecond at the I crossing was 0.80, 0.58 and 0.75 of what the block
       fits predict (tt, slow, fast), the slow loss being the pump's tail in triode (M4). On the repaired circuits
       it is 0.89, 1.01 and 0.83, and K_d · R is 10.70, 12.86 and 9.85 mV ns/ps, +20% and -8% about tt; what tt
       and fast still lose in the pair's conductance is not yet split. The oscillator's gain on the 10 ns scale is
       1.06, 1.07 and 1.05 of the static slope with a lag of 3.02, 3.58 and 2.56 ns. The model runs on the
       measured gains (M2). The loop's centre is moved onto them: the filter's R is 0.89 of before with C1 at 22
       units, so bandwidth and margin hold at every corner with the spread of K_d · R left as it is, and the
       settling run's lock error at fast reads 5.03 ps (``doc/failure_loop_centre.md``).
     - ``gain`` bench (``make params``, ``doc/failure_loop_gain.md``) and its tests; ``blocks`` rows bandwidth,
       phase_margin and lock_time, met at every corner; lock_corners, pending at fast; the loop rows.
   * - M2
     - The model's detector amplitude is the divider's swing, not the held slope, in the plant, the linear loop,
       the helper rules and the noise budget.
     - blocker
     - All four take the held slope and the charge per picosecond from the corner's gain file, and the oscillator
       gain with its lag.
     - Unit tests of the plant, the linear loop and the noise budget on gain files; rows bandwidth, phase_margin,
       lock_time, helper_rules, jitter (``doc/model.md``).
   * - M3
     - The comparison starts the model with a sampler error taken as a timing error, reads it back through
       another conversion, and mixes the two benches' signs.
     - blocker
     - One convention, positive with the oscillator behind, and one conversion through the held slope both ways.
       The transistor deck's oscillator drifts on its own after the deck's start (about -1.5 MHz/us at tt), which
       a loop gain of 0.6 imitates. The loop bench fits that drift to the deck's oscillator periods against the
       model's oscillator, and the plant carries it (``doc/failure_loop_gain.md``). Fast still misses, where the
       held sample's offset against the crossing moves by 2 ps between the first two loop edges.
     - Tests: the model's own response scores under 1% and one with half the detector gain over 20%; a drifting
       response scores under 1% with the drift carried. Row model_agreement (pending at fast).
   * - M4
     - The pump's tail is in triode at the slow corner's divider common mode (0.566 V), so its gain halves and the
       balance reads 0.86 uA at slow and 2.84 uA at the slow, low-resistance crossing.
     - major
     - Fixed. No NMOS pair fits the 0.29 V spread of the common mode over corners, so the pump now has a PMOS
       input pair on a PMOS tail from ``vdd``, folded by cascoded NMOS mirrors onto the steering nodes, with a
       replica feed for the PMOS halves and a servo that keeps its gain at 0.5 V (``doc/failure_pump_headroom.md``).
       The ``balance`` bench at GAIN's code reads 0.179, 0.148 and 0.292 uA at tt, slow and fast, the fast
       figure at ``vctrl`` = 0.5 V, near the PMOS steering switches' threshold (``doc/balance_attempts.md``).
     - Row balance_offset (met at tt and slow, pending at fast), attempts in ``doc/balance_attempts.md``.
   * - M5
     - The model's parameters come from committed files, blind to the simulated netlist.
     - major
     - Fixed. The ``blocks`` and ``loop`` benches each run the block fits, the preset band's curve on the whole
       core and the loop gains in the core at their own corner from ``$SIGNOFF_NETLIST``, and the model reads
       only those. The committed parameter files and their digests are gone (``doc/model.md``, Parameters from
       the run). With the pump's widths halved in a copy, the ``blocks`` bench's gains and rows moved.
     - Every model row; the run with halved pump widths in ``doc/model.md``.
   * - M6
     - CI takes 68 to 88 minutes; the pump's pulser toggles 14 TSPC stages at 1.6 GHz in every cycle.
     - major
     - The pulser's counting stages now precharge only while ``ref`` is high, through a series PMOS on each
       stage, so they sit idle outside that window and see the same clock edges as before. The start and widths
       stay within 3 and 6 ps at every corner and at the slow, low-resistance crossing, where the clock-gated
       attempt stalled. The pulser takes 0.63 mW at tt against 0.72 mW, a saving of 11 to 12%, because the
       squarers and clock nets still run in every cycle (``doc/pump_pulser_attempt.md``). The CI time is not
       fixed: measuring the parameters in the run adds the block fits, the curve and the gains to both model
       benches at every corner, and ``README.md`` gives each bench's CPU minutes, their sum, and how far the
       whole ``.ci/run`` is from 30 minutes and why.
     - ``pump`` bench (``power_mw``), the pulser's own power in Pump: windowed pulser, Figures (the bench no longer
       prints it, since an extracted pump renumbers the devices it read), and the CI time in ``README.md``.
   * - M7
     - A count that a reference stop stretched stands in GAIN.
     - major
     - Fixed. The counter marks a count that a stopped reference or ``fb`` interrupted, and the trials, the fine
       step and GAIN wait and count again, up to 31 times in a row before ``cal_fail``. STATUS bits 6 and 7 still
       report the stop. The watchdogs now see a reference stop after about 150 ns and an ``fb`` stop after 320 ns.
       With the reference held 3 us, 20 us into GAIN's 0.6 V count, the code now equals the run without the stop
       at every corner, where the logic before gave ``tpul`` = 7 against 3 (``doc/logic.md``, Results).
     - Logic bench cases ``ref_stop_gain`` and ``fb_stop_gain``, with ``ref_stop_search``, ``ref_stop_fine``,
       ``fb_stop_search`` and ``fb_stop_fine``; row logic_bench.
   * - M8
     - The fine step's fixed 19-count threshold rejects lockable bands at slow.
     - major
     - Fixed with P5's threshold. With 3.2 GHz between two bands the search no longer fails, and beyond the end
       bands the threshold keeps the accepted band within 0.60 to 1.25 V on the bench's tables. The preset band's
       3.2 GHz point swept from 0.5 to 1.3 V locks at every step and corner, including 0.60 and 1.25 V at slow,
       which ended in ``cal_fail`` before (``doc/logic.md``, Results).
     - Logic bench cases ``sweep_0.50`` to ``sweep_1.30``, ``edge_half``, and the ``fine_rule`` check in every
       case; row logic_bench.
   * - M9
     - The model continues each band's curve past 0.5 and 1.3 V, and lock-time starts land outside the varactor's
       range.
     - major
     - Curves held at their end values outside the measured range; starts outside it dropped and counted.
     - Unit tests of the held ends and the count; row lock_time.
   * - M10
     - At fast, 49 of 64 starts from -16 MHz settle at a standoff with a helper pulse in every cycle.
     - major
     - Those starts now need ``vctrl`` below 0.5 V and are dropped (M9). The helper rules run on the measured
       I_sspd,max, and the helper current now follows the divider's swing reference over the pump bias's
       resistor type (P3). Its unit is sized on the ratio measured in the core at every corner (P3).
     - Row helper_rules, met at every corner.
   * - M11
     - The spur reads one test cycle's charge and no kick-back through the divider.
     - major
     - Fixed on the schematic. The spur is the sum, as amplitudes in phase, of two printed terms: the ripple on
       ``vctrl`` with the edge where each cycle nets zero charge against the lock-state current, and the
       sampler's kick-back through the divider into the tank, from two copies of the clock path of which one
       sampler is clocked (``doc/noise_budget.md``). The ``blocks`` runs in ``/tmp/spur/run2``, ``run4`` and
       ``run3`` (schematic) give -91.8 and -101.7 dBc at tt, -88.1 and -86.9 dBc at slow and -102.5 and
       -93.3 dBc at fast, -89.4, -81.5 and -90.7 dBc in all.
     - Known-answer tests of the PM sideband, the crossing-time component, the sum in both orders and the held
       and free readings; row spur.
   * - M12
     - The README said that the divider adds no noise in band.
     - minor
     - Corrected: only a divide-by-32 is absent from the locked loop, and the divide-by-2's noise reaches the
       output in band (0.068 ps at tt in the budget).
     - ``README.md`` and ``doc/noise_budget.md``.
   * - M13
     - The clock-path fit, the comparison and the bandwidth sweep's worst have no known-answer test.
     - minor
     - Known answers for all three: a synthetic curve run with known delays, count, swing and output resistance,
       where a swapped I or ``fb`` edge gives a wrong answer; the model's own response from either sign of
       error; the sweep's worst point at either end, in both orders.
     - ``tests/test_clock_fit.py``, ``tests/test_loop.py`` (model comparison), ``tests/test_phase_model.py``
       (``worst_bandwidth``).
   * - M14
     - Bench scripts and the model share ``model/`` and import each other.
     - minor
     - Fixed. The bench scripts sit beside their decks in ``benches/``, and ``model/`` keeps the plant, the linear
       loop and the noise budget. The deck building that the scripts share is in ``benches/deck.py``, which
       imports no bench script, and no bench script imports another.
     - ``duplicates`` finds no copied block; the tests import each module on its own.

Review of the revised loop plan
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At n = 8 the tt loop gives 3.65 MHz, and a detector 20% low that GAIN cannot see gives 2.1 to 2.9 MHz.
     - major
     - GAIN aims n · Kvco at 8 x 57 MHz/V, the centre of the shared window of K_pd · Kvco on the model
       (``python3 model/phase_model.py --sizing``). The window is only about +-7.5% wide, so it needs P2. On
       the measured gains the filter's R was lowered to 0.89 (C1 22 units), and the sizing is run again on the
       ``blocks`` bench's parameter files in ``doc/failure_loop_centre.md``.
     - Tests of the sizing window and of GAIN's pick; rows bandwidth and phase_margin.
   * - P2
     - The tolerance must be on K_d · R, and the held slope is not regulated.
     - major
     - The divider's shaping loads are now gate capacitors, whose value moves against the resistor over
       corners, and its tails take a fixed current through the replica, so the held slope is 3.78, 3.79 and
       4.02 mV/ps at tt, slow and fast in the ``div2_slope`` bench (it was 4.22, 2.93 and 5.83), and the fit's
       sampler slope 4.53, 4.76 and 4.75 mV/ps. With the pump's g_m · R of 2.19, 2.25 and 2.00 the block fits
       put K_d · R within +8 and -4% of tt (``doc/failure_div2_swing_regulation.md``). Measured in the core it is
       +20% at slow and -8% at fast, because the pair loses 11% and 17% of its conductance in the core at tt and
       fast and none at slow (``doc/failure_loop_gain.md``); not yet repaired.
     - ``gain`` bench, ``div2_slope`` bench (``doc/div2_swing_attempts.md``); rows bandwidth and phase_margin.
   * - P3
     - I_fll = 20 uA · n breaks the weak-helper rule.
     - major
     - The helper pump's unit current is (vdd - vref) across a resistor of the constant-gm bias's type, with
       ``vref`` taken from the divider's ladder, so it follows g_m times the swing reference within -1.3 to +4.1%
       over corners (``doc/helper_current.md``). It is sized on an estimate of the new pump's gain in the core for
       about 6 I_sspd,max at tt. The rules need I_fll / I_sspd,max between about 5.3 and 8. The ``blocks``
       bench read 5.58 at tt and 4.40 at slow, because I_sspd,max in the core does not follow the fitted g_m
       (M1). RV is now L = 165 (16.5 uA a unit at tt), which centres the ratio over corners at 6.82, 5.38 and
       7.80 (``doc/failure_loop_centre.md``). The spread itself (1.45 over corners) is not repaired, so the
       margins at slow and fast are under 3%.
     - Row helper_rules.
   * - P4
     - Feeds fast enough for the static gain would load the tank below Q = 8.
     - major
     - The oscillator's gain and lag are fitted from the core and carried by the model. On the repaired circuits the lag is 3.02 ns at tt, 3.58 ns at slow and 2.56 ns at fast,
       over the plan's 3 ns at tt and slow; the gain is 4.6 to 7.2% above the static slope, never below it.
     - ``gain`` bench. Pending: ``varactor_feed_lag``.
   * - P5
     - The chip cannot know its corner for the ``cal_fail`` threshold.
     - major
     - Built. ``cal_fail`` is set when the kept band misses 4,096 by more than half the difference of the counts
       at c and c + 1 plus 2 counts, which gives 24.3 to 25.2 counts at slow, 20.8 to 21.5 at tt and 18.2 to
       18.5 at fast around the preset band on the bench's tables. A search that ends on band 15 compares bands
       14 and 15.
     - Logic bench cases ``threshold_inside``, ``threshold_outside``, ``miss_25_fastest`` and
       ``miss_25_slowest``; row logic_bench.

Schematic against extracted
---------------------------

The sampler and the pump are drawn (``layout/sampler.tcl``, ``layout/pump.tcl`` with ``layout/pump_pulser.tcl``;
``doc/layout_sampler.md``, ``doc/layout_pump.md``), and every bench and both loop runs now simulate their netlists
extracted by Magic, capacitance only. The sampler's estimated wire loads (10 fF on ``track`` and ``dummy``) and the
pulser's (6 fF on c0 to c3) left the schematics. The pulser needed larger squarers and flip-flop devices to work on
its drawn wiring (``doc/failure_pulser_extracted.md``), and the pump's diode and common-source nodes keep an empty
track on either side, which took 0.13 uA off its net current in the core (``doc/layout_pump.md``).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 42

   * - Figure at tt
     - Schematic
     - Extracted
     - Run
   * - Clock delay, ``ref`` to ``track``
     - 31.9 ps
     - 41.7 ps
     - ``signoff sim signoff/hydrel.toml sampler --corner tt``, with and without ``--schematic``, on the tree with
       the sampler's layout key and its schematic without its wire loads
   * - Held slope
     - -4.46 mV/ps
     - -4.41 mV/ps
     - same runs
   * - Kick-back on ``i_p``
     - 15.0 mV
     - 13.1 mV
     - same runs
   * - Held offset, zero input
     - 0.000 mV
     - 0.005 mV
     - same runs
   * - Pedestal
     - -2.1 mV
     - 0.7 mV
     - same runs
   * - Differential held sample during hold, 0.9 V, core
     - 0.3 mV pk-pk
     - 10.6 mV pk-pk
     - the balance bench's tt deck cut to ``vctrl`` = 0.9 V, schematic and extracted sampler; 0.87 fF from each
       input to its held node (``doc/layout_sampler.md``)
   * - Pump: g_m, zero-input current, power
     - 0.444 mS, -0.093 uA, 2.20 mW
     - 0.470 mS, -0.190 uA, 3.41 mW
     - ``signoff sim signoff/pump.toml pump --corner tt``, with and without ``--schematic``, and the whole
       ``signoff run signoff/pump.toml`` of the drawing
   * - Pump's pulse start after ``ref``
     - 1.91 ns
     - 2.64 ns
     - same runs
   * - Pump's net current at zero input in the core, 0.9 V
     - -0.04 uA
     - +0.17 uA
     - the cut balance deck, offset from the held sample averaged over the pulse (``doc/layout_pump.md``)
   * - balance_offset (tt, slow, fast)
     - 0.179, 0.148, 0.292 uA
     - 0.427, 0.317, 0.708 uA
     - ``balance`` bench; schematic from the clean-clone rehearsal of commit cd124b1, extracted from
       ``signoff run signoff/hydrel.toml --only spec`` on commit 7f7acdc
   * - Reference spur (tt, slow, fast)
     - -89.5, -82.2, -91.0 dBc
     - -77.2, -73.6, -79.9 dBc
     - ``blocks`` bench, same two runs
   * - Tank's kick at the start of the ten transistor cycles
     - not read in the schematic runs
     - 0.1000 V at tt and slow (operating point by gmin stepping), 0.0000 V at fast (by ngspice's transient op,
       which drops the ``.ic``)
     - ``loop`` bench of ``signoff run signoff/hydrel.toml --only spec`` on commit 7f7acdc
       (``doc/failure_sampler_in_loop.md``)

The CLOSE hand-over
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Enables rising before ``fb`` at CLOSE let the PFD take ``fb`` first, read it 8.5 ns early and pull
       ``vctrl`` down every cycle.
     - blocker
     - PFD armed on the next falling reference edge.
     - Row helper_close_asleep at every corner; ``make close``.
