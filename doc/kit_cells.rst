Kit cells at the harvester corners
==================================

sky130_fd_sc_hd ships Liberty only at 1.28 V and above, so at a harvester rail
its delays are unknown. This library characterises the kit cells that its
wake-up block may use, at the same three corners as its own cells, and writes
them into three Liberty files of their own:

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - Liberty
   * - harvester-typ
     - tt
     - 0.50 V
     - 25 C
     - ``lib/hd_harvester__tt_025C_0v50.lib``
   * - harvester-slow
     - ss
     - 0.40 V
     - 25 C
     - ``lib/hd_harvester__ss_025C_0v40.lib``
   * - harvester-fast
     - ff
     - 0.55 V
     - 100 C
     - ``lib/hd_harvester__ff_100C_0v55.lib``

The cells are listed once, in ``signoff/hd_harvester.cells.toml``. The
Makefile, the characteriser, the driver survey and ``signoff/hd_harvester.toml``
all read that list.

.. list-table::
   :header-rows: 1

   * - cells
     - use
     - views
   * - dfrtp_1, dfstp_1
     - flip-flops of the block
     - clock-to-Q, reset-to-Q or set-to-Q, setup, hold, recovery, removal,
       pulse widths, pin capacitance, leakage per state, energy
   * - nand2_1, nor2_1, xor2_1, xnor2_1, a21oi_1, o21ai_0
     - gates that the block's synthesis may use
     - every input-to-output arc, pin capacitance, leakage per state, energy
   * - inv_1, buf_2, clkbuf_8
     - the study's references, on the block's dont-use list
     - as the gates
   * - conb_1
     - tie cell of the flow
     - area, supply pins, the functions 1 and 0 of HI and LO, leakage
   * - tapvpwrvgnd_1, fill_1, fill_2, fill_4, fill_8, decap_3, decap_4,
       decap_6, decap_8, decap_12
     - physical cells
     - area, supply pins and leakage, no pins and no arcs

The sky130hd platform of OpenROAD-flow-scripts inserts the tap cell and the
four fill cells (``FILL_CELLS``). It inserts no decap cell unless a design adds
one to ``FILL_CELLS``, and the decap cells are characterised so that such a
design has their views too. Function strings, pin names and areas are the
kit's: the functions come from its Liberty and the areas from the SIZE of its
LEF macros.

Netlists
--------

Every cell is simulated on the kit's own layout, extracted by signoff with
wiring capacitance (``parasitics = "c"``), which is the netlist that signoff
simulates again. No kit cell is copied into this repository. The build reads
the kit from ``$PDK_ROOT`` and writes the netlists into ``build/extracted``.

The wiring capacitance matters at these supplies. At harvester-slow, with four
inv_1 loads and a 20 us clock ramp, dfrtp_1 takes 0.961 ms from clock to Q
rising on the extracted netlist and 0.456 ms on the kit's SPICE netlist,
which has no wiring (``tests/test_kit_second.py``, in the run of
2026-12-21). The plan's figure of about 0.44 ms for the block's clock period
came from the second.

Combinational cells
-------------------

The gates are characterised by the same code as the rulv cells (see
Characterisation), on the same axis rule: the input axis runs from half the
cell's intrinsic delay to the corner's transition limit, the slowest FO4
output transition of the survey, and the load axis from one unit gate to a
quarter past the load at which the slowest output edge, driven at the limit,
reaches the limit. ``max_capacitance`` is read from the finished tables at
that limit. Every input is run in every side state in
which it alone switches the output. Where all side states of an input give
the same sense, the input gets one arc whose every table entry is that of the
slowest side state at that point. The xor2_1 and xnor2_1 inputs are
positive-unate in one side state and negative-unate in the other, so they
keep one arc per side state, each with its ``when``.

The rule that adds table points differs from the rulv cells'. The
characteriser simulates every midpoint of the table, along each axis and
halfway along both, at the arithmetic mean of neighbouring index values, which
is where the arcs check looks between points. It reads the table there as a
Liberty reader does, by bilinear interpolation between the surrounding
points, and adds the midpoint's row or column wherever a delay or a
transition misses the simulated value by more than 4% of that value. The
rulv cells' rule judges delays only, along one axis at a time, against 5% of
the largest delay of the interval. On tables made under that rule,
``signoff run signoff/hd_harvester.toml`` found the fall transition of inv_1
at harvester-slow 5.7% off halfway between points, and with transitions added
to that rule it still found the rise transition of nand2_1 at harvester-fast
7.3% off (runs of 2026-12-21, during this change). The 1% below the check's
5% is room for the differences between two simulations of the same point: at
that inv_1 point the characteriser's value lay 1.3% from signoff's.

