Characterisation
================

Kit driver survey
-----------------

The input-transition axis of the library's Liberty tables must end at the
slowest output transition that a kit cell of the block's list can present to
a rulv input. The survey bench, ``benches/kit_drivers.py``, measures that
transition at the three harvester corners. It simulates every cell listed in
``signoff/hd_harvester.cells.toml`` with ngspice on the kit's own layout, as
extracted by signoff.

Each cell drives the switching input of four copies of itself (FO4).
Transitions are measured from 20 % to 80 % of VDD, and every input ramp is
straight.

For a combinational cell the bench reads the output function from the kit's
Liberty and runs every input in every side state in which that input alone
switches the output. The four load copies are held in the same side state,
with their outputs left open. A first run with a short input ramp gives the
cell's own output transitions. In a second run in the same ngspice process,
each input edge gets the output transition of the same sense, as it would in
a chain of the cell. The cell's figure is the slowest transition over its
inputs, side states and edges.

For the two flops, Q drives the D inputs of four copies. The copies' CLK is
held high and their RESET_B or SET_B is held inactive. Their masters are then
closed, as in a chain of flops on one clock, where Q moves just after the
clock edge that every D input shares. The flop under test is clocked three
times with its own reset or set inactive: once with D low to clear the state
that the operating point left, then with D high (Q rises) and with D low
again (Q falls). In the second run CLK and D get the flop's own Q transition
of the same sense, as if another flop of the list drove them. Q is driven by
the flop's output inverter, so the clock ramp changes its transition by less
than 0.3 %, and the slow ramp keeps the figure on the safe side.

The bench stops with an error when an output has not settled within 10 % of
its rail before the next edge, when a transition is not positive, or when a
measured input ramp differs from the intended one by more than 2 %. It also
stops when an extracted netlist is missing or has no ``.subckt`` line.

Every deck of the project takes its step control from the shared corner
header (``rugged_swing.spice.corner_header``), which sets ``chgtol=1e-18`` and
``trtol=1``, because the default chgtol of 1e-14 C exceeds the whole charge
swing of these nodes. In a comparison run that is not part of the
repository, every survey transition lay within 1.5 % of a run whose largest
step was a thirtieth of the fastest transition.

Running the survey
~~~~~~~~~~~~~~~~~~

The bench needs the extracted netlists in ``build/extracted``. If they are
missing, extract them first (about 4 s):

.. code-block:: console

   signoff extract signoff/hd_harvester.toml
   .venv/bin/python benches/kit_drivers.py

The bench prints each cell's transitions as its run ends, then the table of
figures, and writes ``build/survey/kit_drivers.json``. It runs one
single-threaded ngspice process per cell and corner, as many at a time as
the machine has cores.

.. list-table::
   :header-rows: 1

   * - option
     - meaning
   * - ``--out FOLDER``
     - output folder (default ``build/survey``)
   * - ``--corner NAME``
     - corner to run, repeatable (default all three)
   * - ``--cell NAME``
     - cell of the list to run, repeatable (default all)
   * - ``--gmin S``
     - ngspice gmin (default 1e-16 S)

The library reads the result with
``rugged_swing.survey.slowest_transition(path, corner_name)``, which returns
the corner's slowest transition in seconds. It raises ``SurveyError`` when the
file is missing or is not valid JSON, when the corner is missing, or when the
value is missing or is not a finite, positive number.

Results
~~~~~~~

The figures below were printed by ``benches/kit_drivers.py`` (``make
survey``) in a run on eight cores. The slowest figure of each corner, which
sets the end of the Liberty input axis, was the same in the CI runs that
built the committed Liberty files. Each arc is written as the switching pin,
the side state in parentheses and the output edge. A flop's arc is its CLK pin, with D and the inactive reset
or set as the side state.

