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
     - Pending: logic bench cases at a band edge and with no reachable band.
   * - R3
     - Pulse width from kit delay cells and a constant-gm CML swing move the loop gain outside calibration; the slow
       corner reaches 6.9 MHz crossover with 47.8 degrees of margin.
     - blocker
     - Pulse timed in quarter periods of the 1.6 GHz I/Q clock, replica-biased divider swing, 4,096-cycle gain counts.
     - ``pump`` bench (pulse width per code), ``div2`` bench (swing at 2.9 and 3.5 GHz). Pending: ``blocks`` bench
       and the bandwidth and phase_margin rows at every corner.
   * - R4
     - A gate that passes only the excess of a long pulse lets the sampler balance the helper 2.5 to 4.1 ns out;
       6 of 64 starting phases stuck and read as locked.
     - blocker
     - Whole pulses longer than t_DZ pass and raise ``passed``, which sets ``en`` and restarts the N0 count; t_DZ
       exceeds I_sspd,max T_ref / I_fll by 20%.
     - ``pfd`` bench (whole-pulse gate, t_DZ), ``dzac`` bench (restart on ``passed``), ``make loop-region2``.
       Pending: lock_time row with the model's 64 starting phases.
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
     - ``pump`` bench (no current with ``pump_en`` low). Pending: the logic bench case.
   * - R9
     - Coherent supply paths with peaking summed to 9.2 to 11.8 ps; junctions followed ``vdd`` with the tap there.
     - major
     - Tail source on top, filter and ``vvar`` referred to ``vss``, pushing held to 5 MHz/V, sampling clock within
       60 ps at slow.
     - ``sampler`` bench (clock delay). Pending: ``blocks`` bench pushing figures and the supply_jitter row.
   * - R10
     - ``loop`` repeated ``blocks`` and the run reached the tool's 30-minute limit.
     - major
     - ``loop`` runs only the tuning curve of its band and the deck; CPU time recorded.
     - The ``loop`` bench's ``minutes`` and the CPU time in the README. The 40-cycle deck alone takes about 45
       CPU-minutes a corner, over the 30 minutes, so the two-run form is pending.
   * - R11
     - The reference floor gives about 0.2 ps, not 0.1 ps.
     - minor
     - Budget carries 0.2 ps.
     - Pending: the noise budget's per-source table.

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
     - Not fixed yet. The drift has to be budgeted and taken up by a temperature-following ``vvar`` or by more span
       at the top of the varactor range, which also flattens Kvco.
     - Still open, listed in ``signoff/pending`` as ``temperature_drift``.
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
     - ``fll_pump`` bench (current at tpul = 0, 3 and 7). The model's check of both rules for n = 5 to 12 at every
       corner is pending with the model.

Review of the first loop
------------------------

The first closed loop was reviewed after it landed. Only L7 is fixed so far; the others are open and their parts
are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The held I sample rests at +41 mV (about 8 ps) over cycles 25 to 40 at tt, so about 1.3 uA reaches
       ``vctrl`` every cycle and lock_typical reads 9.76 ps.
     - blocker
     - Not fixed yet. A ``balance`` bench is to find the source of the current.
     - Open, with lock_typical in ``signoff/pending``.
   * - L2
     - The 40-cycle transistor deck takes 51 CPU-minutes at tt, over the 30 minutes a corner.
     - major
     - Not fixed yet. The settling run with a behavioural oscillator and dividers and ten transistor cycles in
       lock are to replace it in CI.
     - Open, listed as ``two_run_form``, lock_transistor_count and lock_transistor_sign.
   * - L3
     - The tuning-curve deck rebuilds the tank's loads by hand, without the pump and comparators, and starts
       ``vctrl`` 25 mV low where 20 mV is allowed.
     - major
     - Not fixed yet. Every deck is to instantiate ``hydrel_core`` with the loop opened by its own controls.
     - Open. The rebuilt decks come with ``two_run_form`` in ``signoff/pending``.
   * - L4
     - Kvco is about 67 MHz/V, so the gain step sits at its smallest code, n = 5.
     - major
     - Not fixed yet. The model's bandwidth and phase-margin rows at every corner decide the circuit change.
     - Open, with the model rows.
   * - L5
     - The second review's case S1 (temperature drift of band 7).
     - major
     - Not fixed yet.
     - Open, listed as ``temperature_drift``.
   * - L6
     - At slow the loop reads 57.7 ps with the phase still moving at cycle 40.
     - major
     - Not fixed yet.
     - Open, with lock_corners.
   * - L7
     - With only the machine image's tools, ``make loop`` simulated for 43 CPU-minutes and then stopped on
       ``import matplotlib`` with no figure printed, since only ``.ci/run`` installed the Python packages.
     - major
     - ``requirements.txt`` lists the packages that ``model/`` and ``tests/`` import. ``make deps`` installs them
       and imports each one, and ``make loop``, ``make loop-region2``, ``make plots`` and ``make test`` depend on
       it. ``model/characterise.py`` imports matplotlib at the top, so a bench started directly with ``signoff
       sim`` also stops before its first simulation.
     - Run here: in a new Python environment with no packages, ``model/characterise.py loop`` stopped at once on
       the missing import, and ``make deps`` installed the three packages and passed its import check. ``.ci/run``
       installs them only through ``make test``, and its clean-clone run passed.
