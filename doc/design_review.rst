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
       sg13g2_slgcp_1 benches judge GCLK itself: the high pulse must give one
       whole GCLK pulse (through 90% of VDD and back under 10%), and the low
       pulse must let the latch take an enable that changed during the high
       phase, in both directions.
     - ``tests/test_mpw.py`` (static and run-time refusal, and the pulse
       verdict judged by ngspice itself); the slgcp_mpw_swap fault in
       ``signoff/slate.toml``.
   * - DR-2
     - The latch setup arc judged clock-to-Q push-out on a transparent latch,
       and hold and disabling arcs used ``meas ... when`` on an output that
       must not move, which prints an ngspice error.
     - serious
     - Every judge works on vectors (band membership, exits, and the level at
       the delay limit read with ``meas ... find ... at``). A ``meas ... when``
       runs only inside a passing run. The latch setup is judged on D to Q
       push-out against the transparent D to Q delay, and the latch hold on Q
       staying within 10% of its rail.
     - ``tests/test_constraint.py`` (captured step lines per arc kind, and no
       ``when`` outside a passing run in any rendered bench);
       ``tests/test_constraint_direct.py`` (the written sg13g2_dlhq_1 setup and
       hold in a plain testbench); the sg13g2_dlhq_1 tables in the kit
       comparison and the unseen check of ``reports/``.
   * - DR-3
     - OpenSTA times an ideal clock at slew 0 and extrapolates the table.
     - serious
     - Pulse-width grids start at 0.005 ns. The STA cases propagate the clock
       and set the port transition to an index point.
     - The library pulse-width case in ``tests/test_sta.py`` and
       ``tests/test_liberty.py``. OpenSTA 3.1.0 applies a ``min_pulse_width``
       arc only at a pin that clocks a setup, hold, recovery or removal check,
       so the case passes since the written library has D setup and hold.
   * - DR-4
     - The dllrq_1 reset bench with GATE_N low restores Q after release at
       every width.
     - medium
     - The flip-flop reset bench holds D at the other value so that the clock
       path cannot restore Q, and the dllrq_1 reset bench holds the latch
       opaque (GATE_N high) with Q at 1.
     - The RESET_B table of ``lib/tt/sg13g2_dllrq_1.lib`` and the summary
       report ``reports/characterize_lib_tt.md``.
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
       20 times the relaxed delay measured in the first run of a wide search.
       A seeded search has no relaxed run, so it uses 20 times a guessed delay
       (350 ps plus a quarter of the transition) that lies above every relaxed
       delay measured on the committed tables, and 20 times the delay of its
       first pass when that is longer.
     - ``tests/test_budget.py`` (stop time of every step covers pulse, ramps
       and window).
   * - DR-7
     - 4 x 4 constraint grids cannot meet 5 ps between points.
     - serious
     - Constraint grids start from the kit's seven slews on both axes and are
       refined per axis, at most eight additions each.
     - The unseen check of every setup and hold table, worst error per table in
       ``reports/unseen_lib_tt.md``.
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
     - Not built yet for the constraint arcs. Sessions stay one per cell and
       corner. The sample will name the arcs that it re-measures, and
       ``make lib`` will write the same subset as a committed sample library
       (rows DR-15 and DR-16 below). The six pulse-width cells fit the sample
       whole with the seeded search.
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
       written a width too short by 9 ps. sg13g2_dfrbp_2 and both asynchronous
       pins of sg13g2_sdfbbp_1 get the same pair. For the sdfbbp_1 SET_B pulse
       the CLK-low state sets the width (87.9 ps against 63.3 ps at 0.005 ns,
       run lib/tt 2026-12-19T23:41:45Z).
     - The RESET_B table of ``lib/tt/sg13g2_dfrbp_1.lib`` and its kit
       comparison in the signoff report.
   * - R2-3
     - The 2-D unseen check samples only the end intervals and the centre,
       and refinement can stop with an interval still missing.
     - serious
     - For the 1-D pulse-width tables the check samples 0.3 and 0.7 of every
       interval. A 2-D table is sampled on every interval of both axes twice,
       off the grid in both. A table of either kind that still misses a
       midpoint after its eighth addition on an axis fails its session.
     - ``tests/test_unseen.py``; ``tests/test_table.py`` (the 2-D list: every
       interval twice, off every index and every midpoint that refinement can
       try); ``tests/test_constraint.py`` (a missed midpoint past the eighth
       addition is recorded); ``tests/test_cli.py`` (a recorded miss fails the
       session).

Review of the seeded search and the CI sample
---------------------------------------------

The plan was changed before the slice that built the other four cells (a
seeded pulse-width search, the CI sample by arcs, the slgcp swap caught by
signoff alone, one cost per transient for every cell) and was reviewed once
more, with only the specification and the changed plan as input.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - DR-14
     - dfrbp_1 CLK high at 0.174 ns, seeded from the edge-limited 161.0 ps at
       0.0966 ns: a bracket of seed plus and minus q, clipped below at T/0.6
       (290 ps), has its lower end above its upper end, so 163 ps would pass
       and be written.
     - serious
     - The lower end is the larger of seed - q and T/0.6, the upper end the
       larger of seed and T/0.6, plus q. When the lower end is T/0.6 it runs
       first, and a pass there writes T/0.6 as edge-limited after one
       transient per state.
     - ``tests/test_seeded.py`` (the DR-14 bracket by hand, and the same point
       in ngspice: 290 ps after one transient per state);
       ``tests/test_mpw_direct.py`` (a seeded edge-limited latch point).
   * - DR-15
     - A flip-flop's four 7 x 7 constraint tables cost about 2352 transients
       in its one session, so no sequential cell would fit the sample whole.
     - serious
     - Not built yet, because the constraint arcs are not. The sample will
       name arcs per cell and be written as a committed sample library with
       its own sign-off configuration. The pulse-width tables alone fit whole:
       the sample holds all six cells.
     - ``tests/test_budget.py``; the pending row of the constraint arcs.
   * - DR-16
     - The seeded search had no fixed transient count: a wrong seed walked
       down by doubling, up to 30 transients, so the counting test was either
       unsound or useless.
     - serious
     - A state that passes at the lower end lies below the bracket and stops.
       A wrong seed sends the whole point to the wide search. Each round
       carries a cap: its points at their seeded count plus a quarter of its
       points run again wide, at least one. A round at its cap fails and names
       the points that fell back.
     - ``tests/test_seeded.py`` (seeds 10 ps high and 10 ps low give the wide
       width; a round one transient short of its need fails and one at its
       need passes); ``tests/test_session.py`` (the cap message).
   * - DR-17
     - Only sg13g2_dfrbp_1 was priced at the slowest machine, so a cheap cell
       would be under-priced by up to 2.56 times once it joined the sample.
     - serious
     - Every cell's cost is measured in one run, and all of them are scaled by
       the ratio of the slowest cost seen for sg13g2_dfrbp_1 on any machine to
       its cost in that run.
     - ``tests/test_budget.py``; the CI step times in the README.
   * - DR-18
     - Rejected premise: if signoff's pulse point were edge-limited, swapped
       slgcp tables would be equal there.
     - none
     - None needed. signoff judges the 0.005 ns point, where our widths are
       set by the cell: 62.5 ps high and 103.4 ps low (run lib/tt
       2026-12-19T23:41:45Z), which differ by 40% of the larger. signoff 1.6c
       simulates only the low pulse of this pin; the high pulse has a stand-in
       of our own (row ``signoff:slgcp_clk_high_pulse`` in
       ``signoff/pending``).
     - The slgcp_mpw_swap fault in CI; ``tests/test_slgcp_direct.py``.