.. list-table::
   :header-rows: 1

   * - cell
     - harvester-typ arc
     - (us)
     - harvester-slow arc
     - (us)
     - harvester-fast arc
     - (ns)
   * - dfrtp_1
     - CLK (D=1 RESET_B=1) rise
     - 1.977
     - CLK (D=1 RESET_B=1) rise
     - 179.9
     - CLK (D=0 RESET_B=1) fall
     - 9.503
   * - dfstp_1
     - CLK (D=1 SET_B=1) rise
     - 2.167
     - CLK (D=1 SET_B=1) rise
     - 231.6
     - CLK (D=0 SET_B=1) fall
     - 10.02
   * - nand2_1
     - A (B=1) rise
     - 2.156
     - A (B=1) rise
     - 225.2
     - A (B=1) fall
     - 26.12
   * - nor2_1
     - B (A=0) rise
     - 5.517
     - B (A=0) rise
     - 485.3
     - B (A=0) rise
     - 17.60
   * - xor2_1
     - B (A=0) rise
     - 9.940
     - B (A=0) rise
     - 843.7
     - B (A=1) fall
     - 44.26
   * - xnor2_1
     - B (A=0) rise
     - 8.891
     - B (A=0) rise
     - 826.8
     - B (A=1) fall
     - 52.90
   * - a21oi_1
     - B1 (A1=1 A2=0) rise
     - 5.781
     - B1 (A1=1 A2=0) rise
     - 526.5
     - A1 (A2=1 B1=0) fall
     - 26.25
   * - o21ai_0
     - A1 (A2=0 B1=1) rise
     - 2.694
     - A1 (A2=0 B1=1) rise
     - 337.8
     - B1 (A1=1 A2=0) fall
     - 24.25
   * - inv_1
     - A rise
     - 2.097
     - A rise
     - 208.0
     - A fall
     - 9.435
   * - buf_2
     - A rise
     - 0.878
     - A rise
     - 85.58
     - A fall
     - 4.809
   * - clkbuf_8
     - A rise
     - 0.634
     - A rise
     - 70.26
     - A rise
     - 4.839

The slowest transition of each corner is the figure that the Liberty axis
must reach:

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - arc
     - transition
   * - harvester-typ (tt, 0.50 V, 25 C)
     - xor2_1
     - B (A=0) rise
     - 9.94 us
   * - harvester-slow (ss, 0.40 V, 25 C)
     - xor2_1
     - B (A=0) rise
     - 843.7 us
   * - harvester-fast (ff, 0.55 V, 100 C)
     - xnor2_1
     - B (A=1) fall
     - 52.9 ns

Note that xor2_1 and xnor2_1 set the axis at the typical and slow corners,
four to five times the rise transition of inv_1.

A test checks the method against a five-stage chain of inv_1 at
harvester-slow, each stage loaded by four inputs. The chain's fourth stage
rises in 202.7 us, against 208.0 us from the survey.

In three runs of the bench on eight cores the survey took about 120
CPU-seconds, 18 s of wall time, and 97.2 CPU-s in the two-core CI run named
under Cell characterisation. The three corners take about the same share.
A side run of the same decks with no time steps, which is not part of the
repository, put roughly 45 CPU-seconds on loading the models and expanding
the kit's transistor subcircuits, 3660 instances in all. The ``cpu_s`` figure of each
cell in the JSON file is the CPU time of its ngspice process.

Cell characterisation
---------------------

The characteriser, ``rugged_swing.characterize``, writes the timing, power and
pin figures of each cell at each harvester corner. It simulates the netlist
that ``signoff extract`` writes to ``build/extracted/CELL.spice``, never the
schematic, so that signoff's arcs check simulates the very netlist that the
tables came from. Every deck includes the corner's model files from
``libs.tech/combined`` directly and sets ``gmin=1e-16`` and ``abstol=1e-18``
beside the step control described above.

Each cell and corner is one job in its own run folder,
``build/char/run/CORNER/CELL``. A job runs one single-threaded ngspice
process at a time, and up to one job per core runs at a time.

