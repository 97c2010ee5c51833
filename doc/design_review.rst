Design review
=============

The release plan (rugged-swing architecture) has had four reviews. The first
filed twelve findings, each with a failing case and a fix that the plan now
carries (the design review of the release plan). The second filed four cases
against the plan as fixed (Cases from a second review of the plan), the
third five findings against the block and corner changes that answered them,
and the fourth four findings against the changes that a trial block brought.
This page keeps one row for each, with what in this repository checks it
today. A row
that is pending names the part that will bring its check. ``signoff/pending``
lists every cell, row and fault that is not built yet.

When you land a part named below, move its rows from pending to the check that
now fails on the row's case.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix in the plan
     - checked now by
   * - 1
     - high
     - With the source of MN2 cut from X, the Schmitt core keeps enough
       hysteresis from its P-side feedback alone to pass a width floor of 10%
       of VDD at harvester-slow.
     - The width rows require 16% of VDD. The device study reports every
       candidate's width with X cut, so the margin of the fault is known.
     - ``[[fault]]`` stinv_cut_x_hysteresis applies
       ``tests/faults/stinv_cut_x.patch``, draws the cells again and must fail
       row stinv_1_width. In the sign-off run of 2026-12-20 it was caught at
       7.42% of VDD at harvester-fast (11.71% at harvester-slow, 9.96% at
       harvester-typ), against 17.44%, 19.49% and 20.39% for the whole cell.
       The device study's table (:doc:`schmitt_devices`) gives every
       candidate's width with X cut. The plan's figure of 17.5% for every
       admissible candidate holds at harvester-typ and harvester-slow only: at
       harvester-fast the least is 16.71%, and the chosen cell keeps 17.44%.
   * - 2
     - high
     - The GDS is not committed, so a fault entry that does not draw the cells
       again judges the old layout. A cut is also lost if MN2 shares diffusion
       with X.
     - Both Schmitt fault entries set ``build = "make cells"``. MN2 and MP2
       sit on diffusion of their own, and X and Z are labelled li1 straps.
     - Both fault entries set ``build = "make cells"``, and both were caught
       in the sign-off run of 2026-12-20: stinv_cut_x_lvs by lvs (five
       nfet_01v8_lvt groups and 11 nets in the layout against three and 8 in
       the schematic) and stinv_cut_x_hysteresis by the width row. MN2 and MP2
       sit on diffusion islands of their own, and X and Z are labelled li1
       straps that are not LEF pins. ``tests/test_layout.py`` checks both.
   * - 3
     - high
     - Build targets that wrote over the committed views made the rebuilt
       check compare the build with itself, so a stale committed LEF passed.
     - The build writes only under ``build/``. A developer target copies the
       views for a commit and CI never calls it. ``[[rebuilt]]`` names every
       committed view, and the Verilog is written from ``build/lib``.
     - ``make update-views`` copies the built views into ``lef/`` and
       ``verilog/``, and ``[[rebuilt]]`` compares both folders with the
       build. The fault stale_lef (``tests/faults/stale_lef.patch``) moves pin
       A of the committed LEF and must fail rebuilt, which it does in the
       faults check of ``make test``. ``make update-views`` also copies the
       Liberty files into ``lib/``, and ``[[rebuilt]]`` compares ``lib/``
       with ``build/lib`` (figures within 1%). The Verilog models take their
       specify delays from ``build/lib/rulv__tt_025C_0v50.lib``, which
       ``make lib`` has just written.
   * - 4
     - high
     - Global placement in OpenROAD runs remove_buffers, which deletes an
       instantiated clock buffer and buffer, so the block would lose
       rulv_clkbuf_8 and rulv_buf_2.
     - Every rulv instance is marked dont_touch in a PRE_FLOORPLAN_TCL hook.
     - Covered, with the hook moved. ``block/wakeup/dont_touch.tcl`` marks the
       rulv instances of the RTL as a PRE_GLOBAL_PLACE_TCL hook, after the
       grid, because marked before the floorplan they kept floating supply
       pins (ODB-0383). The final netlist keeps the clock root and the wake
       driver, ``rugged_swing.block check`` fails a netlist that lacks any
       rulv cell (``tests/test_block.py``, on the final netlist and on a
       planted one without rulv_inv_1), and signoff's routed check on
       ``signoff/rulv.toml`` passes with every row cell in the routed block.
   * - 5
     - high
     - At release 0.2 the block would still hold only the four cells of
       release 0.1, so six cells never reach the routed block.
     - Release 0.2 gives every new cell an instance in the block.
     - Pending with the block at release 0.2 (``plan:block:release_0.2``).
       signoff's routed check runs on the routed block of the release 0.1
       cells now.
   * - 6
     - high
     - With lvtn drawn only over nfet_01v8_lvt, a Schmitt candidate with
       pfet_01v8_lvt is extracted by Magic as pfet_01v8 and fails LVS.
     - lvtn is drawn over every low-threshold device. A threshold implant
       reaches the cell side or stops 0.19 um short of it, and an lvt gate
       keeps 0.16 um from the side.
     - In part. The lvtn band of every cell reaches both cell sides and no
       lvt gate lies within 0.16 um of a side (``tests/test_layout.py``), and
       lvs and abutment pass on all four cells, rulv_stinv_1 and
       rulv_clkbuf_8 included. lvtn covers the N side of each body that
       holds lvt gates. The device study chose
       pfet_01v8 for rulv_stinv_1, so no pfet_01v8_lvt is drawn yet, and the
       case of an lvt pfet stays unexercised by a layout.
   * - 7
     - high
     - A budget written for 8 cores needs 72 min to 114 min of CI on 2 cores,
       against a limit of 60 min.
     - The budget is written for 2 cores, with every step of ``.ci/run`` on a
       line, and sums to 50 min at release 0.2.
     - ``.ci/run`` prints each stage's time.
   * - 8
     - high
     - Constraint tables of 7 x 7 points for dfrtp_1 at ss, 0.4 V take about
       13 min a corner, and CI never ran ``signoff/hd_harvester.toml``.
     - Sequential constraints use a 3 x 3 grid, bisection to 10% and one
       process per table, with a budget line of their own. ``make test`` runs
       both sign-off configurations.
     - The kit-cell stage of ``.ci/run`` prints its time, and ``make test``
       runs ``signoff run signoff/hd_harvester.toml`` after
       ``signoff/rulv.toml``. The constraints are searched as the fix says
       (see Kit cells at the harvester corners). In the clean-clone
       ``.ci/run`` of f7eb2fa on 2 cores the stage took 765.9 CPU-s, within
       its line. The same work took 1769.0 CPU-s in the 2-core run of
       19b2b17 on another machine.
   * - 9
     - medium
     - The second calculations were aimed at figures that signoff simulates
       again, while hysteresis width, the study's figures and the lowest
       supply for 90% swing had none. Gate capacitance from oxide area is
       about 2 times too large in weak inversion.
     - Each figure that signoff does not simulate again has one second
       calculation. The unit bench also prints off-currents and gate
       capacitance.
     - In part. The unit bench prints both figures (see :doc:`devices`).
       ``tests/test_units_second.py`` reads the on- and off-currents again
       from the model's own drain and junction currents (within 2%) and the
       gate capacitance again from a small-signal average over the gate
       bias (within 10%). ``tests/test_edge_balance.py`` compares the
       rise/fall ratio of rulv_inv_1 with the unit current ratio (within
       20%). The Liberty delays, slews, capacitances, energies and leakage
       are simulated again by signoff's arcs check. The kit driver survey's
       transition is compared with a chain of five stages of the same cell in
       ``tests/test_kit_drivers.py`` (within 10%). The hysteresis bench's
       V_TH+, V_TH- and width are compared with a slow triangle-ramp transient
       on the same extracted netlist at every corner in
       ``tests/test_hysteresis_second.py`` (within 10%; they agree within 1%).
       The device study's input capacitance of the chosen core (7.44 fF at
       harvester-typ) is compared with the unit bench's gate capacitance of
       the 20 unit gates on A (6.26 fF) in ``tests/test_schmitt_study.py``
       (within 20%). The Schmitt model's parameters are worked again by hand
       from two samples of the same gate sweep (n within 5%, I_SQ within
       25%) and read again from the model's operating point (overlap and
       junction within 5%, oxide within 50%) in
       ``tests/test_schmitt_params.py``. Its closed forms (19) and (20) are
       worked by hand and against the numeric folds (within 10% and 25%,
       with a wrong unit ratio that must fail), and its gain (14) against
       the slope of the DC curve, in ``tests/test_schmitt_model.py``. The
       report's simulated tau and onset are compared with (23) with the
       extracted wiring and with the numeric onset at harvester-typ in
       ``tests/test_schmitt_report.py`` (within 30% and 10%). The device
       study's energy has no second calculation. The comparison study's and
       the lowest-swing supply's second calculations are pending with the
       study of release 0.2.
   * - 10
     - medium
     - At a gmin of 1e-15 S the leakage of a 6:1 hvt inverter at ss moves by
       3.5% when gmin is lowered tenfold, against the plan's limit of 1%.
     - gmin is 1e-16 S in every deck and in ``[spice] options``.
     - ``[spice] options`` in ``signoff/rulv.toml`` and every deck that the
       project writes set ``gmin=1e-16``. A test in ``tests/test_units.py``
       runs the unit bench at harvester-slow with gmin at 1e-16 S and 1e-17 S
       and fails if any unit's off-current moves by 1% or more.
       ``tests/test_characterize.py`` does the same for the characteriser's
       leakage of rulv_inv_1 in both input states at harvester-slow.
   * - 11
     - medium
     - Ranking the Schmitt candidates by hysteresis width at slow picks the
       longest devices for 1.5 points of width, at about 2.5 times the input
       charge and 1.7 times the energy.
     - A candidate that meets every specification row is admissible. Among
       those, the least energy per transition at harvester-typ wins, then the
       least area.
     - The device study (``rugged_swing.schmitt_study``, ``make
       study-devices``) applies that rule to 25 candidates at three corners.
       15 are admissible, and nfet_01v8_lvt with pfet_01v8, both at
       L = 0.15 um, takes the least energy (1.58 fJ at harvester-typ) and the
       least gate area. The table is in :doc:`schmitt_devices`, and
       ``tests/test_schmitt_study.py`` checks the pick with unequal energies
       in both orders.
   * - 12
     - medium
     - Eight locked rows belong to cells of release 0.2, so at release 0.1
       they stay pending and ``signoff run --release`` cannot pass.
     - No change is needed. A release is cut only when the pending list is
       empty.
     - ``signoff/pending``, which lists every cell, row and fault that is not
       built yet, and ``signoff run --release`` once that list is empty.