Review of the built seeded search and CI sample
-----------------------------------------------

The slice that built the four cells changed the plan in a few places: the
seeded search's settling window, the transient cap, an unseen check that
brackets each point in CI instead of searching it, a sample of all six cells,
and the clock gate's high-pulse verdict. These changes were reviewed once, with
the specification, the plan and the code as input, and the logs of the runs
below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - RV-1
     - The machine factor 1.27 was taken from the cost of sg13g2_dfrbp_1 in
       two runs of different transients (1.0 core-s on the slowest machine in
       a wide ``make lib``, 0.79 here in a wide sample).
     - serious
     - Checked on identical transients. The 332 transients of the wide
       sample of sg13g2_dfrbp_1 took 261.7 core-s on this machine and
       120.5 core-s on the machine of the first slice, a ratio of 2.17,
       against 2.56 from that machine to the slowest seen. The factor from
       identical transients is therefore 1.18, and we keep the larger 1.27.
       The review had taken the 0.39 core-s of the first slice for this
       machine.
     - ``configs/sample.toml``; the CI step times in the README.
   * - RV-2
     - The costs per transient came from a run whose settling window used the
       old delay guess, and the new guess makes a transient at a small slew
       about 20% longer.
     - serious
     - Fixed. The costs are those of the sample run and of the unseen check
       on it, both with the present decks (run sample/tt
       2026-12-20T00:00:45Z).
     - ``tests/test_budget.py``
   * - RV-3
     - A refinement midpoint is added only when interpolation misses it by
       more than half the bound, twice the seeded bracket, so every addition
       falls back. In run lib/tt 2026-12-19T23:41:45Z, dllrq_1 refine2 had 4 of
       4 points fall back against a share
       of 1 point, and the cap would have stopped the session had they been
       cell-limited.
     - medium
     - Fixed. A refinement round allows every point to fall back.
     - ``tests/test_refine.py``
   * - RV-4
     - The delay guess has no corner term. The kit's slow to typical ratio of
       CLK to Q is about 1.5, so at ss the relaxed delay would be about 1.36
       times the guess and the first transients of a seeded search would
       settle for less than 20 relaxed delays.
     - medium
     - Not needed at tt, where the largest relaxed delay is 0.93 of the guess
       (sg13g2_dfrbp_2 RESET_B low at 0.6408 ns, ``reports/search_lib_tt.md``).
       The corner rows of ``signoff/pending`` carry the rule that the guess
       must be checked the same way before a corner's library is written.
     - ``python -m slate searches`` at each corner.
   * - RV-5
     - The clock gate's high-pulse verdict also asked the latch node int_GATE
       to stay within 10% of VDD, but GATE stays high through the bench, so
       the latch input never changes and the clause could never fail.
     - medium
     - Fixed by dropping the clause. The bench measures the NAND and output
       inverter that make GCLK, which ``doc/method.rst`` says beside the
       shipped 230 ps.
     - ``tests/test_mpw.py`` (pulse verdict); ``tests/test_slgcp_direct.py``.

The review found sound: the budget counts, which it recomputed with its own scripts for
sg13g2_sdfbbp_1 and sg13g2_dlhq_1 from the committed libraries; the check
bracket, whose ends are the exact inverse of the bound; the seeded sample,
within 0.1 ps of the committed widths with no point falling back; and the joint
clear and preset run.

Review of the corner slice
--------------------------

The slice that adds ss, ff, sf and fs changed the plan in four places: the
settling window now follows the first measured delay down as well as up, the
delay guess has a corner factor, the CI sample names the corners of each cell,
and the sample's fault builds install only tt. A review agent that had no part
in the slice worked cases through the diff. Its input was the specification,
the plan, the issue, the code, and the logs of a scratch wide search at three
slews and of the running ``make lib``. CR-11 and CR-12 came from runs of the
slice itself.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - CR-1
     - With sg13g2_dfrbp_1 and sg13g2_slgcp_1 added at ss and ff, the sample
       priced at 943 s against its line of 900 s and the unseen check at
       711 s against 480 s, with every session in one pool. The ss costs were
       also too low: an edge-limited check transient at ss took 2.16 core-s
       against 1.20 at tt, because the corner factor of 2.0 doubles the guess
       window that such a transient runs at. These figures come from the
       review's own pricing and a scratch run of 24 transients, not kept.
     - serious
     - Measured, then the plan's lines moved. The ss factor came down to
       1.5, which still leaves every relaxed delay of run lib
       2026-12-20T04:51:06Z at 0.87 of the guess or less. The sample and its unseen check were run at all three
       corners and priced at their own costs (``configs/sample.toml``), which
       gave 1167 s and 912 s on two cores. A whole ``signoff run`` at five
       corners, faults included, took 706 s on the same loaded machine (a
       run on 2026-12-20 from the uncommitted slice, not kept). The
       sample's line goes from 15 to 20 minutes, the unseen check's from 8
       to 16, and signoff's from 25 to 15, so the steps still add up to 60
       minutes with the regression sample and the ring oscillator at 6.
     - ``tests/test_budget.py``; the CI step times in the README.
   * - CR-2
     - ``make lib`` installed a corner before the summary and the unseen
       check had judged it, so a corner whose relaxed delay reached the
       guess, or whose unseen point missed, stayed in ``lib/``.
     - medium
     - Fixed. ``make lib`` runs the summary and the unseen check before
       ``install``, and stops at the first that fails.
     - ``Makefile``; ``tests/test_cli.py`` (exit status of the summary).
   * - CR-3
     - The summary took relaxed delays only from points searched wide, which
       in ``make lib`` are the first point and the fallbacks. The scratch run
       had larger ratios at 0.6408 ns than at 0.005 ns (ss
       sg13g2_dfrbp_1 RESET_B 1.07 against 1.22), so a table could pass at
       its first point and reach the guess further on.
     - medium
     - Kept. The proposed fix, counting edge-limited points too, fails on the
       full library (run lib 2026-12-20T04:51:06Z): where the cell limit lies just under T/0.6 the delay at
       T/0.6 is pushed out (tt sg13g2_dfrbp_1 RESET_B low, CLK high, at
       0.0966 ns: 490 ps, 1.31 of the guess, against at most 0.83 at any
       point searched wide at tt). The wide points of ``make lib`` are the
       first point and every fallback, which includes each refinement
       midpoint that joined the grid, and the scratch run covered 0.6408 and
       2.5074 ns.
     - ``tests/test_corners.py`` (relaxed ratio, edge-limited point left
       out)
   * - CR-4
     - ``install --config configs/sample.toml`` without ``--corners``
       replaced the committed six-cell ss and ff libraries with two-cell ones
       and deleted the other fragments. Only the fault builds' ``--corners
       tt`` kept this out of CI.
     - medium
     - Fixed. ``install`` refuses a corner that ``cells_at`` narrows, and
       refuses ``--cells``.
     - ``tests/test_cli.py`` (install refused)
   * - CR-5
     - The comment on the corner factors claimed a scratch run of every table.
       That run covered the CLK tables of the two dfrbp cells at fs and no
       sg13g2_sdfbbp_1 at sf.
     - medium
     - Fixed. The factors are now justified by the summary of the full
       library at each corner, and the comment says so.
     - ``reports/characterize_lib_CORNER.md`` (delay column)
   * - CR-6
     - One failed session of the 30 stops ``make lib`` before ``write``, so
       the other corners are not installed either.
     - minor
     - Kept. A run with a failed session is looked at before anything is
       installed, and ``install --corners`` installs the good corners by
       hand. The plan's rule, that a corner is copied only when every one of
       its sessions succeeded, still holds.
     - none
   * - CR-7
     - ``reports/corners.csv`` began with a comment line, so a plain CSV
       reader took it for the header.
     - minor
     - Fixed. The CSV holds only its header and rows, and the Markdown beside
       it names the command that writes both.
     - ``tests/test_corners.py`` (reports written)
   * - CR-8
     - Nothing failed when the first point of a table was edge-limited,
       which the issue forbids at ff and -40 C.
     - minor
     - Fixed. The summary fails on it at every corner.
     - ``tests/test_cli.py``
   * - CR-9
     - The new exits had no test just past their limit.
     - minor
     - Fixed. A relaxed delay at the guess fails and 0.1% under it passes.
     - ``tests/test_cli.py``
   * - CR-10
     - signoff/pending still listed the four corners as not built.
     - minor
     - Fixed when their libraries landed.
     - ``signoff/pending``
   * - CR-11
     - The unseen check of the ss library failed its sg13g2_sdfbbp_1 session:
       a wide transient of SET_B low at 0.042 ns stopped at 13.455 ns with
       "Timestep too small" at exactly that time. The quiet steps of 10 ps
       had ended a few ulps short of the stop time, and ngspice 45 aborts the
       last step of 1.25e-23 s. In a scratch deck with that transient alone
       (not kept), stop times 1 ps apart failed 26 times in 300, every one on the 10 ps grid of the quiet steps.
     - serious
     - Fixed. The pulsed source gets a breakpoint 3.3 ps before the stop
       time, so the last step is never that short (none of the same 300
       failed). The session check still fails on any "Timestep too small".
     - ``tests/test_last_step.py`` (the abort reproduced on
       sg13g2_dlhq_1, and the breakpoint that cures it)
   * - CR-12
     - CI under ``taskset -c 0,1`` started all ten sample sessions at once on
       two cores, because the pool counted the machine's eight cores. The
       counting test assumes two sessions at a time, taken in order.
     - minor
     - Fixed. The pool counts the cores that the process may run on.
     - ``tests/test_cli.py`` (cores)