#. The sizing run reads the supply current in every input state and finds
   the cell's time scale. For each arc it switches the input with the
   corner's short ramp, then again with a ramp of a tenth of the shorter
   delay, once at a load of one unit gate and once at 30 unit gates, and
   then with a ramp at the corner's transition limit at the same two loads.
   A unit gate is the gate capacitance of one nfet_01v8_lvt and one
   pfet_01v8 unit, read from the unit bench at the same corner. The largest
   time step of each sizing run is the same share of its slot as a table
   point's.
#. The first table run simulates every point of both axes and the
   arithmetic or geometric midpoint between each pair of neighbours, 13 x 13
   points for each arc of an rulv cell and 9 x 9 for a kit cell, all in one
   ``.control`` block. Each point writes its waveforms, which the
   characteriser measures in Python and then deletes.
#. Where a delay bends (see below), further table runs simulate only the
   points that the added midpoints need, until no interval bends. The
   number of these runs is limited to six in all, and a cell that still
   bends after the sixth stops with an error.

Axes
~~~~

The corner's transition limit is the survey's slowest FO4 transition (the
table above). Every input of every cell, rulv and kit alike, carries it as
``max_transition``, and every input axis ends there. The intrinsic delay of a
cell is the largest, over its arcs, of the mean of the rise and fall delay at
one unit gate with the fast ramp.

.. list-table::
   :header-rows: 1

   * - axis
     - first point
     - last point
   * - input transition
     - half the intrinsic delay, or for a flip-flop half its quickest output
       transition at one unit gate, because its clock-to-Q dwarfs the edges
       that drive it
     - the corner's transition limit
   * - load
     - one unit gate
     - 1.25 times the load at which the slowest output edge, driven at the
       limit, reaches the limit, from a straight line through the sizing
       run's transitions at 1 and 30 unit gates

The rulv cells start with seven points on each axis and the kit cells with
five, spaced geometrically. Within the transition limit the flip-flops' tables
and those of xor2_1 at harvester-slow kept seven points without a bend in
runs of ``make kit-char`` and ``make profile-char`` on 2026-12-21, and a start at five needs half the midpoints to prove a
table straight. A
midpoint joins its axis where straight interpolation between its neighbours
misses any delay table of the cell by more than 5 % (or 2 ps), the tolerance
of signoff's arcs check. For an rulv cell the 5 % is taken of the largest
delay magnitude among the midpoint and its two neighbours, because at slow
inputs the delay passes through zero (see Results), where a share of the
midpoint's own delay would call for points without end. A kit cell is held
to 4 % of each midpoint's own delay and transition, read between the points
as a Liberty reader interpolates. The next run then checks the midpoints of
the new intervals, and so on, so that every interval of the written axes
has had its midpoint simulated and found within the tolerance.

Each output's ``max_capacitance`` is read from the finished tables: it is the
least load at which any row of any of its transition tables, read straight
between the points, reaches the corner's transition limit, or the load axis's
end where none does. An output driven within its limits therefore never gives
an input a slower edge than that input's ``max_transition``. Every corner's
Liberty file then carries the least of the three corners' values (see
Liberty and Verilog). In the trial block, where ``max_capacitance`` was the
end of a load axis that reached 20 intrinsic delays, ordinary routed nets of
six to eight loads broke the inputs' limits.
``test_max_capacitance_against_a_plain_transient`` (``tests/test_kit_second.py``)
checks the figure with a transient written by hand: inv_1, driven at each
corner's limit into the written ``max_capacitance`` (37.0 fF), gives a slower
output transition of 1.000 times the limit at harvester-slow, the corner the
figure came from, and 0.954 and 0.793 times it at harvester-typ and
harvester-fast (run of 2026-12-21 on the committed files).

Measurements
~~~~~~~~~~~~

