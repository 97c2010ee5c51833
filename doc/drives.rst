Drives and the leakage reference
================================

rulv_inv_4 and rulv_buf_8 are the library's first drives past 2, and
rulv_invhvt_1 is the hvt inverter against which the study holds every leakage
figure. All three are single-height cells on the template of
:doc:`template`, with the rail implants that it sets, and all three sit in the
wake-up counter (:doc:`block`).

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - N / P devices
     - fingers a side (N / P)
     - sites
     - area (um\ :sup:`2`)
     - bound
   * - rulv_inv_4
     - Y = !A
     - nfet_01v8_lvt / pfet_01v8
     - 4 / 4
     - 5
     - 6.256
     - the kit's inv_4, 5 sites (6.256 um\ :sup:`2`)
   * - rulv_buf_8
     - X = A
     - nfet_01v8_lvt / pfet_01v8
     - 3 / 3, then 8 / 8
     - 12
     - 15.0144
     - the kit's buf_8, 12 sites (15.0144 um\ :sup:`2`)
   * - rulv_invhvt_1
     - Y = !A
     - nfet_01v8 / pfet_01v8_hvt
     - 1 / 6
     - 7
     - 8.7584
     - none

Every finger is a unit of W = 0.42 um and L = 0.15 um. The areas are
signoff's figures ``CELL.area_um2`` from lvs, in the clean-clone ``.ci/run``
of commit d88d9d5 on 2 cores. The two bounds are ``[[goal]]`` rows of
``signoff/rulv.toml``, judged on those figures. Both are the SIZE of the kit's macro in its LEF,
so a cell one site wider fails.

Layout
------

Each cell draws its N and P fingers on one diffusion strip a side, with one
licon in each contact column. Rail contacts sit low in the N strip and high
in the P strip, which leaves three li1 rows free between the strips: a low
row, a pad row whose contacts sit on the met1 track at y = 1.19 um, and a high
row on the track at y = 1.53 um. Every input has its poly contact in the pad
row, with a poly bar across the gates that it drives, and every output joins
its drain columns in the high row, where its pin holds mcon sites on a track.

rulv_inv_4 puts A's contact between its second and third gates, over the
middle rail column, and joins its two drain columns in the high row. It takes
five sites, the kit's inv_4 width.

rulv_buf_8 has its input stage at the left of the strip and its output stage
at the right, sharing one rail column. A's contact sits on the input stage's
first rail column (on a track, at x = 0.85 um for three fingers). The inner
node runs in the pad row from the input stage's drains to a contact between
the second and third output gates. The first output drain column is therefore
split around the pad row, and X joins its four drain columns in both the low
and the high row.

rulv_invhvt_1 has six P fingers in one strip and its single N finger under
the fourth P gate, whose poly runs on down to the N strip. The N drain sits
under a P drain column, so one li1 column joins them. The P side is covered
by hvtp from y = 1.25 um up to the VPWR edge across the whole cell, as the
kit's own cells draw it, which also covers the strip along VPWR that every
single-height cell carries. The cell draws no lvtn. Six unit fingers in a row
need 2.83 um of diffusion, so the cell is seven sites wide. A narrower cell
would need P fingers wider than the unit, against the rule that every
transistor is built of unit fingers, or a second P row, for which the
single-height body has no room.

The rail-implant check of :doc:`template` (``rugged_swing.rail_implants``)
requires lvtn in every rulv cell, so that a cell read with the wrong layers
cannot pass. It accepts a single-height cell without lvtn when its hvtp
reaches below the strip along VPWR, which is true of rulv_invhvt_1 alone.
Run on the seven cells of commit d88d9d5 with the command of :doc:`template`,
it placed them in 553,760 arrangements around a shared rail corner, beside
each other and the kit's cells, and found no fault.

.. list-table::
   :header-rows: 1

   * - cell
     - ANTENNAGATEAREA of A (um\ :sup:`2`)
     - ANTENNADIFFAREA of the output (um\ :sup:`2`)
   * - rulv_inv_4
     - 0.504
     - 0.4704
   * - rulv_buf_8
     - 0.378
     - 0.9408
   * - rulv_invhvt_1
     - 0.441
     - 0.4641

The figures are those of ``make lef`` at commit d88d9d5, and
``tests/test_lef.py`` works each of them out from the finger counts and the
contact columns and compares it with the LEF writer.

Sizing
------

rulv_inv_4 and rulv_buf_8 take the logic pair's P/N ratio of 1 (:doc:`devices`,
P/N ratio). rulv_invhvt_1 takes the ratio of its own pair, nfet_01v8 with
pfet_01v8_hvt: the geometric mean of the two corners' N/P unit current ratios
is 6.16, which rounds to six P fingers for one N finger.