Cases from the second review
----------------------------

Every simulated figure in this table comes from the edge-balance bench below,
run as ``.venv/bin/python benches/edge_balance.py``, except the clock-to-Q of
case 2, which ``tests/test_kit_second.py`` prints.

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - case
     - failing case
     - shortest simulation
     - status and rule
   * - 1
     - The wake-up counter counts one event after every reset although sense
       never moved. rulv_stinv_1 inverts, so with sense held low the
       conditioned input is high, while the two synchroniser flip-flops and
       the edge detector's flip-flop (dfrtp_1) reset to 0. On release the high
       level shifts through and the edge detector sees a rising edge, which
       with limit = 1 raises wake. Because of the same inversion, the counted
       rising edges are falling edges of sense, which the port table does not
       state.
     - The bench runs reset_low and reset_high of
       ``block/wakeup/tb/wakeup_tb.sv``, with sense low and high through reset
       and limit = 1.
     - Covered. A rising edge of sense is the event (:doc:`block`). The
       synchroniser and edge-detector flip-flops reset to 1, and a three-stage
       arm register holds counting off until the first samples reach the edge
       detector. signoff's bench, gate simulation and mutants checks on
       ``signoff/wakeup.toml`` run reset_low, reset_high and release (an event
       at each cycle after the release) in ``make test``.
   * - 2
     - The block can be signed off while it fails timing at its own supply.
       The flow times it with the kit's Liberty, no clock period is stated,
       and no check fails on negative slack. At 2.5 kHz the period at ss,
       0.4 V is 0.4 ms, about the clock-to-Q of dfrtp_1 alone.
     - dfrtp_1 at harvester-slow, on its extracted layout with four inv_1
       loads and a 20 us clock ramp, takes 0.961 ms from clock to Q rising in
       a plain transient (``tests/test_kit_second.py``), more than a 0.4 ms
       period. On the kit's SPICE netlist without wiring the same transient
       gives 0.456 ms.
     - In part. The kit cells of the block's list are characterised at the
       three harvester corners into ``lib/hd_harvester__*.lib`` and signed
       off by ``signoff/hd_harvester.toml`` in ``make test`` (see
       :doc:`kit_cells`). The block states a period of 5 ms at every corner
       (``block/wakeup/design.json``, ``block/wakeup/wakeup.sdc`` and the
       locked limits), and ``make test`` runs ``signoff/wakeup.toml``. Its
       slack check passes at the three corners on the routed block, with
       612.6 us of setup slack and 22.9 ns of hold slack at the worst corners
       (:doc:`block`, section Results).
   * - 3
     - The Liberty input-transition axis ends at 20 times the rulv cell's
       intrinsic delay, while a kit cell's pull-up of pfet_01v8_hvt (0.0043 nA
       per unit at ss, 0.4 V) gives edges many times slower, so OpenSTA
       extrapolates where a kit cell drives an rulv input.
     - At harvester-slow the kit's inv_1 at FO4 has a rising output
       transition of 149.7 us. That is 51.9 times the FO4 delay of rulv_inv_1
       (2.88 us, the mean of rise and fall) and 115 times its rise transition
       (1.30 us). The intrinsic delay is below the FO4 delay, so the axis ends
       below 57.6 us and this edge lies at least 2.6 times beyond it.
     - Covered. The kit driver survey (``benches/kit_drivers.py``, see
       :doc:`characterisation`) measures the slowest FO4 output transition of
       every listed kit cell at each corner, and the characteriser ends every
       cell's input-transition axis at that figure, the corner's transition
       limit, which each input carries as ``max_transition``. Each output's
       ``max_capacitance`` is set by the limit as finding 20 describes.
       ``tests/test_characterize.py`` checks the axis end and start just inside
       and past the limit and stops on a missing or garbled survey, and
       signoff's liberty and arcs checks judge the tables at all three corners.
   * - 4
     - The clock buffers are planned with pfet_01v8 and nfet_01v8_lvt, whose
       N/P unit current ratio is 2.39 at tt, 0.5 V and 0.43 at ss, 0.4 V. No
       single P/N ratio balances the edges at both corners, and a ratio of 1
       gives a rise about 2.4 times slower at tt and 2.3 times faster at ss.
       nfet_01v8 with pfet_01v8_hvt tracks (N/P 6.2 at tt, 6.3 at ss).
     - rulv_inv_1 (P/N 1) has a rise/fall transition ratio of 2.23 at
       harvester-typ and 0.369 at harvester-slow, where the rise is 2.71
       times faster. A schematic inverter of one nfet_01v8 unit and six
       pfet_01v8_hvt units has 0.807 and 0.778.
     - Covered for rulv_clkbuf_8. The rows clkbuf_8_delay_skew and
       clkbuf_8_transition_ratio run ``benches/edge_clkbuf_8.sp`` on the
       extracted cell at the three corners. The device study
       (:doc:`clkbuf_devices`) kept the logic pair with three input and eight
       output fingers a side, which gives a skew of 0.7%, 0.6% and 2.3% and a
       transition ratio of 1.80, 2.52 and 1.05 at harvester-typ, -slow and
       -fast after extraction (the post-layout stage of ``make study-clkbuf``
       at 6a91cd4). ``signoff run signoff/rulv.toml`` in the clean-clone
       ``.ci/run`` of 6a91cd4 gave the same range, a skew of 0.587% to
       2.28% and a ratio of 1.05 to 2.52. rulv_clkbuf_16 stays pending for
       release 0.2.