At each point the input rises in one transient and falls in another, each
time along a straight ramp whose 20 % to 80 % time is the axis value, and each
transient starts from the operating point of the state that its edge leaves.
Each edge has a window from the start of its ramp to 12 predicted delays plus
transitions of the output edge that it makes after the ramp's end, and the
largest time step is a 400th of the ramp and that slot. With one slot for
both edges, sized by the slower, the falling output of xor2_1 at
harvester-slow, five times quicker than its rising one, moved by 1 % against
a tenth of the step (side run of 2026-12-21 over 15 points of each arc, not
part of the repository; ``test_xor2_point_agrees_with_a_tenth_of_the_step``
now holds one of them). When both edges ran in one transient, a node of
a21oi_1's pull-up stack that floats while A1 and A2 are high was still
drifting when the second edge came, and the rising output of arc A1 read 6 %
slow at harvester-fast (33.58 ns in the Liberty file of the earlier change
against 31.66 ns from its settled state, in a side run of 2026-12-21;
``test_point_does_not_depend_on_the_slot`` now holds that point).

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - delay
     - from 50 % of the input to 50 % of the output
   * - transition
     - 20 % to 80 % of the output
   * - internal energy
     - VDD times the supply's charge over the window, less C VDD\ :sup:`2`
       of the load on a rising output, less the leakage of the state before
       the edge up to the output's 50 % crossing and of the state after it
       from there to the end of the window
   * - pin capacitance
     - the input's charge over swing at the fastest ramp and lightest load,
       for each input edge, the largest over the pin's arcs; ``capacitance``
       is the mean of the two edges
   * - leakage
     - the supply current times VDD in each input state;
       ``cell_leakage_power`` is the mean over the states

At harvester-typ a logic unit leaks 0.24 pA to 2.9 pA (:doc:`devices`), yet
over the long windows toward a table's slow end the leakage taken out is
larger than the edge's own energy. With the mean of the two states' leakage
over the whole window, the internal energy of rulv_buf_2 moved by more than its
own size when the window doubled. With each state's leakage on its
side of the crossing it moves by less than 0.1 %
(``test_energy_does_not_depend_on_the_window``). At harvester-slow that does
not hold everywhere: an internal node of xor2_1 still moves current at the
end of the window, and the energy of its falling output at one point goes
from -0.012 fJ to -0.002 fJ when the window doubles. That case is kept as a
listed miss (``test_slow_energy_does_not_depend_on_the_window`` and
``signoff/pending``).

A measurement fails, and stops the job, when a crossing lies outside its
window, when the output has not settled within 2 % of its rail by the end of
the window, or when a waveform or a printed figure is missing or garbled.

Now and then ngspice stops a transient with "Timestep too small" a fraction of
a picosecond after its start. rulv_invhvt_1 at harvester-fast lost one of its
338 transients in this way, and two others when the whole table ran again at
80 % of every step. In a side run of 2026-12-21 the first of them went
through at 0.7, 0.8, 0.9, 0.95, 1.05, 1.1 and 1.2 times its largest step, and
stopped at 0.5 as at 1.0. The characteriser therefore finds
the transients whose waveform ends before their stop time and runs those
alone again, at 90 % and then 80 % of their step. A transient that stops at
every step, a waveform that still ends early and a stop with no short waveform
fail the job (``tests/test_characterize.py``). Running the whole table again
with every step shortened, as an earlier version did, moved the failure to
other transients of the same table. The retry changed the figures of one kit
cell, o21ai_0 at harvester-fast, whose first table had run again whole
before, and the committed Liberty files were written again with it.

A pin whose arcs all have one sense in every sensitising side state gets one
arc, with the slowest side state at each table point. A pin of both senses,
as in an XOR, gets one arc for each side state with its ``when``.

Running it
~~~~~~~~~~

``make lib`` runs the survey, the characteriser and the Liberty writer, and
``make verilog`` then writes the models. The characteriser on its own is:

.. code-block:: console

   .venv/bin/python -m rugged_swing.characterize rulv_inv_1 rulv_buf_2

It writes ``build/char/CORNER/CELL.json`` and ends with a table of each
job's intrinsic delay, axes, table size and ngspice CPU time. Use
``--corner`` (repeatable) to run part of it, ``--jobs`` to set the number of
jobs at a time (default: the number of cores), ``--survey`` for another
survey file and ``--gmin`` to change gmin.