Every kit table starts at 5 x 5 points, and points are added where the rule
asks. Four gates were run once with the table of each arc judged on its own
(o21ai_0 and a21oi_1 at harvester-typ, xnor2_1 and nand2_1 at
harvester-slow, in a side run that is not part of the repository): in three
of them every arc asked for nearly the same rows and columns, and only
xnor2_1 had one arc that asked for none. A template of its own for each arc
would therefore save little, and the arcs of a cell share their axes.

Flip-flops
----------

``rugged_swing.sequential`` characterises dfrtp_1 and dfstp_1. Each ngspice
run holds a list of trials, each a transient with piecewise-linear sources on
CLK, D and the reset or set pin, and the waveforms are measured in Python.
Every trial starts with the reset or set pin asserted, so that Q starts at a
known level.

.. list-table::
   :header-rows: 1

   * - table
     - axes
     - how it is made
   * - clock-to-Q, rise and fall
     - 5 x 5 at the start, clock transition by load
     - the pin is released, then D is taken on two clock rises, so that Q
       leaves its reset level and comes back
   * - reset-to-Q (dfrtp_1) or set-to-Q (dfstp_1)
     - 5 x 5 at the start, pin transition by load
     - Q is clocked away from the reset level, CLK and D are set to a side
       state, and the pin is asserted
   * - setup and hold, for a rising and a falling D
     - 3 x 3, clock transition by D transition
     - bisection, below
   * - recovery and removal
     - 3 x 3, clock transition by pin transition
     - bisection, below
   * - pulse widths: CLK high and low, the reset or set pin low
     - 3 points of the pin's transition
     - bisection, below
   * - pin capacitance
     - one figure per pin and edge
     - charge over swing of each input on its own edge, at the quickest
       transition
   * - clock energy
     - every point of the clock transition axis
     - a rise with D equal to Q and a fall, with Q standing
   * - leakage
     - 12 states of CLK, D, the pin and Q
     - the mean supply current over the last tenth of a long hold in each
       state

A flop's input axis starts at half its quickest output transition at one unit
gate, not at half its clock-to-Q, which is many times longer than the edges
that drive it, and ends at the corner's transition limit. The constraint
grids take the first, middle and last points of that axis as first laid out.
Like the kit's own templates, a constraint table's first index is the clock
transition (``related_pin_transition``) and its second the constrained pin's.
The energy of each edge is the supply's energy less the leakage of the state
before the edge up to Q's 50 % crossing and of the state after it from there,
as for the gates.

The reset-to-Q and set-to-Q delays depend on the levels of CLK and D, and
which state is slowest changes with the pin's transition as well as with the
load. Once the axes are known, all four side states are run at the four
corners of the grid. The table is made in the state that is slowest at the
quickest transition and lightest load, and also in any state that is more
than 2% slower at another corner. Each delay and energy entry is that of the
slowest of them, and each transition entry the greatest of theirs, since the
transition of the slowest state alone jumps where another state takes over,
and no added point mends a jump.

Bisection
~~~~~~~~~

Each constraint point is searched by bisection of the offset between the two
edges (the 50% times of the constrained pin and of the clock, or the pulse
width). All points of a table advance together, one ngspice run per round,
and every table has runs of its own.

A trial passes in one of two ways:

- Where Q must switch (setup, hold, recovery and the three pulse widths), Q
  must end within 10% of VDD of its new level, and its last crossing of half
  VDD must come no more than 10% later after the clock or pin edge than in
  the trial at the easy end of the range (its settled clock-to-Q).
- Where Q must stand (removal), Q must stay within 10% of VDD of its level
  throughout.

The search range reaches 3 clock-to-Q delays plus both ramps on either side
of zero. The first round tries the ends of a near bracket, a third of that
reach on either side, and where the limit lies outside it, the next round
tries the reach's end on that side. The trial at the reach's easy end, run in
the first round, gives the settled clock-to-Q. The easy end of the reach must
pass and its hard end must fail, or the characterisation stops with an error
rather than report the end of the range. With the near bracket the searches
of dfrtp_1 took 7 rounds where they took 9 (``make profile-char``, runs of
2026-12-21). A pulse width is never shorter
than its own ramps, so
where a pulse of exactly its own ramp already works, that ramp is the
figure. The search stops when the passing and failing offsets are within 10%
of the point's time scale, which is the flop's least clock-to-Q or 40% of the
slower ramp at that point, whichever is longer. The passing offset is the
table entry. A search of more than 24 rounds stops with an error.

signoff's arcs check asks that the cell works at each figure and is disturbed
30% short of it, or one tenth of a clock-to-Q or a twentieth of the ramp if
that is more. The 10% push-out of the pass rule lies between the two, and the
step of the search is below the shortest of those margins.

