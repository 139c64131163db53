Minimum pulse width method
==========================

A pulse-width table gives, for each transition of the pin, the narrowest pulse
at which the cell still does its job. We find each entry by bisection in
ngspice on the kit's schematic netlist of the cell, with ideal straight-ramp
sources and a 1 fF load on every output. One ngspice session runs every point
of one cell at one corner: the deck is loaded once, and the control script
rewrites the sources with ``alter`` before each transient.

Benches
-------

A high pulse is measured from the rising 50% crossing to the falling one, a low
pulse from the falling crossing to the rising one. Both edges have the table's
transition T (20% to 80%), so a full ramp lasts T/0.6. Before the pulse, fast
edges (20 ps ramps) put the cell in a state that the pulse must change, and the
pulse starts at 2 ns.

That is not always long enough for the state to settle. The sg13g2_dfrbp_1
RESET_B low state clk_high, whose CLK has been high since 0.1 ns, sets the
written width at 0.0186 ns, and with the pulse at 4 ns instead of 2 its width
came out 0.31 ps wider and its relaxed delay 12 ps longer, and at 8 ns
0.46 ps wider and 26 ps longer (scratch runs of 2026-12-21, not kept). A node
of the cell is still drifting several nanoseconds after the clock edge, and
the written width lies up to about 0.5% on the short side of a clock held
high for longer (``signoff/pending``, ``method:state_age``). The same probe
moved every other preparation edge earlier as well and was not kept
(``doc/design_review.rst``, SP-2).

.. list-table::
   :header-rows: 1

   * - cell and pin
     - pulse
     - prepared states (each is searched, the larger width is written)
     - the judged output must
   * - sg13g2_dfrbp_1 and sg13g2_dfrbp_2 CLK
     - high
     - CLK low, Q at 0 (or 1), D at 1 (or 0) long before
     - take D at the rising edge and keep it
   * - sg13g2_dfrbp_1 and sg13g2_dfrbp_2 CLK
     - low
     - CLK high, Q at 0 (or 1), D changed during the high phase
     - take D at the rising edge that ends the pulse
   * - sg13g2_dfrbp_1 and sg13g2_dfrbp_2 RESET_B
     - low
     - Q at 1 and D at 1, once with CLK low and once with CLK high (master
       holding 1)
     - reach 0 and keep it after release
   * - sg13g2_sdfbbp_1 CLK
     - high and low
     - as the dfrbp cells, with SCE low so that D decides and SCD at the other
       value, and SET_B and RESET_B high
     - as the dfrbp cells
   * - sg13g2_sdfbbp_1 SET_B and RESET_B
     - low
     - Q at the other value and D at the other value, once with CLK low and once
       with CLK high (master holding the other value)
     - reach 1 (SET_B) or 0 (RESET_B) and keep it after release
   * - sg13g2_dlhq_1 GATE
     - high
     - latch closed, Q at 0 (or 1), D at 1 (or 0)
     - take D and keep it after the latch closes
   * - sg13g2_dllrq_1 GATE_N
     - low
     - latch closed (GATE_N high), Q at 0 (or 1), D at 1 (or 0)
     - take D and keep it after the latch closes
   * - sg13g2_dllrq_1 RESET_B
     - low
     - latch closed, Q at 1
     - reach 0 and keep it after release
   * - sg13g2_slgcp_1 CLK
     - high
     - GATE high and SCE low, so the latch holds 1 when CLK rises
     - GCLK rises through 90% of VDD and falls back under 10% for good
   * - sg13g2_slgcp_1 CLK
     - low
     - CLK high, the enable changed during the high phase (0 to 1, or 1 to 0)
     - the next high phase gives GCLK high (enable 1) or keeps it under 10%
       (enable 0)

