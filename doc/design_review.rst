Design review
=============

The first findings below came from a review of the plan held before any design
work, with only the specification and the plan as input. A second set of cases
came later from reading the plan again. Each row gives the failing case, its
severity, what we changed (or why nothing), and the test or run that covers it.
Where the part is not built yet, the row names the step that will bring its
test, and the part stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - DR-1
     - The clock gate's CLK pulse with the enable latched high leaves GCLK the
       same before and after the pulse, so every width passes and both tables
       collapse to T/0.6.
     - serious
     - Every bench states the level its prepared output starts at and the
       level it must reach. A bench whose two levels are equal is refused
       before it is rendered, and a search is refused when the output already
       sits within the band of its expected level at the pulse start. The
       sg13g2_slgcp_1 benches that judge GCLK itself are not built yet.
     - ``tests/test_mpw.py`` (static and run-time refusal). The slgcp_1 test
       of differing high and low widths and the swap fault come with that
       cell.
   * - DR-2
     - The latch setup arc judged clock-to-Q push-out on a transparent latch,
       and hold and disabling arcs used ``meas ... when`` on an output that
       must not move, which prints an ngspice error.
     - serious
     - The pulse-width judge works on vectors (band membership and exits) and
       never uses ``when`` on a run that can fail. The constraint arcs are not
       built yet.
     - The constraint step brings per-arc tests on captured step lines.
   * - DR-3
     - OpenSTA times an ideal clock at slew 0 and extrapolates the table.
     - serious
     - Pulse-width grids start at 0.005 ns. The STA cases propagate the clock
       and set the port transition to an index point.
     - ``tests/test_sta.py`` library pulse-width case. It is an expected
       failure for now, because OpenSTA 3.1.0 applies a ``min_pulse_width``
       arc only at a pin that clocks a setup, hold, recovery or removal check,
       and the library has none yet (row ``sta:library_pulse_width``).
   * - DR-4
     - The dllrq_1 reset bench with GATE_N low restores Q after release at
       every width.
     - medium
     - The flip-flop reset bench holds D at the other value so that the clock
       path cannot restore Q. The dllrq_1 bench (latch held opaque) is not
       built yet.
     - The dllrq_1 cell step.
   * - DR-5
     - The planned CI sample needed several times its 15 minute budget.
     - serious
     - The sample is re-measured on the committed grids with no refinement,
       and its size is held by a counting test that uses the measured cost
       per transient of each cell.
     - ``tests/test_budget.py``; the step times of the last CI run are in the
       README.
   * - DR-6
     - One fixed stop time per deck made every search cost 51 to 84 s.
     - serious
     - Every transient stops at the pulse, both ramps and a settling window of
       20 times the relaxed delay measured in the first run of its search.
     - ``tests/test_budget.py`` (stop time of every step covers pulse, ramps
       and window).
   * - DR-7
     - 4 x 4 constraint grids cannot meet 5 ps between points.
     - serious
     - Not built yet. Constraint grids will start from the kit's seven slews on
       both axes.
     - The constraint step, with the unseen check on every 2-D table.
   * - DR-8
     - A transient that stops on ``Timestep too small`` prints no error, and a
       truncated trace could turn a fail into a pass.
     - serious
     - Every step line carries its end time and stop time, and the session
       fails on a short transient, an ngspice error, an abort, a singular
       matrix or non-monotonic verdicts.
     - ``tests/test_session.py`` (captured aborted log), ``tests/test_mpw.py``
       (non-monotonic verdicts).
   * - DR-9
     - A failed session left a stale fragment in ``lib/``, and the rebuilt
       check compared ``lib/`` with itself.
     - serious
     - The writer writes only under ``build/``. ``make lib`` copies a corner
       only when every session of it succeeded, and a failed cell gets its
       pending row. The rebuilt entries compare ``lib/`` with ``build/lib/``.
     - ``tests/test_failed_session.py``
   * - DR-10
     - The regression engine matched arcs by exact index point.
     - serious
     - Not built yet.
     - The regression step.
   * - DR-11
     - The feedback-length fault re-characterised a whole flip-flop inside
       signoff.
     - serious
     - Not built yet. The fault will re-measure a fixed list of master-latch
       points.
     - The regression step.
   * - DR-12
     - The ring oscillator had no library at sf and fs, and its node slews lie
       below the first index at ff.
     - medium
     - Not built yet.
     - The ring-oscillator step.
   * - DR-13
     - An output that glitched after reaching its value and recovered passed.
     - medium
     - The band is required from the first entry to the end of the window
       (no exit after the pulse start).
     - ``tests/test_mpw.py`` (glitching trace judged by ngspice itself).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R2-1
     - A flip-flop's four 7 x 7 constraint tables do not fit the CI sample, so
       those cells and the clock gate would never be written afresh in CI.
       Our measured cost of 0.39 core-seconds per transient for sg13g2_dfrbp_1
       (run lib/tt 2026-12-19T21:51:16Z) gives about 920 s for 4 x 49 searches
       of 12 transients, which confirms it.
     - serious
     - Not built yet. The rule that each sequential cell gets a short fixed CI
       grid, with sessions split by arc, is written into the pending rows of
       the constraint arcs and of sg13g2_slgcp_1. The two pulse-width cells of
       this slice fit the sample whole.
     - ``tests/test_budget.py`` for the present sample.
   * - R2-2
     - Reset measured only with CLK low misses the master latch. With CLK high
       and a stored 1, a reset pulse long enough for the slave can be too
       short for the master.
     - serious
     - Fixed. The RESET_B low pulse of sg13g2_dfrbp_1 is searched with CLK low
       and with CLK high (master holding 1), and the larger width is written.
       At 0.0186 ns the CLK-high state needs 97.8 ps against 88.7 ps with CLK
       low (run lib/tt 2026-12-19T21:51:16Z), so the plan's bench would have
       written a width too short by 9 ps. sg13g2_sdfbbp_1 gets the same pair
       when it is built.
     - The RESET_B table of ``lib/tt/sg13g2_dfrbp_1.lib`` and its kit
       comparison in the signoff report.
   * - R2-3
     - The 2-D unseen check samples only the end intervals and the centre,
       and refinement can stop with an interval still missing.
     - serious
     - For the 1-D pulse-width tables the check samples 0.3 and 0.7 of every
       interval, and a table that still misses a midpoint after its eighth
       addition fails its session. The 2-D rule (every interval of both axes,
       off the grid in both) is written into the pending row of the
       constraint arcs.
     - ``tests/test_unseen.py``; the 2-D check comes with the constraint step.
