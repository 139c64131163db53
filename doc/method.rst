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

.. list-table::
   :header-rows: 1

   * - cell and pin
     - pulse
     - prepared states (each is searched, the larger width is written)
     - Q must
   * - sg13g2_dfrbp_1 CLK
     - high
     - CLK low, Q at 0 (or 1), D at 1 (or 0) long before
     - take D at the rising edge and keep it
   * - sg13g2_dfrbp_1 CLK
     - low
     - CLK high, Q at 0 (or 1), D changed during the high phase
     - take D at the rising edge that ends the pulse
   * - sg13g2_dfrbp_1 RESET_B
     - low
     - Q at 1 and D at 1, once with CLK low and once with CLK high (master
       holding 1)
     - reach 0 and keep it after release
   * - sg13g2_dlhq_1 GATE
     - high
     - latch closed, Q at 0 (or 1), D at 1 (or 0)
     - take D and keep it after the latch closes

Q passes when it enters the band within 10% of VDD around its expected level
and never leaves it again until the end of the window. The judge counts band
exits on the simulated vector, so a failing pulse never needs a ``meas ...
when`` that cannot find its crossing. A bench whose prepared level equals its
expected level is refused, and so is a search in which Q already sits in the
band when the pulse starts.

Search
------

The lower bracket is T/0.6, the narrowest pulse whose edges reach the rail. The
upper bracket is 0.5 ns above it and is doubled up to four times while it
fails. The upper bracket runs first, and the delay from the active edge to the
Q crossing in that run sets the settling window of the search to 20 times that
delay (at least 1 ns). Every later transient stops at the end of its second
ramp plus that window. When the lower bracket passes, the entry is T/0.6 and it
is marked edge-limited. Otherwise 12 bisection steps bring the bracket under
0.13 ps, and the passing end is written.

Every transient prints a step line with its width, verdict, end time and stop
time, and every search prints one result line. The session fails as a whole on
an ngspice error, ``Timestep too small``, an abort, a singular matrix, a
transient that ended early, verdicts that are not monotonic in width, a
``fail`` line, or a missing result line. A failed cell is left out of the
library, and ``make lib`` leaves ``lib/`` untouched.

Transients run with ``method=trap`` and a largest step of 10 ps. In a trial
session on 2026-12-19 (sg13g2_dfrbp_1 CLK high at 0.0186 ns, run in a scratch
folder that was not kept), a 2 ps step gave 108.39 ps and the 10 ps step
108.64 ps, at a quarter of the cost per transient.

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

Pin capacitance
---------------

Each input is ramped up and down with the kit's first slew while the other
inputs sit at every combination of levels. The charge from its source over each
edge, divided by VDD, is its capacitance, and the largest over edges and states
is written as ``capacitance``.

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
     - relaxed run, CLK to Q 178.5 ps, window 3.57 ns from here on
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