The review found sound: the window rule, traced through every stage, and
the widths of six tables run with the old and the new deck at ff, ss and tt,
which agreed exactly while the new deck took 50 to 70% less core time; the
seeded brackets at ss, which closed with two to four fallbacks a round; the
session order and the two-core pricing; the fault builds; the header of each
corner; and the corner table's arithmetic.

Review of the setup and hold slice
----------------------------------

The slice that adds D setup and hold at tt changed the plan in several
places: the flip-flop hold bench, the seeds of a ``make lib`` grid, the
refinement of a 2-D table, an aborted transient that runs again, the sample
library with its own sign-off configuration and sub-tables, a table left out
when it misses its bound, and the budget lines. SH-1 to SH-4 and SH-7 came
from runs of the slice on scratch grids that were not kept. A review agent
that had no part in the slice then worked cases through the diff, with the
specification, the plan, the issue and the scratch logs as input, and
reported the rest.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - SH-1
     - The flip-flop hold was judged on a Q that already held the old value,
       as the plan's table gave it. The sg13g2_dfrbp_1 hold_rising
       rise_constraint at D 0.0186 ns and CLK 0.0966 ns came out at -72.0 ps.
       signoff's own bench, which starts from the other Q, still failed at
       -66.0 ps. Such a hold passes while the master is already taking the
       new value.
     - serious
     - Fixed. A flip-flop hold starts with Q at the new value, and passes when
       Q takes the old value with CLK to Q at most 10% above its relaxed value,
       the setup rule with the other value. The same point then gave
       -26.9 ps. signoff's bench worked at -20.9 ps and was disturbed at
       -46.9 ps, so its hold item passed. The latch hold keeps the plan's rule,
       because a transparent latch holds D's old value until it closes.
     - ``tests/test_constraint.py`` (bench table); ``tests/test_constraint_direct.py``
       (flip-flop hold in a plain testbench); the hold items of signoff's arcs
       check in CI.
   * - SH-2
     - A grid point seeded with its neighbour's value and the pulse-width span
       of 1.25 ps falls back to the wide search almost everywhere, because
       neighbouring setup values differ by 10 to 150 ps.
     - medium
     - Fixed. Inside a ``make lib`` script a point is seeded by extending its
       neighbours: left + up - diagonal inside the table, with a quarter of the
       sum of both steps from the diagonal as its span, and a line along the
       first row and column, with half the step that the line adds. The
       second point of a row or column takes its neighbour with 10 ps. The CI
       sample keeps the committed value and 1.25 ps.
     - ``tests/test_constraint.py`` (seed expressions by hand); transients per
       search and fallbacks in ``reports/characterize_lib_tt.md``.
   * - SH-3
     - Refining a 2-D table by searching every interval midpoint along every
       index value of the other axis costs 84 searches per 7 x 7 table before
       any addition, more than the grid itself.
     - medium
     - Fixed. A midpoint is only checked, at the interpolated value minus and
       plus half the bound (two transients, no bisection). A whole new row or
       column is searched only where a check misses, and every point of it may
       fall back to the wide search within the round's cap, because each lies
       where interpolation missed (found by the review agent: a scratch round
       had 21 of 32 points fall back against a cap that allowed 8).
     - ``tests/test_constraint.py`` (refinement bookkeeping); the unseen check
       of every table.
   * - SH-4
     - The first scratch run read the script scalar ``q`` as the waveform of
       node Q, because ngspice finds a name in the plot of the last transient
       first. The span of a seeded bracket became a vector. The pulse-width
       script had a scalar of the same name, which was harmless only because
       it was set and read with no transient in between.
     - serious
     - Fixed. The scalar is named ``span`` in both scripts.
     - ``tests/test_script_names.py`` (no script scalar is named like a port of
       any cell).
   * - SH-5
     - signoff judges every cell of a configuration at every one of its
       corners, and the sample holds two cells at ss and ff, so one sign-off
       configuration could not judge the whole sample library.
     - medium
     - ``signoff/sample.toml`` has tt as its only corner, with all six cells.
       Its ``[[rebuilt]]`` entries compare every sampled fragment, ss and ff
       included, with ``lib/sample/``, whose values equal the full library's,
       and ``signoff/slate.toml`` judges the full ss and ff libraries.
     - both ``signoff run`` steps of ``.ci/run``.
   * - SH-6
     - With the four sampled setup and hold tables whole, the sample priced
       at 1859 s against its line of 1200 s on 7 x 7 grids and 2502 s on
       10 x 10 grids, where the sg13g2_dfrbp_1 session alone took 1662 s (the
       review agent's pricing with the project's own counting code).
     - serious
     - The sample re-measures each named table at four index values of both
       axes (0.0186, 0.174, 0.6408 and 2.5074 ns), and ``make lib`` writes the
       same sub-tables to ``lib/sample/``. The committed tables keep their
       whole grids, and the CI unseen check holds the whole committed tables
       to 5 ps.
     - ``tests/test_budget.py``; ``tests/test_cli.py`` (sample library).
   * - SH-7
     - About one transient in 3000 still aborted with "Timestep too small", at
       the breakpoint 3.3 ps before its stop time (CR-11). A scratch run of
       sg13g2_dlhq_1 failed its session this way after some 2500 transients,
       and a whole ``make lib`` at tt would have lost several sessions.
     - serious
     - Fixed. A setup or hold transient that ends more than 1 ps short of its
       stop time runs again, up to twice, with the stop time 1.37 ps later,
       and its trace is never judged. The abort message passes the session
       check only when the next result line says that the transient runs
       again. The session check of every step line now asks for the stop time
       within 1 ps, because a relative 1e-4 let a transient longer than 33 ns
       end at the breakpoint unseen.
     - ``tests/test_last_step.py`` (the abort on that point, run again; the
       message before and not before a retry).
   * - SH-8
     - A table over its bound stopped ``make lib`` before the install, so no
       tt table was installed, while the specification leaves such a table out
       and lists it by name with its error (review agent).
     - medium
     - Fixed. ``make lib`` runs the unseen check with ``--leave-out`` before
       ``write``. A table that misses is left out of the written library, and
       stands in ``signoff/pending`` as ``arc:CELL/CORNER/TABLE`` with its
       error. In CI a miss still fails.
     - ``tests/test_leave_out.py``
   * - SH-9
     - A flip-flop's relaxed run changed D at the D slew of whichever point of
       a round asked for it first, which moved the relaxed CLK to Q delay by up
       to 0.36 ps between ``make lib`` and the sample (review agent).
     - minor
     - Fixed. The relaxed run of a flip-flop changes D in 18.6 ps whatever the
       point.
     - ``tests/test_constraint.py``
   * - SH-10
     - The plain testbenches of both holds fail at the written value. The
       latch hold sits where Q's glitch grows from 0.03 V to a full flip within
       4.6 ps of offset, and the 10 ps step of the characterisation resolves
       that region 3 ps early: sg13g2_dlhq_1 hold_falling rise_constraint at
       (0.0966, 0.0186) ns is -122.56 ps, and the testbench with a 2 ps step
       passes at -119.5 ps and fails at -120 ps. The sg13g2_dfrbp_1
       hold_rising fall_constraint there is -54.63 ps, where the testbench
       fails, and it passed from -54.40 ps with a 5 ps step. Both setups pass at the written
       value.
     - medium
     - Not fixed in this slice. A 2 ps step would put about five times as many
       time points in the quiet window of every hold transient (not run). Both
       cases are strict expected failures, and the figure stands in
       ``signoff/pending`` (``arc:hold_step``, replaced by
       ``arc:written_margin`` when the library was built again for DR-22).
     - ``tests/test_constraint_direct.py``
   * - SH-11
     - With the four sampled sub-tables the sample priced at 1240 s on two
       cores against its line of 1200 s, and its unseen check at 958 s against
       960 s, at the costs measured with the new sessions.
     - medium
     - The sample's line goes from 20 to 21 minutes and signoff's from 15 to
       14, for its two runs, so the lines still add up to 60.
     - ``tests/test_budget.py``; the CI step times in the README.