Findings of the review of the block and corner changes
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix in the plan
     - checked now by
   * - 13
     - high
     - The block's corners held no fast corner with minimum RC, so hold is
       never judged where the cells are fastest.
     - harvester-fast (ff, 0.55 V, 100 C) is locked for the rulv cells, the
       kit cells and the block.
     - Covered. The rulv cells and the kit cells are characterised and signed
       off at harvester-fast, and the Schmitt rows hold there. signoff's
       corners and slack checks on ``signoff/wakeup.toml`` time the routed
       block at the three corners, and hold keeps 22.9 ns at harvester-fast
       in the clean-clone ``.ci/run`` of f7eb2fa on 2 cores.
   * - 14
     - high
     - signoff's clock-slew bar of 150 ps is far below the clock edges of a
       block at 0.5 V.
     - The block's locked limits set ``slower_variant`` with its reason.
     - Covered. signoff's clocks check on ``signoff/wakeup.toml`` passes the
       routed block's tree at 72.4 ns of clock-pin slew at harvester-typ
       against the scaled bar of 150 ns, in the clean-clone ``.ci/run`` of
       f7eb2fa on 2 cores.
   * - 15
     - high
     - The sky130hd platform names cells past the dont-use list, among them
       conb_1, which had no Liberty.
     - The adder map is emptied, the buffer settings name rulv_buf_2, conb_1
       and the physical cells get harvester views, and a test checks the
       netlists.
     - In part. conb_1, the tap, fill and decap cells are in
       ``lib/hd_harvester__*.lib`` with area, supply pins, tie functions and
       leakage, and signoff's liberty and logic checks pass on them.
       ``block/wakeup/config.mk`` carries the flow's settings, and
       ``tests/test_block.py`` checks the synthesised netlist's cells and
       fails a planted netlist with one other kit cell. ``make block`` and
       the same tests check the final netlist too.
   * - 16
     - high
     - Released asynchronously, dfrtp_1 and dfstp_1 leave reset on different
       clock edges.
     - A two-stage reset synchroniser, and the reset scheme in the locked
       limits.
     - In part. The RTL has the two-stage reset synchroniser, and signoff's
       crossings check passes rst_n under the reset scheme on the synthesised
       netlist. The recovery and removal tables are in
       ``lib/hd_harvester__*.lib``, and signoff's arcs check finds each cell
       working at them and disturbed 30% short. Recovery and removal slack
       pass at the three corners on the routed block, the least being the
       removal of the arm register at harvester-fast (17.1 ns in the
       clean-clone ``.ci/run`` of f7eb2fa on 2 cores).
   * - 17
     - medium
     - The budget lines did not sum to the plan's total, and a third corner
       adds time.
     - Characterisation lines cover three corners, and ``.ci/run`` prints
       each stage's time.
     - ``.ci/run`` prints the stage times. The whole clean-clone ``.ci/run``
       of f7eb2fa took 773 s on 2 cores, with the kit-cell stage at 765.9
       CPU-s (399 s) against its 20 CPU-minutes. On the machine of the
       2-core run of 19b2b17 the same stage took 1769.0 CPU-s (see Kit cells
       at the harvester corners).

