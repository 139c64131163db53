Setup and hold method
=====================

Setup and hold of D are found by a bracketing search on the offset between two edges,
in the same ngspice session as the pulse widths of the cell. For a setup the
offset is the time from the 50% crossing of D to the 50% crossing of the
related edge, and for a hold it is the time from the related edge to D, so a
larger offset is always the safer one and either value may be negative. Each
table is 2-D: index_1 is the transition of D and index_2 that of the related
pin, both starting from the kit's seven slews (0.0186 to 2.5074 ns). The
rise_constraint is D rising and the fall_constraint D falling.

.. list-table::
   :header-rows: 1

   * - cell
     - related edge
     - timing_type
   * - sg13g2_dfrbp_1, sg13g2_dfrbp_2
     - CLK rising
     - setup_rising, hold_rising
   * - sg13g2_sdfbbp_1 (SCE low, SCD at D's old value)
     - CLK rising
     - setup_rising, hold_rising
   * - sg13g2_dlhq_1
     - GATE falling, the closing edge
     - setup_falling, hold_falling
   * - sg13g2_dllrq_1
     - GATE_N rising, the closing edge
     - setup_rising, hold_rising

The tables of sg13g2_sdfbbp_1 are not run yet. They come with its scan arcs
(``signoff/pending``).

Benches
-------

Inputs are straight ramps and Q carries the 1 fF load of the pulse-width
benches. A flip-flop's loading clock pulse runs from 0.05 to 0.35 ns, a
hold's D returns to the old value at 0.45 ns, and the judged edges start at
0.75 ns. A latch's judged edges start at 3.1 ns.

.. list-table::
   :header-rows: 1

   * - arc
     - prepared state
     - a point passes when
   * - flip-flop setup
     - a first clock pulse loads Q with D's old value
     - Q takes the new value and stays in its band, and CLK to Q is at most
       10% above its relaxed value
   * - flip-flop hold
     - a first clock pulse loads Q with D's new value, then D returns to the
       old value before the judged edge
     - Q takes the old value and stays in its band, and CLK to Q is at most
       10% above its relaxed value
   * - latch setup
     - latch opened 3 ns ahead with D at the old value
     - Q takes the new value and stays in its band, and D to Q is at most 10%
       above the transparent D to Q delay
   * - latch hold
     - latch opened 3 ns ahead with D at the old value
     - Q stays within 10% of the old rail for the whole window

The flip-flop's loading pulse ran from 0.1 to 0.6 ns and its judged edges
started at 1 ns until the ``make lib`` run of 2026-12-21T16:49:56Z. The
shorter preparation keeps the clock low for 0.4 ns before the judged edges
and a hold's D back 0.3 ns before them, and saves 0.25 ns of 5 ps steps in
every transient. A floating node of the master keeps the level that the loading
pulse left on it, so the length of that pulse still shows in a setup. The
setup_rising fall_constraint of sg13g2_dfrbp_1 at (0.0186, 0.0186) ns came out
0.19 ps lower than with the old pulse, and a pulse of 1.3 ns would put it
0.43 ps higher than now (``tests/test_preparation.py``, design review row
SP-3, which names the runs). A hold also moves when D returns earlier than 0.3 ns
ahead. With D back 2.55 ns ahead the hold_rising rise_constraint there lies
1.6 ps lower, so the written hold is on the safe side. ``tests/test_preparation.py``
compares both preparations where the margin crosses zero and keeps the other
two cases as expected failures (``signoff/pending``, ``method:state_age``).

The relaxed delay of a flip-flop is CLK to Q with D changed in 18.6 ps, 0.2 ns
plus both half ramps ahead of the edge, and that of a latch is D to Q with the
latch held open. Each is one transient per slew and direction in each round, run before
the points that use it. Every later transient stops a number of those delays
after the later of its two 50% crossings, where the output starts to answer:
three under a push-out rule (``constraint.SETTLE``) and five under a band
rule (``constraint.SETTLE_BAND``). It also stops at least one relaxed delay
after both ramps have reached their rails. The relaxed run itself stops three
delay guesses after the end of its later ramp.

The window was first counted from the end of the later ramp. At the slowest
transition (2.5074 ns, a full ramp of 4.18 ns) that added 2.09 ns of quiet
simulation to every transient after the output had already answered, and
under the 5 ps step a transient's time points grow with its length. From the
crossing, a transient at (0.0186, 0.0186) ns is 15.5 ps shorter than before
and one with a 2.5074 ns ramp up to 2.09 ns shorter. Over the setup and hold
transients of run lib/tt 2026-12-21T13:27:57Z that made the simulated time
17% shorter for the flip-flops and 11% for the latches, whose benches open
the latch 3 ns ahead. Both anchors were run side by side on one core each,
on the sg13g2_dfrbp_1 D_setup_rise and D_hold_fall tables at every other
index value (50 points, 208 transients, seeded with the written values). They
found the same 50 offsets, with 165,080 time points against 196,521 and
190.5 core-seconds against 210.5, 9.5% less (scratch runs, not kept), so
the time points are not the whole cost of a transient.

Under the 5 ps step a transient costs in proportion to its length, and the
window was three quarters of it at the first slews when it was 20 relaxed
delays long. A pass whose output still lies more than 2% of VDD off its
target anywhere in the last half of the short window runs again with a window
of 20 relaxed delays, and only that run is judged (``slate retry ...
reason=unsettled``). A fail needs no such run, because a longer window can
only add excursions under the keep rule, and under the capture rule it can
only let a late output reach its band, which would move the written value to
the safe side. On the CI sample of sg13g2_dfrbp_1 at tt (D_setup_rise and
D_hold_rise at 4 x 4 points, 128 transients) the short window gave the same
offsets, verdicts and margins to the last digit as the long one, with 127,476
time points against 244,550, and the largest late excursion of a pass was
1.1 uV. The whole sg13g2_dfrbp_1 session at tt was then run once more with
the short window and the search and refinement of run lib/tt
2026-12-21T03:05:59Z (run w5/tt 2026-12-21T09:11:26Z, the comparison run).
It wrote all 410 values of the four D tables equal to that run's, with the
same 3168 transients, in 2506.8 core-seconds against 3636.3. These were
scratch runs in a copy of the project, and their results are not kept.
``tests/test_settle_window.py`` repeats the comparison at one point of each
rule in every test run. The judge works on the simulated vector: the
band rule counts exits, and the delay limit reads Q at the relaxed delay times
1.1 after the reference edge with ``meas ... find ... at``. A ``meas ... when``
runs only inside a passing run, to print the delay at the written offset.

Under a push-out rule the verdict is taken 1.1 relaxed delays after the
related crossing, so three delays after the later crossing leave Q almost
two more to settle. A band verdict watches the whole excursion of Q and keeps
five. Under three, a pass of the sg13g2_dlhq_1 hold_falling fall_constraint
at (0.0186, 0.0186) ns was still 26.8 mV off its level late in the window and
ran again. With three delays the latch setups wrote every value of the run
before, and a review pass found every verdict and margin at six flip-flop
points up to 2.5074 ns equal under three and under 20 delays
(``doc/design_review.rst``, SP-5).

A flip-flop hold starts from Q at the new value, so that the judged edge must
move Q to the old one. A hold judged on a Q that already holds the old value
passes long after the master has started to take the new one. In a first run
on a 3 x 3 grid, the sg13g2_dfrbp_1 hold_rising rise_constraint at D 0.0186 ns
and CLK 0.0966 ns was -72.0 ps that way, and signoff's own bench, which starts
from the other Q, still failed 6 ps later. The capture rule gives -26.9 ps at
the same point (both scratch runs, not kept). A latch hold cannot start from the other Q,
because the transparent latch holds D's old value until it closes.

The latch benches start opaque with D at the old value, open the latch at
0.1 ns, and start the judged edges 3 ns later, half the specification's 6 ns
clock, so that Q has taken D through the latch as in use. Benches that start
transparent from the operating point put the latch holds on the unsafe side:
a node between the feedback devices of sg13g2_dlhq_1 floats while the latch is
open and starts low from the operating point. Under the convergence study's
reference (``doc/method.rst``) the hold_falling rise_constraint at
(0.0966, 0.0186) ns is -121.82 ps from the operating point and -119.71 ps
with the latch opened 3 ns ahead. The relaxed run of a latch takes the same
preparation as the point that uses it. ``cells.latch_benches(name, 0.0)``
still builds the benches from the operating point, which the study runs at
that one point.

Search
------

Every transient gives a verdict and a margin. The margin is a number that is
continuous in the offset and changes sign with the verdict. A flip-flop setup,
a flip-flop hold and a latch setup pass by a push-out rule, and their margin is
Q at 1.1 times the relaxed delay against the 50% level (``qlim`` less VDD/2 for
a rising Q). A latch hold passes by a band rule, and its margin is the 10% line
less the largest excursion of Q. The margin only chooses where the next
transient goes. The verdict alone decides what is written, and the written
value is always an offset that passed in a transient of the point's own search.

The wide search runs the offset at 0.2 ns plus both half ramps, which must
pass (doubled up to twice while it fails), then at minus that first offset,
which must fail. A lower end that passes means that the bench changes nothing,
and the session fails.

A seeded search brackets the seed by plus and minus a span, lower end first.
When the lower end passes, the bracket grows downward: the next offset lies
twice the span below it, and the distance doubles at each further pass. An
upper end that fails grows the bracket upward in the same way. After four
growths a state is searched again wide.

Inside a bracket, a band rule bisects. A push-out rule takes the offset where
the line through the margins at both ends crosses zero. That offset is kept
0.45 ps inside each end, so that a good estimate closes the bracket to under
0.5 ps with the next transient. After two such steps in a row that did not
halve the bracket, one bisection step follows. Near the answer the margin of a
push-out rule is nearly linear over several picoseconds, but a band rule's
margin runs from a full flip of about -1.1 V to at most +0.12 V, so an
interpolated step would always land next to the passing end (design review
row DR-20). Every search stops when the bracket is within 0.5 ps.

A seeded point under a push-out rule aims once its table has a margin slope.
Each search leaves the slope of its last two margins off the rails in the
script (``constraint.slope_name``), and the next seeded point of the same
table starts at its seed instead of at the lower end. From that margin and the
slope the zero of the margin is estimated, and the next transient goes 0.24 ps
past it on the side that the search still lacks, at least 0.48 ps and at most
twice the reach from the known end. Once a pass and a fail are known the
interpolating steps above take over. With two margins of its own the search
estimates from those. A margin on a rail gives no estimate, and the step is
the reach, which doubles with each miss, as does the least step that rests on
the table's slope. After four misses the point falls back to the wide search.
A seed within 0.24 ps of the answer then costs two transients, and one a few
picoseconds off three.

The seed and the span depend on what is known.

.. list-table::
   :header-rows: 1

   * - where
     - seed
     - span
   * - first point of a table in ``make lib``
     - none, searched wide
     -
   * - second point of the first row or column
     - the point before
     - 10 ps, capped as below
   * - rest of the first row or column
     - the line through the two points before over the square root of the
       slew, extended
     - half the step that the extension adds, capped
   * - inner point
     - left + up - diagonal
     - a quarter of the sum of both steps from the diagonal, capped
   * - first point of an added row or column
     - the interpolated value
     - 10 ps, capped
   * - later point of an added row or column
     - the interpolated value, moved by the interpolation error just measured
       at the point before it along the row or column
     - 1.25 ps
   * - CI sample
     - the committed value
     - 1.25 ps, a quarter of the 5 ps bound
   * - unseen point in ``make lib``
     - the interpolated value
     - 5 ps

The tables bend over the slew, so the first row and column are extended over
its square root. On the 7 x 7 grid of the four sg13g2_dfrbp_1 D tables of
run lib/tt 2026-12-21T09:57:23Z, an extension over the slew missed the third
to seventh points of the first column by at most 45 to 74 ps a table and
those of the first row by at most 15 to 45 ps. One over the square root
missed them by at most 11 to 18 ps and 2 to 8 ps. The error only costs
transients, because a seed is never written.

A span is never less than 1.25 ps. In ``make lib`` a chained span is capped at
2.5 ps under a band rule, where bisection pays one transient for every
doubling of the bracket, and at 10 ps under a push-out rule, where
interpolation hardly pays for it. A seeded point is priced at the bisection
count of its bracket, 2 + ceil(log2(2q / 0.5 ps)) transients a state, or 5 for
the CI sample's 1.25 ps span, and a round's cap adds a quarter of its points
run again wide.

A transient that ends more than 1 ps short of its stop time was aborted by
ngspice, which still happens about once in 3000 transients at the breakpoint
3.3 ps before the stop time. It runs again, up to twice, with the stop time
1.37 ps later, and only the run that ends is judged.

Refinement and the unseen check
-------------------------------

After the grid, ``make lib`` looks at the midpoint of every interval of each
axis at every index value of the other axis. The parabola through the three
nearest index values of the same line predicts how far interpolation misses
the midpoint, and the larger of the two parabolas is taken where both sides
have one. A midpoint is checked only where that prediction reaches 2 ps, or
0.6 ps on the first interval of an axis, where the curvature grows towards
the small slews faster than the parabola of the next intervals shows. An
interval whose prediction reaches the 5 ps bound at some index value of the
other axis gets its midpoint as a new row or column without checks.

A check runs two transients at the interpolated value minus and plus 2.5 ps,
half the bound, and does not bisect: the point is within half the bound when it
fails at the lower end and passes at the upper. An interval whose midpoint
misses at any index value of the other axis gets that midpoint as a whole new
row or column, at most eight per axis. The new halves are then looked at, and
so are the intervals of the other axis along the new row or column. A table
that still misses after its eighth addition on an axis fails its session.

The split threshold and the first rule (every first interval, 1.25 ps
elsewhere) were chosen on the twelve D tables of run lib/tt
2026-12-20T21:14:31Z. Of the 300 midpoints of its added rows and columns that
interpolation of the 7 x 7 grid missed by more than 2.5 ps, 24 lay on a first
interval and the other 276 had a prediction of 3.6 ps or more. Every interval
whose prediction reached 5 ps was split by its checks in that run. The check
thresholds of 2 ps and 0.6 ps came later, from the 166 first-round checks of
sg13g2_dfrbp_1 in the comparison run above (design review row RT-1). No check under 2 ps failed there, and every failed check of a first
interval had a prediction of 1.23 ps or more. The unseen check below is the
measure of the rule on every table.

The unseen check samples every interval of both axes twice, at points off the
grid in both axes (``table.unseen_points_2d``), and holds every setup and hold
table to 5 ps. In ``make lib`` each point is searched; in CI it is only checked
at the interpolated value minus and plus 5 ps, and searched when it lies
outside.

A table whose worst unseen point misses the bound is left out of the library
that ``make lib`` writes, and stands in ``signoff/pending`` by name with its
error until a later run passes.

CI sample
---------

A whole table holds 72 to 110 points after refinement (run lib/tt
2026-12-20T09:39:45Z), more than the CI budget takes. The sample therefore re-measures each table that it names at four
index values of both axes (0.0186, 0.174, 0.6408 and 2.5074 ns), each point
seeded with its committed value. ``make lib`` writes the same sub-tables from
its full results to ``lib/sample/``, and ``signoff/sample.toml`` compares them
with the ones that CI has just built. The unseen check in CI holds the whole
committed tables to 5 ps.

Results at tt
-------------

The ``make lib`` run that started at 2026-12-21T16:49:56Z measured the D
tables of sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dlhq_1 and sg13g2_dllrq_1
with the aimed search, the square-root extension of the first row and
column, the check thresholds above, the window from the later crossing, the
three-delay window of the push-out rule and the shorter flip-flop
preparation. Its 30 sessions ran on six cores (``taskset -c 0-5``) while
test runs and a review used the other two. Characterising took 45 min 57 s
(16:49:56 to 17:35:53 UTC), and the sg13g2_dfrbp_1 session at tt, the
longest, ran from 16:50:01 to 17:18:13. The summary and the unseen check of
all five corners followed until 17:54:55, and the whole run ended at
17:55:12 after 1 h 05 min 16 s, with exit status 0. The worst unseen point
of a setup or hold table is within 2.91 ps of its interpolated value
(sg13g2_dfrbp_2 hold_rising rise_constraint), against the bound of 5 ps
(``reports/unseen_lib_tt.md``).

.. list-table::
   :header-rows: 1

   * - cell
     - session transients
     - core-seconds, this run
     - core-seconds, run 13:27:57Z
     - transients per seeded search
     - table sizes (index_1 x index_2)
   * - sg13g2_dfrbp_1
     - 2278 (2310 before)
     - 1678.8
     - 2118.6
     - 3.52
     - 10 x 11, 11 x 10, 10 x 10, 10 x 8
   * - sg13g2_dfrbp_2
     - 2268 (2280 before)
     - 1725.6
     - 2119.9
     - 3.49
     - 10 x 10, 11 x 10, 11 x 10, 10 x 8
   * - sg13g2_dllrq_1
     - 2191
     - 1269.9
     - 1459.7
     - 4.54
     - 9 x 10, 9 x 8, 9 x 9, 9 x 8
   * - sg13g2_dlhq_1
     - 2129
     - 1122.1
     - 1296.4
     - 4.59
     - 9 x 8, 9 x 10, 9 x 8, 9 x 10

Every latch value came out equal to that of run lib/tt 2026-12-21T13:27:57Z,
because a latch keeps its preparation and the latch setups gave the same
verdicts under three delays as under five. The flip-flop values moved by up
to 0.67 ps. The setup_rising fall_constraint of both flip-flops came out 0.1
to 0.3 ps lower at nearly every point, which is the floating node of row
SP-3 of the design review, and the other tables moved within the resolution
either way. The refinement of the sg13g2_dfrbp_1 hold_rising rise_constraint
added one row fewer than before (1.5741 ns), so that table is 10 x 10.

The sg13g2_dfrbp_1 session took 1678.8 core-seconds, under the plan's first
step of 2000 but not yet at its target of 1300 (``signoff/pending``,
``method:session_cost``). The machine ran faster per transient in this run
than in the two before. The sg13g2_sdfbbp_1 session, which measures pulse
widths only and ran the same 750 transients, took 778.6 core-seconds
against 855.5 and 937.4, and the latch sessions fell by about as much with
their transients unchanged in number. Side by side, the change cut the CI
sample of sg13g2_dfrbp_1 at tt by 13.7% (``doc/design_review.rst``, SP-1).
A seeded search under a push-out rule took 3.49 to 3.80 transients, and
one under a band rule 5.38 and 5.47 (``reports/characterize_lib_tt.md``).

In one run over the 7 x 7 grid of all four cells
(``reports/constraint_searches_lib_tt.md``, run lib/tt 2026-12-21T18:06:52Z,
with the aimed start, the three-delay window and the shorter flip-flop
preparation), the old search took 9.30 transients per search under a push-out
rule and 8.84 under a band rule, and the new one 3.89 and 5.56, the first
point's wide search and every fallback included. The two written values of
every point agree within 0.47 ps. The run before the aimed start
(2026-12-21T03:05:57Z, sg13g2_dfrbp_1 and sg13g2_dlhq_1 only) gave the new
search 5.09 and 6.14.

At (0.0186, 0.0186) ns the setups lie within 8.4 ps of the kit's tables and the
latch holds within 7 ps. The flip-flop holds are 9 to 15 ps less negative
than the kit's (``reports/characterize_lib_tt.md``).