Every output is judged by the same band rule. It passes when it enters the band
within 10% of VDD around its expected level and never leaves it again until the
end of the window. The judge counts band exits on the simulated vector, so a
failing pulse never needs a ``meas ... when`` that cannot find its crossing. A
bench whose prepared level equals its expected level is refused, and so is a
search in which the output already sits in the band when the pulse starts. The
CLK high pulse of the clock gate is the one exception, because GCLK must end
where it started. There the verdict asks for exactly one excursion out of the
band around 0, reaching 90% of VDD, and a search is refused when GCLK does not
start in that band. GATE stays high through this bench, so the latch input
never changes, and the width is that of the NAND and output inverter that
make GCLK (62.5 ps at 0.005 ns in run lib/tt 2026-12-19T23:41:45Z, against
230 ps for the shipped table at 0.0186 ns, whose definition we do not know).

With SET_B and RESET_B low together, sg13g2_sdfbbp_1 holds Q high and Q_N low,
because the SET_B pull-up of the slave node wins. The grid session measures
this with each pin asserted first in turn, refuses a result that depends on the
order, and writes it as ``clear_preset_var1 : H`` and ``clear_preset_var2 : L``.

Search
------

The wide search needs no prior knowledge. Its lower bracket is T/0.6, the
narrowest pulse whose edges reach the rail, and its upper bracket is 0.5 ns
above that, doubled up to four times while it fails. The upper bracket runs
first, with a settling window of five times a guessed delay. The delay from the
active edge to the output crossing in that run then sets the window to five
times that delay, shorter or longer than the guess, and the relaxed run is
repeated once when the window grew. Every later transient stops at the end of
its second ramp plus that window. When the lower bracket passes, the entry is T/0.6 and it is
marked edge-limited. Otherwise 12 bisection steps bring the bracket under
0.13 ps, and the passing end is written. That takes 14 transients per stored
state at a cell-limited point and 2 at an edge-limited one.

Most of that is spent far from the answer. The seeded search starts from a
width we already expect: the committed width when the CI sample re-measures a
committed grid, the width just found at the previous point of the table in
``make lib``, or the interpolated width at a refinement midpoint or an unseen
point. With q a quarter of the bound at the seed (5% or 2 ps, whichever is
larger), but at least 0.5 ps, the bracket runs from the larger of seed - q and
T/0.6 to the larger of seed and T/0.6, plus q. Each stored state first runs the
lower end. A state that passes there lies below the bracket and stops, and when
the lower end is T/0.6 and every state passes, the point is edge-limited after
one transient per state. A state that fails runs the upper end, and a pass
there is bisected until the bracket is within 0.25 ps. The window is five times
the guessed delay until a run passes, and five times the delay of that run from
then on.

A verdict is judged again when its output has not settled. If a pass leaves
its output more than 2% of VDD off the expected level anywhere in the last
half of the window, or a fail that no band exit has decided yet leaves it
moving by more than 2% of VDD there, the same width runs once more under a
window four times longer (20 delays, the window of every pulse width up to
the ``make lib`` run of 2026-12-21T12:24:53Z), and only that run's verdict
counts. This happens near the limit, where the latch resolves slowly. At the
committed width of the sg13g2_dfrbp_1 CLK high rise at 0.0186 ns, seeded at
that width, Q was still more than 0.6 V off its level in the last half of the
short window and passed under the long one (``tests/test_mpw_window.py``). At 0.005 ns the CLK low fall at 127.84 ps
failed under five delays with Q still at 1.164 V, 38 mV below its start,
and passed under 20, so without the rerun of a moving fail that point came
out 0.12 ps wider (scratch run mpwx/tt 2026-12-21T11:52:48Z, not kept). A
rerun is a transient of the session and is counted in the unsettled column of
the summary, but it is not a step of the search. It is not priced either. The
fallback share of the round's cap holds it.