Findings of the review of the trial block's changes
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix in the plan
     - checked now by
   * - 18
     - high
     - The kit's hvtp band along VPWR needs a strip across an rulv cell, and
       with the P diffusion ending at y = 2.485 um no strip of hvtp.1's width
       keeps hvtp.4's distance from the cell's own pfet gates.
     - The single-height P diffusion ends at y = 2.35 um or lower, and the
       strip runs from y = 2.53 um to 2.91 um.
     - Covered, with other heights. The strip from 2.53 um to 2.91 um met the
       kit's band, which ends at the VPWR edge, over 0.19 um only, and the
       abutment check failed it beside the kit's tap cell (hvtp.1). The strip
       therefore runs from 2.34 um to 2.72 um and the P diffusion ends at
       2.16 um. lvtn keeps 0.19 um off the rails, which moves the N diffusion
       up to 0.37 um (lvtn.4b), and the raised lvtn over the gates has its
       corners cut at 45 degrees to keep lvtn.9 from a kit neighbour's hvtp
       (:doc:`template`). ``tests/test_layout.py`` checks the rules on every
       cell, and ``rugged_swing.rail_implants`` (``tests/test_rail_implants.py``)
       checks lvtn and hvtp in every 2 x 2 placement around a shared rail
       corner, with the rulv cells and four kit cells as neighbours. The
       routed block's DRC, in signoff's drc check on ``signoff/wakeup.toml``
       and its routed check on ``signoff/rulv.toml``, finds nothing.
   * - 19
     - high
     - The flow's buffer_ports puts rulv_buf_2 between the sense port and
       rulv_stinv_1, whose gain turns millivolts of noise on a slow edge into
       chatter inside the Schmitt window.
     - The nets from sense and to wake are dont_touch, and the final netlist
       must show rulv_stinv_1's input as the sense port's only load.
     - Covered. ``block/wakeup/dont_touch.tcl`` marks the nets of sense and
       wake, and ``rugged_swing.block check`` fails a netlist in which sense
       reaches anything but rulv_stinv_1's input A. ``make block`` runs it on
       the final netlist, and ``tests/test_block.py`` fails planted netlists
       with a port buffer ahead of the Schmitt input, sense on a second gate
       and sense assigned to another net.
   * - 20
     - high
     - Ending the input axis at each driver's own transition at its heaviest
       load reached 22 ms at harvester-slow and grew the kit-cell stage by a
       quarter. With max_capacitance at the load axis's end, ordinary routed
       nets broke the inputs' limits (14.7 us against 9.94 us at
       harvester-typ).
     - The input axis ends at the survey's FO4 transition, the corner's
       transition limit. Each output's max_capacitance is the load at which
       its slowest output transition, driven at that limit, reaches it, and
       the load axis ends there.
     - Covered. ``rugged_swing.characterize.max_capacitance`` reads the load
       from the tables (tests in ``tests/test_characterize.py``), and
       ``rugged_swing.limits`` checks that every output within its limits
       stays within every input's limit at every corner, on planted
       libraries and on the committed ``lib/`` files
       (``tests/test_limits.py``). The stage times that ``.ci/run`` prints
       show the stage's cost.
   * - 21
     - medium
     - With max_capacitance set per corner, a 38 fF o21ai_0 net passes at
       harvester-slow, where the flow repairs, and fails at harvester-typ.
     - Every corner's file carries the least of the three corners'
       max_capacitance for each output.
     - Covered. ``rugged_swing.liberty`` writes the least value
       (``tests/test_liberty.py``, with the least value at the first corner
       and at the last), and ``tests/test_limits.py`` fails a planted library
       that keeps per-corner values. signoff's electrical check passes the
       routed block at the three corners, with the worst output at 13.8 fF
       against its limit of 18.23 fF at harvester-slow, in the clean-clone
       ``.ci/run`` of f7eb2fa on 2 cores.