The input stage of rulv_buf_8 is sized for the least FO4 delay at
harvester-slow. One, two and three fingers a side were drawn, extracted and run
in an FO4 bench, in which a first copy of the variant drives the device under
test and three more copies, and the device under test drives four copies. Four
fingers would need 13 sites (5.98 um), past the bound, and were not drawn.
Three fingers give the least delay at every corner, so the cell has three.
The table is generated by ``make study-buf8`` into
``doc/buf_8_stages_table.rst``, and this one at commit d88d9d5:

.. include:: buf_8_stages_table.rst

The figures of rulv_buf_8 from this bench are compared at one point with its
Liberty tables. ``tests/test_buf_study.py`` runs the bench on
``build/extracted/rulv_buf_8.spice`` at harvester-typ and interpolates
cell_rise and cell_fall of the typical Liberty at the measured input
transition and at four times the capacitance of pin A. Each edge must agree
within 10%. In that test at commit d88d9d5, the bench's rising delay is 111.3 ns against 102.9 ns from the
Liberty (8.2% long) and its falling delay 131.1 ns against 128.3 ns (2.2%).
In a side run of 2026-12-21, not part of the repository, the same bench with
a straight input ramp and a lumped load of 12.72 fF agreed with the Liberty
within 0.3%, so the difference comes from the real
driver's edge, whose slow tail near VDD the straight ramp of the tables leaves
out. At harvester-fast the same test finds the rising delay 11.9% long
(3.03 ns against 2.71 ns), past the 10%, and that case stands as a listed miss
in ``signoff/pending``.

Figures
-------

The tables below are read from the Liberty files by ``make drive-figures``,
which writes ``doc/drive_figures_table.rst``:

.. include:: drive_figures_table.rst

Leakage
-------

The figures in this section are those of the Liberty files of commit d88d9d5,
which its clean-clone ``.ci/run`` on 2 cores built again and matched (signoff's
rebuilt check). rulv_invhvt_1 leaks 0.00333 pW at harvester-typ, 233 times less than
rulv_inv_1 (0.775 pW), and 49% of the kit's inv_1 at the same corner. It is
not less leaky than the kit's inv_1 in every state. Each cell leaks through
its pull-down with A low and through its pull-up with A high, and
rulv_invhvt_1 has a narrower pull-down (one 0.42 um finger against the kit's
0.65 um) but a wider pull-up (six 0.42 um fingers, 2.52 um, against the kit's
1.0 um), both of the same flavours as the kit's. The Liberty files give, per
input state:

.. list-table::
   :header-rows: 1

   * - corner
     - rulv_invhvt_1, A low / A high (fW)
     - kit inv_1, A low / A high (fW)
     - rulv_invhvt_1 over kit inv_1, mean
   * - harvester-typ
     - 3.37 / 3.28
     - 12.6 / 0.927
     - 0.49
   * - harvester-slow
     - 0.258 / 0.451
     - 2.62 / 0.322
     - 0.24
   * - harvester-fast
     - 3720 / 50500
     - 5560 / 12900
     - 2.93

At harvester-fast (100 C) the pull-up's leakage rises most, so rulv_invhvt_1
leaks 2.93 times the kit's inv_1. On each bit of ``limit`` in the block, the
leakage therefore follows the bit's value, and a bit held high costs about
four times the kit's inv_1 at that corner. The kit's inv_1 is on the block's
dont-use list (:doc:`block`), and of the inverters that the block may use
(rulv_inv_1, rulv_inv_4 and rulv_invhvt_1) rulv_invhvt_1 leaks least at every
corner, 18 times less than rulv_inv_1 at harvester-fast.

The leakage figure is compared at one point with a second simulation, a plain
operating-point deck outside the characteriser.
``tests/cases/leakage/invhvt_1_typ.sp`` holds the extracted
rulv_invhvt_1 at harvester-typ with A at 0 V and then at 0.5 V, and prints the
supply current in each state. ``tests/test_drive_leakage.py`` runs it and
compares VDD times each current with the Liberty's ``leakage_power`` of the
same state, and their mean with ``cell_leakage_power``, within 10%. Each figure
of the deck must also lie nearer its own state's Liberty figure than the other's,
because the two states differ by 3% only and a swap would pass the 10% alone.

.. list-table::
   :header-rows: 1

   * - input state
     - supply current (fA)
     - VDD x I (fW)
     - Liberty (fW)
   * - A low
     - 6.749
     - 3.375
     - 3.375
   * - A high
     - 6.553
     - 3.276
     - 3.276
   * - mean
     -
     - 3.325
     - 3.325

The deck uses the same models, options and ngspice as the characteriser, so
the comparison proves the states, the units and the averaging, not the device
models.

Checks
------

``signoff/rulv.toml`` lists the three cells, so signoff's drc, abutment, lvs,
pex, lef, original, logic, liberty, arcs and rebuilt checks judge them, and
its routed check proves them in the wake-up counter. ``python -m
rugged_swing.limits lib/*.lib`` finds their limits coherent with every other
cell of both libraries at each corner.