In that ``make lib`` run every written width of the 30 sessions at the five
corners came out equal to the committed one of the 20-delay window, and the
reruns were 285 of its 19,328 transients. Run side by side at tt with a copy
of the project under 20 delays (scratch runs mpwx and mpwy of 2026-12-21,
not kept), the pulse widths and capacitances of sg13g2_sdfbbp_1 took 879.7
core-seconds against 1347.2, and those of sg13g2_dfrbp_1 335.4 against
531.1, for 1 to 3% more transients (design review rows PW-1 to PW-6).

The guessed delay is 350 ps plus 0.25 T at tt, times a factor of the corner
(1.5 at ss, 1.25 at sf and fs, 1.0 at ff). It must lie above every relaxed
delay, because a first transient that settles too briefly can fail a width
that would pass. The summary of each run gives, per table, the largest relaxed
delay of its wide points over the guess.

When a state also fails at the upper end, or every state passes at a lower end
above T/0.6, the seed was wrong, and the whole point is searched again with the
wide search. A bad seed therefore costs transients but never changes the
written width, and a seed is never written. Each round carries a cap on its
pulse-width transients: the count of its seeded points (one per state at an
edge-limited seed, otherwise the two ends and the bisection steps) and 19 per
state for a wide point, plus a quarter of its points run again wide, at least
one. A round that reaches the cap fails, and its message names every point
that fell back.

``python -m slate searches`` runs the wide and the seeded search on the same
committed tables in one session per cell, and writes the transients per search
and the largest difference between the two widths to ``reports/``.

Every transient prints a step line with its width, verdict, end time and stop
time, and every search prints one result line. The session fails as a whole on
an ngspice error, ``Timestep too small``, an abort, a singular matrix, a
transient that ended early, verdicts that are not monotonic in width, a
``fail`` line, or a missing result line. A failed cell is left out of the
library, and ``make lib`` leaves ``lib/`` untouched.

A session keeps only what its judges read. It saves the outputs and the input
currents, and it destroys each transient's plot once the transient's lines are
printed, so that the search state in the const plot is all that outlasts a
transient. The resident size of a session then stays flat however many
transients it runs, and the summary of every run gives the largest resident
size of each session. The CI sample's sg13g2_dfrbp_1 session at tt, which
kept every plot, grew to 368 MB over its 288 transients (its deck from the CI
run at e0ae050, run again under ``/usr/bin/time``). With the saves and the
destroys it held 75.5 MB at most and printed the same result lines (both on
2026-12-20, in scratch folders not kept). In the library run of 2026-12-20
with the 5 ps step, no session went above 126 MB (``reports/``).

The pulsed source has a breakpoint a third of the maximum step before the
stop time. Without it, a transient whose quiet steps end a few ulps short of
the stop time aborts with "Timestep too small" at that time, which happened
once in the unseen check of the ss library. A transient that still aborts at
the breakpoint runs again with its stop time moved. A transient counts as
aborted when it ends more than half that last step before its stop time.

Step setting
------------

Every configuration names its step setting in ``[setting]``: the
integration method, reltol, trtol and the largest step of every search
transient. The setting is chosen by a convergence study, which
``python -m slate study`` runs and writes to ``reports/study.md``. It takes a
fixed list of 24 points: the CLK high and RESET_B low widths of sg13g2_dfrbp_1
and the GATE high width of sg13g2_dlhq_1 at 0.005 and 2.5074 ns, every D setup
and hold table of both cells at (0.0186, 0.0186) and (2.5074, 2.5074) ns, and
the sg13g2_dlhq_1 hold_falling rise_constraint at (0.0966, 0.0186) ns in both
latch preparations (``doc/constraints.rst``). Each point is searched under a
reference setting (gear with a 1 ps maximum step) and under every candidate,
seeded with its committed value and bisected to 0.05 ps, a tenth of the
agreement asked for, so that two settings with the same limit are not set
apart by where their brackets ended. A candidate passes when every point lies
within 0.5 ps of the reference, and when a sweep in 0.5 ps steps over 10 ps
either side of each point's own value shows no fail at a larger offset or
width than a pass. A bracketing search never sees such a fail, so it would
write its passing end wherever the verdicts happen to turn.