Findings of the review of the release 0.2 plan
----------------------------------------------

Findings 22, 23, 25 and 26 of that review concern rulv_stbuf_2, sense_b,
cause and the clock tree's leaves, and get their rows here once those parts
are built.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix in the plan
     - checked now by
   * - 24
     - medium
     - With rulv_buf_8 on wake, rulv_buf_2 had no instance of its own, and
       the only ones left were the port buffers ahead of the eight
       rulv_invhvt_1, which leak 8 x 2.33 pW at harvester-typ against about
       0.05 pW for the eight hvt inverters.
     - The limit nets are marked dont_touch, a new output (cause) gets
       rulv_buf_2, and from step 11 no port is buffered by the flow.
     - Covered for the limit nets. ``block/wakeup/dont_touch.tcl`` marks the
       eight nets ``limit[0]`` to ``limit[7]`` beside sense and wake, and
       stops the flow if a name matches other than one net.
       ``rugged_swing.block check`` fails a netlist in which a bit of limit
       reaches anything but the input A of one rulv_invhvt_1, and
       ``tests/test_block.py`` fails planted netlists with a port buffer on
       a bit, a second load on a bit and a bit that reaches nothing, and the
       final netlist with a planted port buffer on ``limit[6]``. Until cause
       lands, rulv_buf_2 keeps instances from port buffering on rst_n (one)
       and from repair at placement (six) in the clean-clone ``.ci/run`` of
       d88d9d5 on 2 cores, and the netlist check requires every library cell
       at least once. The eight rulv_invhvt_1 leak
       0.0266 pW together at harvester-typ (:doc:`drives`).