Repairs from the third review
-----------------------------

Main at 543d863 was then tried as a new user would try it, from a fresh clone.
These cases touch no value of the written tables, except that the breakpoint of
TR-3 moves some capacitances by one unit in their sixth printed digit (at most
1e-5 relative, in a scratch run of the capacitance and joint clear and preset
blocks of three cells before and after the change, not kept). The committed
libraries were not measured again for it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - TR-1
     - ``tests/test_table.py`` held a strict expected failure that stood on no
       list: with the axes swapped, the 2-D unseen points put other
       coordinates on each axis, because only index_2 was taken in reverse in
       the second pass.
     - minor
     - Fixed. The second pass takes the longer axis in reverse (index_2 when
       both are as long), so each axis gets the same coordinates whichever is
       named first. Tables whose index_1 is the longer get new unseen points
       in their second pass. ``reports/unseen_lib_tt.md`` was made with the
       old points, and none of the four tables of the CI sample changes.
     - ``tests/test_table.py`` (both orders on four grids, and a hand-worked
       order with index_1 the longer)
   * - TR-2
     - ``make unseen`` on the CI sample wrote ``reports/unseen_sample_*.md``,
       which no commit holds, so every run left untracked files.
     - minor
     - Fixed. A configuration that re-measures a committed library
       (``grid_from``) writes its reports under ``build/reports/``.
     - ``tests/test_cli.py`` (sample reports stay under build); ``git status``
       after the CI run of this slice
   * - TR-3
     - The capacitance and joint clear and preset blocks stopped at fixed
       times with no breakpoint before the stop and no rerun, the hazard of
       CR-11 and SH-7, found by reasoning.
     - medium
     - Fixed. Both have the breakpoint 3.3 ps before the stop and run an
       aborted transient again, as the setup and hold scripts do.
     - ``tests/test_last_step.py`` (a real abort in each block, run again, and
       the log rules)
   * - TR-4
     - ``slate/corners.py`` read results files with a reader of its own, laxer
       than the Liberty writer's.
     - minor
     - Fixed. It reads them with ``liberty.read_result``. The corner table
       still lists a pulse-width table that the unseen check left out of the
       written library, because it reports what was measured.
     - ``tests/test_corners.py`` (whole results files, and each refusal)
   * - TR-5
     - ``make lib`` printed points done per session but no totals, so a run of
       hours gave no sense of how far it had come.
     - minor
     - Fixed. Each point line also gives the run's points done of those
       planned, and its transients so far.
     - ``tests/test_progress.py``

Review of the time step and the latch preparation
-------------------------------------------------

