Clock buffer device study
=========================

rulv_clkbuf_8 is a buffer (X = A) of two inverting stages. The first stage
takes A and drives the internal node mid, and the output stage takes mid and
drives X. Every transistor is made of unit fingers of W = 0.42 um and
L = 0.15 um. The output stage has exactly 8 N fingers, and the first stage's
N fingers set the stage ratio (8 over the first stage's N fingers). The cell
is a double-height cell of at most 8 sites, which holds two bodies of 7 gate
columns on each side, so a candidate is drawable only when its N fingers and
its P fingers each add up to 14 or fewer.

This page tells you how the device pair, the P/N finger ratios and the stage
ratio were chosen, first on schematics and then on extracted layouts, and how
to run the study again.

Why one stage cannot be balanced
--------------------------------

A clock buffer must keep the duty cycle, so its rising and falling edges
must match at every corner. In one inverter stage with a P/N finger ratio r,
the pull-up current over the pull-down current is r divided by the N/P unit
current ratio. For the logic pair (nfet_01v8_lvt with pfet_01v8) that unit
ratio is 2.39 at harvester-typ and 0.43 at harvester-slow (see
``devices.rst``). A stage would be balanced at harvester-typ with r = 2.39 and
at harvester-slow with r = 0.43, so no single r serves both. The best
compromise, the geometric mean r = 1, still leaves the stage rising 2.4 times
slower than it falls at harvester-typ and falling 2.3 times slower than it
rises at harvester-slow.

Two stages compensate in delay. A rising input makes the first stage fall and
the output stage rise, and a falling input makes the first stage rise and the
output stage fall:

.. list-table::
   :header-rows: 1

   * - delay
     - first stage
     - output stage
   * - t_PLH
     - pull-down (N)
     - pull-up (P)
   * - t_PHL
     - pull-up (P)
     - pull-down (N)

Each delay is one pull-down edge plus one pull-up edge. When both stages have
the same P/N ratio and the same load per N finger, the two sums are equal
whatever the N/P current ratio, so the delay skew stays small at every
corner. The output transition, however, belongs to the output stage alone and
keeps its imbalance. This is why the clock buffers are held to two rows, one
on the delay skew and one on the transition ratio.

The tracking pair (nfet_01v8 with pfet_01v8_hvt) has an N/P unit ratio of
about 6.2 at harvester-typ and 6.3 at harvester-slow, so a P/N ratio near 6
balances one stage at both corners. With 8 N fingers in the output stage that
means about 48 P fingers, far more than a cell of 8 sites holds.

Specification rows
------------------

The limits are read from the locked rows ``clkbuf_8_delay_skew`` and
``clkbuf_8_transition_ratio`` of ``signoff/rulv.limits.toml``. Each must hold
at harvester-typ, harvester-slow and harvester-fast.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
     - row
   * - delay_skew_pct
     - 100 x \|t_PLH - t_PHL\| over their mean, both at 50 % of VDD
     - at most 10
   * - transition_ratio
     - slower over faster output transition, each 20 % to 80 % of VDD
     - at most 3

Candidates
----------

Both pairs are tried. For each pair, the P/N finger ratio of each stage is
taken separately from a list, and the first stage has 1, 2, 3, 4 or 6 N
fingers (stage ratios 8, 4, 2.67, 2 and 1.33). P fingers are the ratio times
the N fingers, rounded half up to a whole finger and never fewer than one.
Candidates that round to the same fingers are run once.

.. list-table::
   :header-rows: 1

   * - pair
     - N / P flavour
     - P/N ratios of each stage
     - candidates
     - drawable
   * - logic
     - nfet_01v8_lvt / pfet_01v8
     - 0.5, 0.625, 0.75, 0.875, 1, 1.25, 1.5
     - 140
     - 114
   * - tracking
     - nfet_01v8 / pfet_01v8_hvt
     - 1, 1.5, 2, 3, 6
     - 120
     - 17

Schematic stage
---------------

Each candidate is written as a schematic rulv_clkbuf_8 and run through the
bench deck at every corner, with the extracted rulv_buf_2 as driver and the
extracted rulv_inv_1 as loads. A candidate is admissible when it meets both
rows at all three corners. Among the candidates that are admissible and
drawable, the schematic stage takes the least mean delay,
(t_PLH + t_PHL) / 2, at harvester-slow. A tie would fall to the name.

The schematic leaves out the cell's own wiring, so this stage only narrows
the field. The final choice is made on extracted layouts.

Post-layout stage
-----------------

signoff judges the extracted cell, and its wiring changes the figures more
than the margins of the schematic stage allow for. On the extracted
``logic-3:3-8:8`` the wiring adds 2.6 fF to mid and 1.9 fF to X. Across the
drawn variants the mean delay at harvester-slow is 31 % to 37 % longer than on
the schematic, and the skew moves in either direction. ``logic-2:2-8:7``
meets the skew row as a schematic (7.6 % at harvester-slow) and misses it
once extracted (15.4 %), while ``logic-3:3-8:7`` misses it as a schematic
(16.4 % at harvester-typ) and meets it once extracted (6.2 %).

The post-layout stage therefore runs every candidate that the layout
generator can draw. ``draw_clkbuf_8(first_fingers, output_p)`` in
``rugged_swing/layout/cells.py`` draws the logic pair with 2, 3 or 4 fingers
on each side of the first stage and 7 or 8 P fingers in the output stage,
which gives six variants. For each variant the study does the following:

#. It draws the layout with the generator and writes it with gdstk, as
   ``python -m rugged_swing.layout`` does.
#. It writes the schematic in the form of
   ``cells/rulv_clkbuf_8/rulv_clkbuf_8.spice`` (XN0 and XP0 with the
   first-stage fingers, XN1 and XP1 with 8 and the output P fingers) and a
   signoff configuration that lists the variant as the only cell.
#. It runs ``signoff extract`` from the project's root. signoff refuses a
   layout that does not match the schematic, so each extracted netlist is
   known to hold the variant's fingers.
#. It runs the bench on the extracted netlist at the three corners, with the
   same extracted driver and loads as the schematic stage.

Every file of a variant is placed in its own folder,
``build/study/clkbuf/layout/VARIANT``:

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - ``rulv_clkbuf_8.gds``
     - the drawn layout
   * - ``rulv_clkbuf_8.spice``
     - the schematic that signoff matches the layout against
   * - ``signoff.toml``
     - the configuration that the extraction reads
   * - ``extracted/rulv_clkbuf_8.spice``
     - the extracted netlist that the bench runs
   * - ``extract.log``
     - the signoff command line and its output
   * - ``signoff/``
     - signoff's own logs of the extraction
   * - ``harvester-typ/`` and the other corners
     - the bench's deck, log and waveform at each corner

The configuration includes ``signoff/rulv.limits.toml``, names the variant's
layout and schematic in ``[library]``, marks VGND as joined by the row, and
repeats the ``[spice]`` table of ``signoff/rulv.toml``. It has no
``extracted`` key, because signoff reads that key as the project's own
netlist of the cell and never writes it. The study passes
``--to VARIANT/extracted`` instead, since by default ``signoff extract``
writes ``build/extracted``, which the library's sign-off uses. The study
checks that ``build/extracted/rulv_clkbuf_8.spice`` is unchanged after the
extractions.

The final pick is the least mean delay at harvester-slow among the variants
whose extracted layout meets both rows at every corner.

Result
------

On schematics, six candidates are admissible, and four of them are drawable,
all of the logic pair. The schematic pick is ``logic-3:3-8:8``: 3
nfet_01v8_lvt and 3 pfet_01v8 fingers in the first stage and 8 of each in the
output stage, a P/N ratio of 1 in both stages and a stage ratio of 2.67, with
11 N and 11 P fingers. Its mean delay at harvester-slow is 3.07 us.

Its margins are thin at harvester-slow: the skew is 9.16 % (0.84 below the
row) and the transition ratio 2.85 (0.15 below the row). The next candidates
by delay are ``logic-2:2-8:7`` at 3.42 us, with a skew of 7.6 % and a
transition ratio of 2.36 at harvester-slow, and ``logic-2:2-8:8`` at 3.45 us.
``logic-2:2-8:7`` and ``logic-2:1-8:4`` are admissible only because the two
stages may have different ratios.

The two admissible tracking candidates, ``tracking-4:6-8:12`` and
``tracking-6:18-8:24``, need 18 and 42 P fingers and are not drawable. Their
mean delays at harvester-slow (194 us and 134 us) are more than 40 times that
of the pick. The fastest drawable candidates (6 N fingers in the first stage,
about 2.86 us) all miss the skew row.

Once extracted, two of the six drawn variants meet both rows at every
corner, ``logic-3:3-8:7`` and ``logic-3:3-8:8``. The post-layout pick, and
the drawn cell, is ``logic-3:3-8:8``, with a mean delay of 4.16 us at
harvester-slow against 4.18 us for ``logic-3:3-8:7``. Its skew is at most
2.3 % (at harvester-fast), and its tightest margin is the transition ratio
of 2.52 at harvester-slow, 0.48 below the row. The extracted netlist of this
variant is the same as the library's ``build/extracted/rulv_clkbuf_8.spice``.
The variants with 2 or 4 first-stage fingers all miss the skew row, by up to
8.4 points.

The figures are sensitive to the load. The study was first run, with
``make study-clkbuf`` on the working tree of 2e73c55 and the generated table
of that run since replaced, before rulv_inv_1 and rulv_buf_2 were drawn and
extracted again with the rail implants, when the wiring
capacitance at the inverter's input was about a fifth larger (0.39 fF
against 0.32 fF). In that run only ``logic-2:2-8:7`` and ``logic-2:2-8:8``
were admissible and drawable, the skew of ``logic-3:3-8:8`` at harvester-slow
was 11.3 %, and the pick was ``logic-2:2-8:7``. The tables below are from the
run on the current extraction.