Edge-balance bench
------------------

The bench drives an inverter with a straight input ramp and loads it with the
inputs of four copies of itself (FO4). Delay is measured from 50% of the input
to 50% of the output, and transition from 20% to 80% of the output. The ratio
in the table is the rise transition over the fall transition, so a value above
1 means the pull-up is the weaker side.

It runs three inverters at both harvester corners:

.. list-table::
   :header-rows: 1

   * - name
     - netlist
   * - rulv_inv_1
     - ``build/extracted/rulv_inv_1.spice``, one pfet_01v8 and one
       nfet_01v8_lvt unit
   * - sky130_fd_sc_hd__inv_1
     - the kit's SPICE as shipped, pfet_01v8_hvt W = 1.0 um and nfet_01v8
       W = 0.65 um
   * - hvt_inv_6_1
     - a schematic written by the bench, six pfet_01v8_hvt units and one
       nfet_01v8 unit, each W = 0.42 um, L = 0.15 um

Each input ramp is the cell's own output transition of the same sense, as in a
chain of the cell. The bench finds it with a preliminary run at a short ramp in
the same ngspice process, so every cell and corner takes one single-threaded
process, and up to one process per core runs at a time. A measurement that ngspice cannot make,
an output that does not settle within 10% of a rail, or a transition that is
not positive stops the bench with an error.