The plan was changed before this slice: the step of every transient is chosen
by a convergence study, latch benches open 3 ns before the closing edge, and a
session's memory stays flat. The study, the memory rule and the 3 ns
preparation were built first, and the library was then built again at all five
corners with the study's setting and the 3 ns latch benches (run lib of
2026-12-20 started at 21:14 UTC).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - DR-19
     - A loosened reltol under a lifted step makes a latch hold's verdicts
       non-monotonic in offset, which no bracketing search can see, so a
       search writes a value several ps on the unsafe side.
     - serious
     - Fixed. ``python -m slate study`` sweeps every study point in 0.5 ps
       steps over 10 ps either side of its value under each candidate, and a
       setting passes only with no fail above a pass. Of seven candidates
       only trap with the default tolerances and a 5 ps step passes, and both
       configurations take it. ``config.load`` refuses a setting that the
       study's report does not pass. The review's case, trap with reltol 1e-3
       under a 100 ps step, shows eight sweeps with a fail above a pass.
     - ``reports/study.md`` (the study of 2026-12-20, finished at 23:32 UTC);
       ``tests/test_study.py`` (the sweep's offsets, monotonic verdicts in
       both orders, the 0.5 ps limit just either side); ``tests/test_setting.py``
       (a setting not run, one 0.1 ps off, one failed, a missing or garbled
       report)
   * - DR-22
     - Latch benches start transparent from the operating point, where a
       floating node starts low and moves the sg13g2_dlhq_1 hold to the
       unsafe side.
     - serious
     - Fixed. The latch benches open the latch at 0.1 ns and start the judged
       edges 3 ns later, and a latch's relaxed run takes the same
       preparation. Under the study's reference the hold_falling
       rise_constraint at (0.0966, 0.0186) ns is -121.82 ps from the
       operating point and -119.71 ps opened 3 ns ahead. The library now
       writes -119.67 ps there, which the plain testbench passes.
     - ``reports/study.md`` (both preparations); the latch hold of
       ``tests/test_constraint_direct.py`` at the written value. Its two
       flip-flop cases fail by less than 0.3 ps (TS-4).
   * - DR-23
     - The budget lines added up to the hour with no line for set-up, and a
       test at the reference setting would cost about 90 s more in the tests'
       step at the last slew.
     - medium
     - ``configs/sample.toml`` gives every CI step's line, set-up's
       included, and the counting test holds them to 60 minutes and to the
       README. The reference test keeps its two points at the first slews,
       counts its transients and is priced at 59 s of a 75 s share of the
       tests' line.
     - ``tests/test_budget.py``; ``tests/test_reference.py``; the CI step
       times in the README
   * - TS-1
     - A session kept every transient's plot: the CI sample's
       sg13g2_dfrbp_1 session at tt grew to 368 MB over its 288 transients.
     - serious
     - Fixed. The session saves only the outputs and the input currents,
       and each block destroys its transient's plot once its lines are
       printed. The summary gives each session's largest resident size. In
       the rebuilt library the sg13g2_dfrbp_1 session at tt held 126 MB at
       most over 5698 transients.
     - ``tests/test_memory.py`` (ngspice's own list of plots after 30 or more
       transients holds only const; with the destroys taken out of a copy
       it holds one plot a transient); ``reports/characterize_lib_tt.md``
   * - TS-2
     - Under the 5 ps step the CI sample priced at 1970 s on two cores
       against its line of 1260 s, and its unseen check at 1485 s against
       960 s.
     - medium
     - The sample re-measures each pulse-width table at 0.005, 0.174, 0.6408
       and 2.5074 ns (``grid.mpw_points_ns``), as it already did for setup
       and hold tables, and ``sample-lib`` writes the same cut tables. The
       unseen check still holds every whole committed table to its bound.
       The regression line, for benches not built yet, gives three minutes
       to the unseen check. Three of the four pulse-width points are limited
       by the edges at every table, so the sample now re-measures few
       pulse widths that the cell limits.
     - ``tests/test_mpw_points.py``; ``tests/test_budget.py``
   * - TS-3
     - With the cut pulse-width tables, the sample's unseen check planned its
       points from the sample's own results, so it checked 4 points a table
       over wide intervals instead of every interval of the committed table.
     - serious
     - Fixed. The unseen check of a sample reads the whole committed
       pulse-width tables, as it did for setup and hold tables.
     - ``tests/test_mpw_points.py`` (the planned points are those of the
       committed table)
   * - TS-4
     - The plain testbench of ``tests/test_constraint_direct.py``, which steps
       at 2 ps, fails two sg13g2_dfrbp_1 values at their written value: the
       setup_rising rise_constraint at (0.0966, 0.0186) ns, written 150.31 ps,
       passes from 150.60 ps, and the hold_rising fall_constraint, written
       -54.34 ps, passes from -54.30 ps.
     - medium
     - Not fixed. Both gaps lie within the 0.5 ps that the study lets the
       5 ps step differ from its reference, and the search writes its passing
       end under its own step with no margin for that. Both cases are strict
       expected failures, listed in ``signoff/pending``
       (``arc:written_margin``).
     - ``tests/test_constraint_direct.py``

Review of the interpolating search and the refinement rule
----------------------------------------------------------

This slice cut the cost of a setup and hold point: the search of the plan's
constraint section, a refinement that checks a midpoint only where the
neighbours' curvature could miss half the bound, the session loop split by
measurement kind, and the D tables of sg13g2_dfrbp_2 at tt. The tt library was
then built again (run lib/tt 2026-12-21T03:05:59Z). IS-1 came from a first run
of the slice, stopped at about a third and not kept.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - DR-20
     - Under a band rule the margin runs from a full flip to a small positive
       excursion, so an interpolated step lands next to the passing end.
     - medium
     - Band rules bisect and are priced at the bisection count. In this
       project a flip-flop hold passes by the capture rule (SH-1), so it is a
       push-out rule and interpolates. Only the latch holds bisect, and later
       the clock gate's disabling setup and its holds.
     - ``reports/constraint_searches_lib_tt.md`` (old and new search in one
       run on the same grid of four cells, run lib/tt 2026-12-21T18:06:52Z:
       9.30 against 3.89 transients per search under push-out rules, 8.84
       against 5.56 under band rules, values within 0.47 ps);
       ``tests/test_search_count.py`` (a latch hold seeded at its
       committed value takes exactly the bisection count of 5 in ngspice, and
       pricing just past each power of two)
   * - DR-21
     - One session bounds ``make lib``, and sg13g2_dfrbp_1 at tt must come
       under 2000 core-seconds as a first step toward 1300.
     - serious
     - The first step is met, the target is not. The session took 3636.3
       core-seconds in run lib/tt 2026-12-21T03:05:59Z, and 7132.7 in run
       lib/tt 2026-12-20T21:14:31Z, see IS-4. The next slices brought it to
       2109.0 (CS-1) and then to 1678.8 in the ``make lib`` run of
       2026-12-21T16:49:56Z (SP-1).
     - ``reports/characterize_lib_tt.md`` (every session's core-seconds and
       core-seconds per transient); ``signoff/pending``
       (``method:session_cost``)
   * - IS-1
     - The first interpolating search took the regula falsi through the
       bracket's ends, and a push-out point whose seed lay within 1.25 ps of
       its value still took 5.5 transients in the grid rounds of that first
       run. A push-out margin lies on its
       rails a few ps from the answer, at -0.6 V when Q has not moved by the
       time limit and near +0.55 V when Q crossed long before it, so the
       line through two such ends misses.
     - medium
     - Fixed. The next offset is taken from the last two margins within
       0.35 VDD of zero, and the search bisects until it has two. Chained
       brackets are capped at 2.5 ps under a push-out rule and 2 ps under a
       band rule, and grow when they miss. A seeded push-out search takes
       4.53 to 4.78 transients in run lib/tt 2026-12-21T03:05:59Z.
     - ``tests/test_new_search.py``; ``reports/characterize_lib_tt.md``
   * - IS-2
     - The refinement rule's two thresholds (a midpoint is checked from a
       parabola miss of 1.25 ps, an interval split without checks from
       5 ps) were chosen on the D tables of the run before it, and so cannot
       be judged on them.
     - medium
     - The unseen check measures the rule on every table it refines. In
       run lib/tt 2026-12-21T03:05:59Z every table passes with a worst error of 2.16 ps
       against 5 ps. The first interval of each axis is always checked,
       because 24 of the 300 misses of the run before lay there with a low
       parabola.
     - ``reports/unseen_lib_tt.md``; ``tests/test_new_search.py`` (each
       threshold just either side)
   * - IS-3
     - With the new search two values of run lib/tt 2026-12-21T03:05:59Z moved within
       the resolution. The sg13g2_dlhq_1 hold_falling rise_constraint at
       (0.0966, 0.0186) ns is now written -119.93 ps, which the plain 2 ps
       testbench fails, where -119.67 ps passed. The sg13g2_dfrbp_1
       hold_rising fall_constraint is written -54.31 ps and now passes.
     - medium
     - Not fixed, as TS-4. The search writes its passing end under the 5 ps
       step, which the study lets differ from its reference by 0.5 ps. The
       latch case is a strict expected failure in place of the flip-flop
       hold.
     - ``tests/test_constraint_direct.py``; ``signoff/pending``
       (``arc:written_margin``)
   * - IS-4
     - The four tables of sg13g2_dfrbp_1 hold 410 points after refinement.
       Their searches alone take about 1850 transients at 4.5 a search, more
       than 2000 core-seconds at 1.15 core-seconds a transient, before any
       check or pulse width.
     - serious
     - Not fixed. The target needs cheaper transients as well as fewer. A
       failing transient could stop once its verdict is decided. In a
       scratch deck ngspice's ``stop when time > t when v(q) < 0.6`` did stop
       there and the next ``tran`` ran whole, but ``delete all``, which
       clears the stop, also clears the session's ``save`` list, and the
       time condition sets a breakpoint at t unless the previous transient
       ended after t. A transient's steps would then depend on the one before
       it. Not built.
     - ``reports/characterize_lib_tt.md``; ``signoff/pending``
       (``method:session_cost``)
   * - IS-5
     - ``characterize.Worker`` held the pulse-width and the setup and hold
       rounds, about 390 lines.
     - minor
     - Fixed. ``mpw.Rounds`` and ``constraint_tables.Rounds`` (now under
       ``slate/measure/``) each plan, refine and write their own tables, and
       ``characterize.py`` orders the kinds and the rounds. The grid round's
       control script of every cell at tt was rendered before and after the
       split and is byte for byte the same.
     - ``tests/test_constraint.py``; ``tests/test_refine.py``;
       ``tests/test_mpw_points.py``