Results
~~~~~~~

The table below was printed by ``make char`` on eight cores on 2026-12-21, in
the run that wrote the committed Liberty files. The table size counts the
axis points after points were added at bends.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - intrinsic delay
     - input axis
     - load axis (fF)
     - table
     - CPU-s
   * - rulv_inv_1
     - harvester-typ
     - 20.0 ns
     - 10.0 ns to 9.94 us
     - 0.626 to 125
     - 10 x 7
     - 10.1
   * - rulv_inv_1
     - harvester-slow
     - 564 ns
     - 282 ns to 844 us
     - 0.565 to 182
     - 16 x 14
     - 35.4
   * - rulv_inv_1
     - harvester-fast
     - 0.566 ns
     - 0.283 ns to 52.9 ns
     - 0.770 to 127
     - 8 x 7
     - 8.5
   * - rulv_buf_2
     - harvester-typ
     - 81.7 ns
     - 40.9 ns to 9.94 us
     - 0.626 to 2390
     - 8 x 7
     - 17.1
   * - rulv_buf_2
     - harvester-slow
     - 2.17 us
     - 1.09 us to 844 us
     - 0.565 to 2530
     - 11 x 14
     - 49.3
   * - rulv_buf_2
     - harvester-fast
     - 2.07 ns
     - 1.03 ns to 52.9 ns
     - 0.770 to 671
     - 7 x 7
     - 13.4

The nine jobs of the three cells took 286.7 CPU-s of ngspice. The budget of
the rugged-swing architecture (section Budgets) gives the four cells of
release 0.1 at three corners 10 CPU-minutes.