From the checkout, with the venv built, PDK_ROOT set and the extracted netlist
in ``build/`` (``make extract``), run::

   .venv/bin/python benches/edge_balance.py

The bench prints the table below and writes the decks, logs and
``edge_balance.json`` (times in s) to ``build/edge_balance``. Use ``--cell``
or ``--corner`` (both can be repeated) to run part of it, ``--out`` for
another folder and ``--gmin`` to change gmin. In a run with
``--gmin 1e-17`` no figure in the table moved by more than 0.01%.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - input rise / fall (ns)
     - rise / fall delay (ns)
     - rise / fall transition (ns)
     - rise/fall ratio
   * - rulv_inv_1
     - harvester-typ
     - 95.6 / 42.9
     - 99.3 / 98.0
     - 95.5 / 42.8
     - 2.23
   * - rulv_inv_1
     - harvester-slow
     - 1057 / 3529
     - 2917 / 2847
     - 1304 / 3530
     - 0.369
   * - sky130_fd_sc_hd__inv_1
     - harvester-typ
     - 1754 / 152
     - 993 / 1306
     - 1754 / 327
     - 5.37
   * - sky130_fd_sc_hd__inv_1
     - harvester-slow
     - 149700 / 5171
     - 91650 / 84610
     - 149700 / 33750
     - 4.43
   * - hvt_inv_6_1
     - harvester-typ
     - 451 / 559
     - 752 / 706
     - 451 / 559
     - 0.807
   * - hvt_inv_6_1
     - harvester-slow
     - 88950 / 114300
     - 149400 / 142000
     - 88920 / 114400
     - 0.778

Note that the preliminary run gives the kit's inv_1 a falling ramp much
shorter than its own falling output (152 ns against 327 ns at harvester-typ,
5171 ns against 33750 ns at harvester-slow), because in a chain its fall is
driven by its own slow rise. Its delays in the table are therefore those at a
faster input than a chain of the cell would give. Every other ramp is within
20% of the matching output transition.

The figures on this page were made by the command above on this machine's
ngspice 45.