Review of the short window, the aimed search and the check thresholds
---------------------------------------------------------------------

This slice cut the cost of a transient and the transients of a point further,
so that the sg13g2_dfrbp_1 session at tt comes under its first step of 2000
core-seconds. The window after the last edge of a setup or hold transient went
from 20 to 5 relaxed delays, with a pass whose output still moves in the last
half of it judged again under 20. A seeded point under a push-out rule starts
at its seed and aims at the answer by the margin slope of its neighbour. The
refinement checks a midpoint from a parabola miss of 2 ps, and one on a first
interval from 0.6 ps, where it checked every one. The change was reviewed
once, by one reviewer with the specification, the plan and the project's code
in its working tree. It ran 627 offsets of its own under both windows and 22
push-out margin curves, and modelled the aimed search offline on those curves.
It reported two faults in the aimed search and one in the plan. The rows WS-1
and RT-1 record what this slice measured itself.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - AS-1
     - The first draft carried one margin slope per table from its last
       search to its next point. Grid points run row by row, so the first
       point of a row took the slope of the last point of the row before,
       at a related slew of 2.5074 ns, where the sg13g2_dfrbp_1 D_setup_rise
       slope is 0.33 to 0.38 V/ps against 0.029 to 0.033 V/ps at 0.0186 ns.
       At (0.3294, 0.0186) ns a seed 6.9 ps high then took 14 transients in
       the reviewer's model, against 4 for the search without aim.
     - medium
     - Fixed. Every point keeps its own slope, and a point is aimed by the
       point above it in the same column, which has the same related slew
       (the first row by the point to its left), a point of an added row or
       column by the one before it on that line, and a CI sample point like
       a grid point. The first point of a round has no neighbour and starts
       at the lower end as before.
     - ``tests/test_aimed_search.py`` (a slope ten times too large or too
       small, with seeds 3 and 20 ps off on either side, costs at most two
       transients more than the search without aim from the same seed, and
       writes within 0.5 ps of it)
   * - AS-2
     - The plan did not say what an aimed step that lands on the same side as
       the one before does, nor whether it counts toward the four growths
       after which a point falls back to the wide search.
     - minor
     - Fixed. After two margins off the rails the search aims by its own
       secant. A step that stays on the same side doubles the least step that
       rests on a neighbour's slope, and it counts as a growth only when its
       margin is on a rail. Every aimed step counts toward the 18 steps of a
       search, after which the point falls back.
     - ``tests/test_aimed_search.py``
   * - AS-3
     - The plan's section on stimulus and thresholds still gives a window of
       20 relaxed delays for every search transient.
     - minor
     - Not fixed here, because the plan is kept outside the project.
       ``doc/constraints.rst`` gives the window of setup and hold benches, and
       the pulse-width benches keep 20 relaxed delays.
     -
   * - WS-1
     - A shorter window could let a pass that recovers slowly, or a latch
       whose storage node lingers near its metastable point, be written as a
       pass.
     - serious if it happened
     - None happened. The reviewer's 627 offsets (sg13g2_dllrq_1 and
       sg13g2_dlhq_1 holds at tt and ss, sg13g2_dfrbp_1 holds at the four
       corner points of each table) gave the same verdict under 5 and 20
       relaxed delays. A latch that lingers swings 0.17 to 0.71 V from its
       rail near the limit, so it fails the 10% band inside the short
       window. The largest late excursion of a pass in its runs was 15.1 mV
       at sg13g2_dlhq_1 D_hold_fall (0.0186, 0.0186) ns at ss, 70% of the
       2% quiet level. Over the whole sg13g2_dfrbp_1 session at tt the short
       window with the search and refinement of run lib/tt
       2026-12-21T03:05:59Z (run w5/tt 2026-12-21T09:11:26Z, a scratch run
       not kept) gave all 410 written values of the four D tables equal to
       that run's, with the same 3168 transients, in 2506.8 core-seconds.
     - ``tests/test_settle_window.py`` (one point of each rule under both
       windows, and the quiet level just under and just over the largest
       late excursion); the comparison run named in ``doc/constraints.rst``
   * - RT-1
     - Every midpoint on a first interval was checked, and every other one
       from a parabola miss of 1.25 ps.
     - medium
     - The thresholds are now 0.6 ps on a first interval and 2 ps elsewhere.
       They were chosen on the 166 first-round checks of run w5/tt
       2026-12-21T09:11:26Z, on its own 7 x 7 tables, so that run cannot
       judge them:
       all 7 failed checks of a first interval had a parabola miss of 1.23 ps
       or more, and no check under 2 ps elsewhere failed (39 checks), while
       1 of 23 failed between 2 and 2.5 ps and 25 of 48 from 2.5 ps up. The
       unseen check measures the rule on every table.
     - ``reports/unseen_lib_tt.md``; ``tests/test_new_search.py`` (each
       threshold just either side)
   * - CS-1
     - With all of the above the sg13g2_dfrbp_1 session at tt took 2300
       transients and 2109.0 core-seconds in run lib/tt 2026-12-21T10:40:13Z,
       against 3168 and 3636.3 in run lib/tt 2026-12-21T03:05:59Z, still
       above the first step of 2000.
     - serious
     - Not met. The machine ran slower per transient than in the run before:
       the sg13g2_sdfbbp_1 session, which measures pulse widths only and did
       the same 737 transients in both runs, took 1256.6 core-seconds against
       959.2. About 530 core-seconds of the sg13g2_dfrbp_1 session are its
       pulse widths, whose benches keep a window of 20 relaxed delays and are
       the next place to cut. The next slice shortened that window (PW-1 to
       PW-6) and counted the setup and hold window from the crossing (PW-7).
       The session then took 2068.9 core-seconds in the ``make lib`` run of
       2026-12-21T12:24:53Z and 2118.6 in run lib/tt 2026-12-21T13:27:57Z,
       still over 2000 in both. From run to run the same work cost up to 10%
       more or less (the sg13g2_sdfbbp_1 control took 855.5 and 937.4
       core-seconds), which is as large as each cut. The shorter
       flip-flop preparation and the push-out window then brought it to
       1678.8 (SP-1).
     - ``reports/characterize_lib_tt.md``; ``signoff/pending``
       (``method:session_cost``)