With the three cells of release 0.2 step 10 the library has seven cells,
and their 21 jobs took 238.9 CPU-s of ngspice in the clean-clone ``.ci/run``
of commit d88d9d5 on 2 cores (130 s of wall time for the stage, against the
plan's line of 12 minutes at release 0.2). rulv_buf_8 at harvester-slow took
the most, 38.6 CPU-s.

In every case the input axis ends at the corner's transition limit, which
lies 25 to 1500 times past the cell's own intrinsic delay. The load axes now
reach the load at which each output, driven at that limit, gives an edge as
slow as the limit, so the load axis of rulv_buf_2, the strongest driver,
ends at 2.39 pF at harvester-typ.
At the slowest inputs of the typical and slow corners the delay goes
negative, because the output crosses 50 % of VDD before the input does. The
tables keep these values as ngspice gives them. The slow corner needs the
most points: its axes span more than three decades, and its delay passes
through zero.

The Schmitt inverter
~~~~~~~~~~~~~~~~~~~~

rulv_stinv_1 goes through the same characteriser. Its delay is measured from
the 50 % crossing of the input like every other cell's, while the output
switches when the input reaches V_TH+ (about 67 % of VDD) or V_TH- (about
47 %), and near a threshold it switches slowly. Its delay therefore grows
with the input transition, to 0.6 to 0.8 times the transition at the slow end
of the axis. That growth is close to straight on the geometric axis, and the
kept 7 x 7 points. In the run of ``make char`` named under Results, the
characteriser printed:

.. list-table::
   :header-rows: 1

   * - corner
     - intrinsic delay
     - input axis
     - load axis (fF)
     - table
     - CPU-s
   * - harvester-typ
     - 69.0 ns
     - 34.5 ns to 9.94 us
     - 0.626 to 399
     - 7 x 7
     - 51.0
   * - harvester-slow
     - 2.03 us
     - 1.01 us to 844 us
     - 0.565 to 586
     - 7 x 7
     - 54.3
   * - harvester-fast
     - 1.89 ns
     - 0.945 ns to 52.9 ns
     - 0.770 to 300
     - 7 x 7
     - 47.7

The input capacitance of rulv_stinv_1 (10.2 fF to 12.5 fF over the corners) is many times
that of rulv_inv_1 (9 times at harvester-typ, 10.8 fF against 1.20 fF),
because A drives 20 of the 28 unit gates. In a sign-off run of 2026-12-20,
at harvester-slow with a 275 us input transition and 95.3 fF, the table put
the rising output 158.7 us after the input's 50 % point, and signoff's arcs
check simulated 158.5 us.

Checks
~~~~~~

``signoff run signoff/rulv.toml`` passes logic, liberty, arcs and rebuilt on
all three cells at all three corners. In the CI run of 2026-12-20 at the landing of the
characteriser, the largest difference
that arcs reported between a table and its own ngspice run was 4.5 %, the
fall delay of rulv_buf_2 at harvester-slow with a 160 us input transition
and 5.69 fF (16.46 us in the table, 15.75 us in signoff's run). The next was
4.0 %, a falling output transition of rulv_buf_2 at harvester-typ with a
3.98 us input transition and 4.05 fF (191.4 ns in the table, 199.4 ns in
signoff's run). At a hundredth of the characteriser's step the same points
give 16.45 us and 190.9 ns (``test_table_step_agrees_with_a_finer_run``), so
the tables are converged there, and the margin to the 5 % limit goes to
signoff's own run, whose deck for the first point allows a largest step of
27.9 us on a 557 us run. Note that the ``[spice] options`` of
``signoff/rulv.toml`` cannot tighten signoff's step control, because signoff
writes its own step options after them.

``tests/test_characterize.py`` holds the characteriser's own tests. They
cover crossings just inside and just past a window and on a curve between
coarse samples, rise and fall on one output, settling within 2 %, raw files
that are missing or garbled, arcs and side states of one- to three-input
functions, the intrinsic delay and load-axis end with unequal arcs in both
orders, the input axis just inside and past the transition limit, the load
at which an edge reaches the limit (also where the heavy load's edge is no
slower), ``max_capacitance`` just inside and past the axis end and from two
tables in both orders, a missing or garbled survey file and sizing output,
the step kept off a first breakpoint, and the bend rule just past and just
inside 5 %, also for a delay through zero. With planted delays in place of
ngspice, a straight delay keeps seven points in one run, a delay with a knee
gains points over three or more runs until every interval is within 5 %, and
a delay with a step fails after six runs. The deck of a table point is
checked to move the input once in each transient, from the level where it
settled.

These tests run ngspice:

.. list-table::
   :header-rows: 1

   * - test
     - what it shows
   * - ``test_leakage_moves_less_than_one_percent_with_gmin``
     - the leakage of rulv_inv_1 at harvester-slow moves by less than 1 %
       when gmin falls from 1e-16 S to 1e-17 S
   * - ``test_table_step_agrees_with_a_finer_run``
     - two slow-input points of rulv_buf_2 agree within 1 % with runs at a
       hundredth of the table's step
   * - ``test_xor2_point_agrees_with_a_tenth_of_the_step``
     - a point of xor2_1 at harvester-slow, whose falling output is five
       times quicker than its rising one, agrees within 1 % with a run at a
       tenth of the step
   * - ``test_sizing_step_agrees_with_a_tenth_of_it``
     - the sizing run of xor2_1 at harvester-slow gives the same intrinsic
       delay and arc delays within 1 % at a tenth of its step
   * - ``test_point_does_not_depend_on_the_slot``
     - the a21oi_1 point above gives the same delays and transitions within
       0.5 % with a slot ten times longer at the same step
   * - ``test_energy_does_not_depend_on_the_window``
     - the internal energy of rulv_buf_2 at harvester-typ moves by less than
       1 % when the window doubles

``tests/test_sequential.py`` runs the same comparison for the flip-flops:
the sizing run of dfrtp_1 at harvester-fast, and one point of its clock and
asynchronous tables, at their steps and at a tenth of them.

Profile
-------

``make profile-char`` runs three slow jobs one after another, each as its
characteriser runs it: rulv_buf_2 at harvester-typ, xor2_1 and dfrtp_1 at
harvester-slow. For each it prints the CPU time of every kind of ngspice run,
the transients, the timepoints per transient and the share of them at which
no saved voltage moves and every one lies within 1 % of VDD of a rail (idle),
the points that the bend rule added and the rounds of each constraint
search. Model loading is the CPU time of a deck that loads the corner's
models and solves one point, times the number of runs. The profile is
written to ``build/profile/profile.json``.

The table sets the profile of the code before this change (commit 81a1c91)
beside that of the code that wrote the committed Liberty files. Both were run
on 8 cores on 2026-12-21, the first while other characterisation jobs ran. The
CPU time of one run moved by up to a fifth between such runs: in the second,
model loading took 0.46 CPU-s a run against 0.33 CPU-s in a run of the same
code an hour before. In the first, the constraint
runs of the clock pulse widths were counted as delay-table runs and have been
moved here. The sizing runs write no waveforms, so they have no timepoints.

.. list-table::
   :header-rows: 1

   * - job
     - run kind
     - runs before / now
     - CPU-s before / now
     - transients before / now
     - timepoints per transient, idle share
   * - rulv_buf_2, harvester-typ
     - sizing
     - 1 / 1
     - 2.9 / 0.9
     - 3 / 5
     - 
   * - 
     - delay tables
     - 2 / 2
     - 14.7 / 16.1
     - 195 / 390
     - 1006, 67 % / 554, 73 %
   * - xor2_1, harvester-slow
     - sizing
     - 1 / 1
     - 71.6 / 3.0
     - 12 / 20
     - 
   * - 
     - delay tables
     - 3 / 1
     - 330.1 / 40.2
     - 3132 / 648
     - 942, 81 % / 523, 78 %
   * - dfrtp_1, harvester-slow
     - sizing
     - 2 / 2
     - 148.7 / 12.1
     - 15 / 25
     - 41633, 96 % / 1147, 90 %
   * - 
     - delay tables
     - 17 / 2
     - 463.5 / 75.1
     - 1174 / 162
     - 1121, 75 % / 1142, 88 %
   * - 
     - constraint searches
     - 63 / 60
     - 152.0 / 123.0
     - 480 / 517
     - 505, 58 % / 327, 80 %
   * - 
     - probe, leakage and pins
     - 3 / 3
     - 13.2 / 12.5
     - 29 / 22
     - 

.. list-table::
   :header-rows: 1

   * - job
     - CPU-s before
     - CPU-s now
     - model loading now
     - points added at bends before / now
     - table before / now
     - constraint rounds before / now
   * - rulv_buf_2, harvester-typ
     - 17.6
     - 17.0
     - 1.1
     - 1 / 1
     - 8 x 7 / 8 x 7
     - 
   * - xor2_1, harvester-slow
     - 401.7
     - 43.2
     - 0.8
     - 15 / 0
     - 14 x 15 / 5 x 5
     - 
   * - dfrtp_1, harvester-slow
     - 777.4
     - 222.8
     - 31.0
     - 11 / 0
     - 12 x 13 / 5 x 5
     - 9 (7 for the pulses) / 7 (6 for the pulses)

The profile was read as follows. Each change below was made and the jobs
were profiled again, in runs of 2026-12-21 that are not part of the
repository and that ran beside other jobs, so the shares are rough. Each
figure is the CPU-s of the run kind that the change touched, before and after
it.

.. list-table::
   :header-rows: 1

   * - change
     - why it saved
     - run kind
     - xor2_1, slow
     - dfrtp_1, slow
   * - axes within the corner's transition limit
     - a flop's input axis had reached 20 clock-to-Q delays (16 ms) and its
       load axis 0.77 pF, and the tables bent on that span
     - delay tables
     - 330.1 to 63.8
     - 463.5 to 134.8
   * - sizing steps a share of the slot, and no step moved to a first
       breakpoint within its first half
     - the first sizing run of a gate stepped by its 100 ns ramp over 10 ms,
       and a flop's sizing trials had their step moved to 100 ns, twice the
       time of their first source corner, over trials of about 16 ms
     - sizing
     - 71.0 to 2.7
     - 160.8 to 11.0
   * - a 5 x 5 start for the kit tables, and each edge in its own transient
     - a straight table needs half the midpoints to prove it
     - delay tables
     - 63.8 to 37.1
     - 134.8 to 69.2
   * - near brackets for the searches, and constraint trials judged at
       ngspice's own trtol
     - two rounds fewer per search, and a third fewer timepoints in each trial
     - constraint searches
     - 
     - 153.5 to 123.0
   * - each edge in a window of its own output edge, crossings on a cubic,
       each state's leakage on its side of the edge
     - accuracy: the quicker edge of a gate now takes a finer step, which
       costs time
     - delay tables
     - 37.1 to 40.2
     - 69.2 to 75.1

The rest is the cost of the checks themselves. A 5 x 5 table is proved on a
9 x 9 grid of points, both edges of every arc, each in a window of 12 delays
plus transitions, whose timepoints are mostly idle. In a side run, a largest
step four times the table's took about 40 % less CPU time, but moved
xor2_1's falling transition at harvester-slow by 1.3 % against a tenth of
the table's step, past the 1 % that a changed step rule must keep, so the
step stays. The constraint searches of a flop at one corner run 60 processes
of about 0.65 CPU-s each for loading, netlist and operating point, and 517
trials of about 0.16 CPU-s each.

Running ``make bench-char`` after a characterisation prints the CPU time of
every cell at every corner and each stage's total, from the records in
``build/char`` and ``build/kit_char``.

Liberty and Verilog
-------------------

``python -m rugged_swing.liberty`` writes one library per corner with
liberty-parser's data model, into ``build/lib``:

.. list-table::
   :header-rows: 1

   * - corner
     - library
   * - harvester-typ (tt, 0.50 V, 25 C)
     - ``rulv__tt_025C_0v50``
   * - harvester-slow (ss, 0.40 V, 25 C)
     - ``rulv__ss_025C_0v40``
   * - harvester-fast (ff, 0.55 V, 100 C)
     - ``rulv__ff_100C_0v55``

The files are written in the kit's own units: times in ns, capacitances in
pF, leakage in nW and currents in mA. Internal power tables hold energy in
pF V\ :sup:`2`, that is pJ. The kit's units are needed because OpenROAD reads
the platform's wire capacitance per micron in the units of the first Liberty
file it loads. With fF in the first file, every wire was estimated 1,000 times
too light. Values are written to six significant digits, so a load of
0.00077 pF or a leakage of 1e-06 nW keeps its figure. Every table carries its
own indices, because two cells have different axes.

Each output's ``max_capacitance`` is the least of the three corners' values,
and the same figure is written into every corner's file. With each corner's
own value, a 38 fF net on o21ai_0 passed at the slow corner, where the flow
repairs, and failed at the typical one. The writer stops when a cell is
missing at one of the corners or when a value is missing or not a number.

``python -m rugged_swing.limits lib/rulv__*.lib lib/hd_harvester__*.lib``
checks that the limits agree. The rulv and hd_harvester files of one corner
are one set. At every corner, each output driven at up to its input's
``max_transition`` and loaded with up to its ``max_capacitance`` (the greatest
of any corner) must have an output transition no greater than the least
``max_transition`` of any input in the set. The tables are read as OpenSTA
reads them, by bilinear interpolation. A limit past the end of a table's axis
is reported as well, because a tool would extrapolate there.

``python -m rugged_swing.verilog --lib build/lib/rulv__tt_025C_0v50.lib``
writes each model with a ``specify`` path whose rise and fall delays are the
middle entry of the typical tables, rounded to three significant digits.

``make update-views`` copies the Liberty files into ``lib/`` and the models
into ``verilog/`` for a commit. Sign-off compares both with a fresh build.