.. include:: clkbuf_devices_table.rst

The edge bench
--------------

``benches/edge_clkbuf_8.sp`` is the bench that signoff runs on the extracted
cell for both rows. An ideal source with 1 ns ramps drives rulv_buf_2, whose
output is the clock buffer's input A, and X is loaded by the inputs of 32
rulv_inv_1, each with its own open output. The input rises at the start and
falls 10 ms later, and the run ends 10 ms after that. At harvester-slow the
output of the slowest candidate (``tracking-1:1-8:48``) settled within 1 mV
1.9 ms after its input edge, and that of every logic candidate within 10 us,
so every corner settles with room to spare.

The deck writes v(a), v(x) and v(vpwr) with ``wrdata`` into the run's folder.
The post script ``python3 -m rugged_swing.edge "$SIGNOFF_DIR"`` reads them and
prints delay_skew_pct and transition_ratio, and then t_plh_ns, t_phl_ns,
rise_transition_ns and fall_transition_ns. Each crossing is placed on the
cubic through the four samples around it, as the characteriser does. The
script uses the standard library only, because signoff runs it with the
system python3. It exits with a non-zero status and a message on a missing
file, a garbled line, a waveform that never crosses a level or crosses it
more than once, an input whose edges come in the wrong order, and an output
that does not settle within 2 % of VDD of its rail before each edge and at
the end.