Review of the short pulse-width window
--------------------------------------

The pulse-width benches now stop five relaxed delays after the pulse, as the
setup and hold benches do, to bring the sg13g2_dfrbp_1 session at tt under
2000 core-seconds (CS-1). A verdict whose output still moves late is judged
again under 20 delays. That holds for a pass more than 2% of VDD off its
level in the last half of the window, and for a fail that no band exit has
decided while its output moves by more than 2% of VDD there. One review
pass, by an automated helper with the project's code in its working tree,
read the script change and ran about 230 transients of its own at widths
within 0.3 ps of the committed widths of every cell at tt and ss, and two
grid rounds in a copy of the tree. It read the version that did not yet
judge a moving fail again.
It did not run the test suite, the ff, sf and fs corners, or slews above
0.0186 ns. The same slice then counted the setup and hold window from the
later of the two 50% crossings instead of the end of the later ramp (row
PW-7). No reviewer has read that change.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - PW-1
     - A fail under five delays passed under 20. The sg13g2_dfrbp_1 CLK low
       fall at 0.005 ns failed at 127.84 ps with Q still 38 mV below its
       start at the end of the short window, so the written width came out
       0.12 ps wider and the next point, seeded from it, 0.08 ps narrower
       (scratch run mpwx/tt 2026-12-21T11:52:48Z, against the same session
       under 20 delays in a copy of the tree, neither kept).
     - serious
     - A fail with no band exit whose output moves by more than 2% of VDD
       in the last half of the window runs again under 20. With it the 29
       written widths of sg13g2_dfrbp_1 and the 40 of sg13g2_sdfbbp_1 at tt
       equal those under 20 delays (scratch run mpwy/tt
       2026-12-21T12:04:23Z, not kept).
     - ``tests/test_mpw.py`` (a moving fail just past and just within 2%,
       one decided by a band exit, one already stretched);
       ``tests/test_mpw_window.py``
   * - PW-2
     - A fail whose output is still flat at its old level when the short
       window ends can switch before 20 delays. The reviewer found it at
       sg13g2_dfrbp_2 CLK high rise at ss and 0.0186 ns, 0.10 and 0.11 ps
       under the written width (Q rose 1.81 and 2.39 ns after the pulse,
       the window was 1.708 ns), and at sg13g2_dfrbp_1 CLK low fall there,
       0.095 ps under it (Q moved 2.5 mV before the window ended).
     - minor
     - Not fixed. Such a fail looks settled unless the latch's internal node
       is judged. It can only make the written width wider, by one
       bisection step at most (0.25 ps), and the reviewer saw at most
       0.05 ps. The first transient of a seeded state runs under five
       guessed delays, which are longer than the relaxed delay, and every
       case above passed under that window. In the ``make lib`` run that
       started at 2026-12-21T12:24:53Z, with the short window, every written
       pulse width of the 30 sessions at the five corners came out equal to
       the one committed before, which the 20-delay window had measured.
     - that run against the committed library (``git diff lib/`` showed
       only the run names in the file headers)
   * - PW-3
     - A pass under five delays failed under 20: sg13g2_sdfbbp_1 RESET_B
       low, state clk_high, at tt and 0.005 ns, 129.577 ps. Its late
       excursion was 16.5 mV, under the 24 mV quiet level, and Q left the
       band 0.97 ns after the pulse, past the 0.934 ns window.
     - minor
     - Not fixed. The widths where this happens lie within 1 fs (129.5765 ps
       fails under both windows, 129.5775 ps passes under both), and this
       state does not set the table there (clk_low's 147.0 ps is written).
       A confirmation of each written width under the long window would cost
       two long transients per state.
     - reviewer's own testbenches, not kept
   * - PW-4
     - A stretch of 1 would run an unsettled verdict again under the same
       window until the session's cap stopped it, in both scripts.
     - minor
     - Rendering refuses a stretch that is not above 1, a window that is
       not a positive number, and a quiet level that is negative or not a
       number (0 reruns every pass).
     - ``tests/test_mpw.py`` (stretch 1 and just above it, a window of 0, a
       quiet level of 0 and just under it, a garbled one)
   * - PW-5
     - An aborted transient followed by the retry line of an unsettled
       verdict passed the session's log check, as if that line were the
       abort's own retry.
     - minor
     - Only a retry line without the unsettled reason excuses an abort. The
       verdict was judged on a whole run in any case.
     - ``tests/test_last_step.py`` (an abort before an unsettled retry of
       each kind is fatal)
   * - PW-6
     - The rerun is not priced in a point's count or in the round's cap.
     - minor
     - None. The fallback share of the cap holds it. The reviewer found at
       most 26 of 100 used in any round of the scratch runs, and a round of
       one sg13g2_dllrq_1 RESET_B point at ss that fell back would use 19 of
       25, which runs out only with 9 unsettled passes in one wide search
       (at most 4 were seen). In the ``make lib`` run above the reruns
       were 285 of 19,328 transients, from 0.14% of a session
       (sg13g2_dlhq_1 at tt) to 7.7% (sg13g2_dllrq_1 at ss, 21 of 272), and
       no round reached its cap.
     - ``reports/characterize_lib_tt.md`` (unsettled column)
   * - PW-7
     - A setup or hold window counted from the end of the later ramp spent
       up to 2.09 ns of quiet simulation per transient at a 2.5074 ns ramp,
       after the output had answered at the crossing.
     - minor
     - The window runs five relaxed delays from the later 50% crossing and
       ends at least one relaxed delay after both ramps reach their rails.
       The late check looks at the last half of that window. Run lib/tt
       2026-12-21T13:27:57Z wrote every value of the 16 D tables equal to
       the run before, with 17% less simulated time in the flip-flops'
       setup and hold transients and 11% in the latches'. Side by side on
       one machine, 50 points of sg13g2_dfrbp_1 took 9.5% fewer
       core-seconds for the same offsets. The captured abort of
       ``tests/test_last_step.py`` needs its old stop time, so that test
       puts the old stop back into its own copy of the script.
     - ``tests/test_settle_window.py`` (the stop of each step at the first
       slews and with the slowest D, where the ramp end sets it, and the
       same point under 20 delays); ``doc/constraints.rst``

Review of the shorter flip-flop preparation and the push-out window
-------------------------------------------------------------------

A flip-flop setup or hold bench now loads Q with a clock pulse from 0.05 to
0.35 ns instead of 0.1 to 0.6 ns, returns a hold's D at 0.45 ns instead of
0.7 ns and starts the judged edges at 0.75 ns instead of 1 ns. A setup or
hold under a push-out rule stops three relaxed delays after the later
crossing instead of five, and a rerun still gets 20. A latch hold, under the
band rule, keeps five. Both cuts aim at the cost of CS-1. One review pass, by
an automated helper with the project's code in its working tree, read the
change and ran about 285 transients of its own on sg13g2_dfrbp_1 at tt,
mostly at (0.0186, 0.0186) ns, and read the logs of the ``make lib`` run
below while it ran. It did not run sg13g2_dfrbp_2, any other corner, or the
test suite.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - SP-1
     - The sg13g2_dfrbp_1 session at tt stayed over 2000 core-seconds
       (CS-1). A setup or hold transient of run lib/tt 2026-12-21T13:27:57Z
       spent 1 ns on its preparation and five relaxed delays after the later
       crossing, on average 793 time points in 3.77 ns, 219 of them before
       the judged edges.
     - serious
     - The shorter preparation and the three-delay window. In the ``make
       lib`` run of 2026-12-21T16:49:56Z (run lib/tt 2026-12-21T16:50:01Z
       for this session) its 1788 setup and hold transients took 3.20 ns
       and 678 time points on average, and the session took 1678.8
       core-seconds for 2278 transients. Part of that drop is the machine.
       The sg13g2_sdfbbp_1 session, which measures pulse widths only and
       ran the same 750 transients, took 778.6 core-seconds against 855.5
       and 937.4 in the two runs before. Side by side on two idle cores,
       the CI sample of sg13g2_dfrbp_1 at tt (139 transients, for four
       points of each pulse-width table and the 32 points of two setup and
       hold sub-tables) took 103.7 core-seconds against 120.1 with the code
       before this change, 13.7% less (scratch runs, not kept). Cut by that
       share, the session of run lib/tt 2026-12-21T13:27:57Z would have
       taken about 1830.
     - ``reports/characterize_lib_tt.md``; ``tests/test_preparation.py``;
       ``tests/test_settle_window.py``
   * - SP-2
     - Pulse-width benches prepared the same way, with the pulse at 1 ns
       instead of 2 ns, moved a width. The sg13g2_dfrbp_1 RESET_B low width
       at 0.0186 ns came out 98.08 ps against 98.38 ps, and the relaxed delay
       of its clk_high state 346 ps against 357 ps (a first test run, not
       kept).
     - serious
     - Not applied. The pulse-width benches keep their preparation, and the
       width was found to move with a later pulse too (SP-3).
     - ``tests/test_preparation.py`` (SP-3's case)
   * - SP-3
     - A prepared state drifts for nanoseconds. With the pulse at 4 ns the
       same width came out 98.69 ps and at 8 ns 98.84 ps, with relaxed
       delays of 368.7 and 382.8 ps. The reviewer found a floating node of
       the master (net7) that keeps the level the loading pulse left on it,
       0.8523 V after a 0.3 ns pulse and 0.8189 V after 0.5 ns, unchanged at
       12 ns. The D setup_rising fall_constraint at (0.0186, 0.0186) ns,
       placed where its margin crosses zero, lies at 118.795 ps after the
       new loading pulse, 118.989 ps after the old one and 119.222 ps after
       one of 1.3 ns, so this change moved it 0.19 ps to the optimistic side
       and a longer clock would move it 0.43 ps. These figures come from
       ``tests/test_preparation.py`` run before the library was built again,
       bracketed around the values committed then. Around the values of the
       ``make lib`` run of 2026-12-21T16:49:56Z the same test gives 118.806
       and 119.223 ps.
     - minor
     - Not fixed. Every preparation here is shorter than the half clock of
       3 ns that the specification's clock allows, and a preparation that
       long would cost more than the whole cut. The shifts are within the
       0.5 ps resolution and the 0.5 ps of the convergence study. The
       comparison with the old preparation now places both answers where the
       margin crosses zero and holds them within 0.25 ps, half the
       resolution.
     - ``tests/test_preparation.py`` (strict expected failures for the
       RESET_B low width with the pulse at 4 ns and for the setup after a
       1.3 ns loading pulse); ``signoff/pending``
       (``method:state_age``)
   * - SP-4
     - A hold whose D returns 0.3 ns before the judged edges, as in both
       preparations, sees an input stage still settling (Db 11.7 mV under
       its level, net6 21 mV). With D back 2.55 ns ahead the
       D hold_rising rise_constraint at (0.0186, 0.0186) ns lies at
       -43.31 ps against -41.71 ps (the same test run as in SP-3;
       -43.28 and -41.71 ps around the values committed now).
     - minor
     - Not fixed, and not new with this change. The written hold is about
       1.6 ps longer than a settled D would give, on the safe side.
     - ``tests/test_preparation.py`` (strict expected failure);
       ``signoff/pending`` (``method:state_age``)
   * - SP-5
     - Under three relaxed delays a latch hold near its answer still moved.
       At sg13g2_dlhq_1 D_hold_fall, (0.0186, 0.0186) ns, a pass was
       26.8 mV off its level in the last half of the window, over the
       24 mV quiet level, and ran again, and a fail's margin differed from
       the one under 20 delays (-1.08 V against -1.07677 V).
     - minor
     - A band rule keeps five delays. Under a push-out rule the reviewer
       found every step at six points up to 2.5074 ns equal in verdict and
       margin under three and under 20 delays, and Q of the sg13g2_dllrq_1
       setup with the most late movement in the run's logs 3.9 to 9.9 mV
       off its level, under the quiet level.
     - ``tests/test_settle_window.py`` (each rule's window, the same point
       under 20 delays)
   * - SP-6
     - The window's stretch is now the long window over the bench's own, so
       a setting can make it fall between 1 and 1.5. The scripts took a
       stretch under 1.5 for a window not yet stretched, so an unsettled
       pass would have run again without end. A window of 0 divided by zero
       before the setting was refused.
     - minor
     - The scripts mark the first window by a stretch of exactly 1, and a
       window that is not a positive number is refused with its own
       message. No shipped setting reached either case (the stretches are
       6.67 and 4).
     - ``tests/test_mpw.py`` (a stretch just above 1, a window of 0);
       ``tests/test_settle_window.py`` (a stretch of 1.2 reruns each
       unsettled pass once)