The study of 2026-12-20 (``reports/study.md``, finished at 23:32 UTC, its
sessions on two to seven cores beside ``make lib``) found:

.. list-table::
   :header-rows: 1

   * - setting
     - worst error (ps)
     - sweeps not monotonic
     - time points per transient
     - core-s per transient
   * - gear, default tolerances, 1 ps (the reference)
     - 0
     - not swept
     - 11046
     - 5.232
   * - trap, default tolerances, 10 ps (the library before)
     - -0.79
     - 0
     - 985
     - 0.578
   * - trap, default tolerances, 5 ps (the library's)
     - -0.42
     - 0
     - 1929
     - 0.915
   * - trap, reltol 1e-4, trtol 1, 5 ps
     - -0.22
     - 1
     - 1948
     - 0.992
   * - trap, reltol 1e-4, trtol 1, 20 ps
     - -1.09
     - 0
     - 578
     - 0.358
   * - gear, reltol 1e-4, trtol 1, 20 ps
     - -4.66
     - 0
     - 615
     - 0.400
   * - trap, reltol 1e-4, trtol 1, 100 ps
     - -8.89
     - 3
     - 233
     - 0.195
   * - trap, reltol 1e-3, trtol 1, 100 ps
     - -21.92
     - 8
     - 164
     - 0.130

Only trap with the default tolerances and a 5 ps step passes, at 1.58 times
the cost per transient of the fixed 10 ps step that built the library before.
Lifting the step with tightened tolerances cuts the time points of the quiet
windows, as the plan expected, but the flip-flop holds at 2.5074 ns move by up
to 1.09 ps under a 20 ps step and 8.89 ps under a 100 ps one, and a loosened
reltol under a 100 ps step gives eight sweeps with a fail above a pass, the
case of the review.

Both configurations take that setting, and ``config.load`` refuses a setting
that the study's report does not list as passed, or a report that is missing
or garbled. A latch's relaxed run takes the bench of its own preparation, and
a transient counts as aborted when it ends more than a sixth of the maximum
step before its stop time, which keeps an abort at the breakpoint visible
under the reference's 1 ps step as under 5 ps. ``tests/test_reference.py``
keeps two points at the first slews against the reference.

The library built with the 5 ps step (``make lib`` of 2026-12-20, 2 h 26 min
on six cores) cost less than the one built with 10 ps. The sg13g2_dfrbp_1
session at tt ran 5698 transients in 7133 core-s (1881 time points and
1.25 core-s a transient), against 5700 in 9184 core-s before. We put the
difference down to the plots that the old sessions kept, which no run
measured apart.

Grid and refinement
-------------------

Each table starts at 0.005 ns, so that an ideal clock in STA reads a measured
point, and goes on with the kit's seven slews (0.0186 to 2.5074 ns). The last
point is the pin's max_transition. After the grid, the midpoint of every
interval is simulated, and where linear interpolation misses it by more than
half the bound (5% or 2 ps, whichever is larger), the midpoint joins the grid
and its two halves are checked in the next round. A table may gain eight points.
A table that still misses after that fails its session.

The unseen-slew check then simulates 0.3 and 0.7 of every interval, points that
no refinement round can try, and compares them with interpolation of the
written table. Its report is in ``reports/``.

Corners
-------

Every cell is characterised at five corners of the kit's low-voltage models,
each in a session of its own that loads its section of cornerMOSlv.lib once.
A corner whose section is not in that file is refused, with the sections
found.

.. list-table::
   :header-rows: 1

   * - corner
     - section
     - VDD (V)
     - temperature (C)
     - shipped library compared
     - delay-guess factor
   * - tt
     - mos_tt
     - 1.20
     - 25
     - sg13g2_stdcell_typ_1p20V_25C
     - 1.0
   * - ss
     - mos_ss
     - 1.08
     - 125
     - sg13g2_stdcell_slow_1p08V_125C
     - 2.0
   * - ff
     - mos_ff
     - 1.32
     - -40
     - sg13g2_stdcell_fast_1p32V_m40C
     - 1.0
   * - sf
     - mos_sf
     - 1.20
     - 25
     - none
     - 1.25
   * - fs
     - mos_fs
     - 1.20
     - 25
     - none
     - 1.25

A corner's library takes its units, thresholds and slew derate from the
shipped library of that corner, or from the typical one at sf and fs, and its
operating conditions are the corner's own. The kit ships no library at sf and
fs, so signoff marks them ``unlike_kit`` and compares no table there.

Two things can break at the extremes, and the summary of every run fails on
both. At ff and -40 C the cell is fast, and the first point (0.005 ns) must
still be limited by the cell and not by T/0.6. At ss and 125 C the cell is
slow, and its relaxed delay must stay under the delay guess of the seeded
window. A search whose upper bracket still fails after four doublings fails
its session. ``reports/corners.md`` gives every table at 0.005 and 0.0186 ns
at each corner with its ratio to tt, and ``reports/corners.csv`` holds the
same figures for the ring oscillator's tracking report.

Pin capacitance
---------------

Each input is ramped up and down with the kit's first slew while the other
inputs sit at every combination of levels. The charge from its source over each
edge, divided by VDD, is its capacitance, and the largest over edges and states
is written as ``capacitance``.

For sg13g2_dfrbp_1 CLK at tt (run lib/tt 2026-12-19T23:41:45Z), the written
rise (3.746 fF) comes from the state
with D low and RESET_B high and the fall (3.727 fF) from D and RESET_B both
high, but the four states are within 0.02% of each other because CLK drives a
single inverter. A second method, which steps CLK through a 1 kOhm resistor and
integrates the resistor current until the pin settles, agrees with the written
rise and fall within 0.5%
(``tests/test_capacitance_direct.py::test_clock_capacitance_in_second_simulation``).
The shipped library gives 2.80 fF. In a scratch run that was not kept, the
charge that had flowed by the end of the 31 ps ramp was 2.82 fF (rise), and the
rest flowed in the next 70 ps while the internal clock inverter switched. We
count that charge because the pin's driver must supply it, so our value is the
larger one.

Worked example
--------------

sg13g2_dfrbp_1, CLK high pulse storing a 1, at T = 0.0186 ns, run
lib/tt 2026-12-19T21:51:16Z. The full ramp is 31 ps, so the brackets start at
31 ps and 531 ps.

.. list-table::
   :header-rows: 1

   * - transient
     - width (ps)
     - verdict
     - note
   * - 1
     - 531.0
     - pass
     - relaxed run, CLK to Q 178.5 ps; 20 times that is shorter than the
       window of 20 guessed delays that the run used (5.22 ns, from the guess
       of 250 ps plus 0.6 T at that time). The window then stayed. The
       present script runs this transient under five guessed delays
       (1.77 ns) and transients 2 to 14 under five times 178.5 ps (0.89 ns)
   * - 2
     - 31.0
     - fail
     - lower bracket, so the point is not edge-limited
   * - 3 to 14
     - 281.0, 156.0, 93.5, 124.8, 109.1, 101.3, 105.2, 107.2, 108.1, 108.6,
       108.4, 108.5
     - pass, pass, fail, pass, pass, fail, fail, fail, fail, pass, fail, fail
     - 12 bisection steps

The passing end, 108.64 ps, is the width for a stored 1. A stored 0 needs only
65.9 ps, so 108.6 ps is written. The shipped typical library gives 111.8 ps at
this slew. At 0.0966 ns the lower bracket (161 ps) already passes, and every
later point of this table is edge-limited.