The deck sets the step control itself (``chgtol=1e-18 trtol=1``), because
signoff's header does not. With ngspice's defaults the whole run took 160
points, and at harvester-typ it left X 22 mV below VGND at the end. The deck
also sets ``numdgt=15``, because the default nine digits resolve only 0.1 ns
at 20 ms, which is about 3 % of a delay at harvester-fast. With these
settings the pick's delays and transitions agree within 0.5 % with runs whose
largest step is about a hundredth of an output transition, and lowering gmin
tenfold moves no figure by more than 0.01 %.

Run by ``signoff sim signoff/rulv.toml edge_clkbuf_8`` on the extracted cell,
the deck gives the same figures as ``rugged_swing.edge_bench`` to four
digits at every corner.

One run of the bench takes about 1.4 s of CPU time at every corner (mean
1.46 s at harvester-typ, 1.39 s at harvester-slow and 1.47 s at
harvester-fast, of which about 0.4 s loads the models), because the steps
follow the edges and not the length of the run.

Running the study
-----------------

The study reads ``build/extracted/rulv_buf_2.spice`` and
``build/extracted/rulv_inv_1.spice``, so run ``make extract`` first. The
post-layout stage also needs ``signoff`` on the PATH. Then, from the
checkout, run::

   make study-clkbuf

The schematic stage runs first. It runs one single-threaded ngspice process
for each candidate and corner, as many at once as the machine has cores, each
in a folder of its own under ``build/study/clkbuf``, and prints a line for
each run as it finishes. The post-layout stage then draws the six variants,
extracts them in parallel (one ``signoff extract -j 1`` each) and runs their
18 bench runs on the same number of jobs. The study prints a table of all
candidates with the schematic pick, then a table of the drawn variants with
their wiring, their figures, how much slower each is than its schematic, and
the post-layout pick. It writes ``build/study/clkbuf/study.json`` and
rewrites the generated table ``doc/clkbuf_devices_table.rst``, whose header
names the command, the commit and the time of the run.

A failed run, a figure that cannot be read, a drawing that the generator
refuses, a failed extraction or a missing extracted netlist stops the study
with a message and a non-zero status. No variant is ever left out. CI does not
run the study.

The tables on this page were made by ``make study-clkbuf`` at commit 2e73c55,
with the study's own files not yet committed and other jobs sharing the
machine. The whole study took 238 s on 8 jobs. The schematic stage took 780
ngspice runs (260 candidates at three corners), 1181 s of ngspice CPU time
and 223 s. The post-layout stage took 15 s, of which 7 s went to drawing
(mostly loading the technology), 2 s to the six extractions and the rest to
18 ngspice runs with 30 s of CPU time.

``CHOSEN`` in ``rugged_swing/clkbuf_study.py`` holds the post-layout pick,
and the study prints a note when a run picks another. If the pick changes,
set ``CHOSEN`` to the new name and redraw the cell to match.
``tests/test_clkbuf_study.py`` checks that
``cells/rulv_clkbuf_8/rulv_clkbuf_8.spice`` has exactly the fingers of
``CHOSEN`` and that the generator draws it. It also runs the schematic of
``CHOSEN`` at harvester-slow and compares it with the extracted cell through
the same bench, where the two values of \|t_PLH - t_PHL\| must agree within
20 % of the mean delay.