Physical cells
--------------

The tie, tap, fill and decap cells get area, supply pins and leakage, and no
arcs. The leakage is the supply current at the operating point of the
extracted netlist. No current path runs between the rails of any of them:
the fill and tap cells hold no device, conb_1 ties each output to a rail
through poly, and each decap transistor has its drain and source on one rail.
The fill, tap and tie cells therefore show no leakage at all, and the decap
cells show 1.2e-6 pW to 5.5e-6 pW, the same for every size, which is the
solver's floor rather than a leakage of their devices.
``tests/test_kit_second.py`` holds every physical cell to that (none, or
below 1e-4 pW for a decap). signoff does not simulate these cells again,
since they have no arc. conb_1's outputs are checked to sit at their rails.

Building and checking
---------------------

.. code-block:: console

   make kit-extract
   make kit-char
   make kit-lib
   signoff run signoff/hd_harvester.toml

``make kit-char`` writes one JSON record per cell and corner into
``build/kit_char``, and ``make kit-lib`` writes the three Liberty files into
``build/lib`` with the same writer as the rulv Liberty. ``make update-views``
copies them into ``lib/``, and the rebuilt check of
``signoff/hd_harvester.toml`` compares the two. ``make test`` runs that
configuration after ``signoff/rulv.toml``.

Budget
------

The plan gives the kit cells 20 CPU-minutes for all three corners. The table
below lists the ngspice CPU time of each cell at each corner, in CPU-s, as
``make kit-char`` printed it on 8 cores in the run of 2026-12-21 that wrote
the committed Liberty files (``make bench-char`` prints the same table from
the records of the last run). The last column is the same cell's time in the
run of 2026-12-21 that wrote the files before them, on the same machine.

.. list-table::
   :header-rows: 1

   * - cell
     - typical
     - slow
     - fast
     - CPU-s in all
     - before
   * - dfstp_1
     - 250.4
     - 268.0
     - 245.1
     - 763.6
     - 1584
   * - dfrtp_1
     - 209.6
     - 215.2
     - 206.3
     - 631.2
     - 1786
   * - o21ai_0
     - 108.3
     - 87.0
     - 116.2
     - 311.6
     - 355
   * - a21oi_1
     - 131.6
     - 105.8
     - 53.0
     - 290.5
     - 514
   * - xnor2_1
     - 117.6
     - 123.1
     - 45.2
     - 285.9
     - 606
   * - xor2_1
     - 42.3
     - 47.4
     - 44.4
     - 134.1
     - 760
   * - nand2_1
     - 30.3
     - 37.4
     - 33.9
     - 101.5
     - 77
   * - nor2_1
     - 37.6
     - 36.3
     - 26.2
     - 100.1
     - 124
   * - clkbuf_8
     - 28.8
     - 21.2
     - 28.9
     - 78.8
     - 237
   * - inv_1
     - 21.7
     - 27.4
     - 13.8
     - 62.9
     - 47
   * - buf_2
     - 12.5
     - 12.5
     - 11.8
     - 36.8
     - 80
   * - the eleven physical cells
     -
     -
     -
     - 14.5
     - 11
   * - all
     -
     -
     -
     - 2811 (47 CPU-min)
     - 6182 (103 CPU-min)

The stage is 2.2 times cheaper than before, and still 2.3 times its line. The
changes that made it cheaper, and the share of each, are in the profile of
:doc:`characterisation` (section Profile). The flops still take about
half: in the profile of dfrtp_1 at harvester-slow the nine constraint
searches took 55 %, with about 8 trials of 0.16 CPU-s for each of the 63
points and a process of about 0.65 CPU-s for each round of each table, and
the two delay tables a third. Of the gates, o21ai_0, xnor2_1 and a21oi_1 take the most,
because at a 5 x 5 start their tables bend along most intervals of both axes
and the second table run simulates the new midpoints against every point of
the other axis. No table point, constraint point or rule of the checks was
cut for the budget.

The line is written for 2 cores. In the clean-clone ``.ci/run`` of commit
f7eb2fa pinned to 2 cores the stage took 765.9 CPU-s of ngspice (399 s),
within its 20 CPU-minutes. The same work took 1769.0 CPU-s (935 s) in the
2-core run of commit 19b2b17 on another machine, so the stage's time moves by
a factor of about 2.3 between the machines that CI runs on.

Figures
-------

The table below is generated from the Liberty files by:

.. code-block:: console

   .venv/bin/python -m rugged_swing.kit_figures --lib build/lib --out doc/kit_cells_table.rst

.. include:: kit_cells_table.rst
