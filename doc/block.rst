Wake-up counter block
=====================

The wake-up counter in ``block/wakeup/`` counts slow sensor events and raises
a one-cycle wake pulse after a set number of them. It is the library's block:
it places the library's cells beside the kit's flip-flops and gates, and it is
timed at the harvester supply with the Liberty files of both. Its clock runs at
200 Hz (a period of 5 ms) at every corner from 25 C to 100 C. The README says,
under its corner table, why the block fails below 25 C.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - width
     - function
   * - clk
     - input
     - 1
     - clock, buffered at the root by rulv_clkbuf_8
   * - rst_n
     - input
     - 1
     - reset, active low, asserted asynchronously and released through a
       two-stage reset synchroniser
   * - sense
     - input
     - 1
     - sensor input, conditioned by rulv_stinv_1; a rising edge is an event
   * - limit
     - input
     - 8
     - number of events that raises wake; 0 keeps wake low; each bit passes
       an rulv_invhvt_1
   * - wake
     - output
     - 1
     - one-cycle pulse, driven by rulv_buf_8

Operation
---------

rulv_stinv_1 inverts sense, so the conditioned input falls on an event. It
passes two synchroniser flip-flops and an edge detector's flip-flop, and the
edge detector counts falling edges of the conditioned input. All three
flip-flops reset to 1, the conditioned level while sense is low.

rst_n sets the two-stage reset synchroniser at once, so its last stage holds
the inverted reset. rulv_inv_4 drives that level to the clear or set pin of
every other flip-flop, 15 of them, so that all of them leave reset on the same
clock edge, two edges after rst_n rises. A three-stage arm register is
cleared by reset and fills with ones after the release. An event is counted
only once it is full, so a sense that is held high through reset counts
nothing.

Each bit of ``limit`` passes an rulv_invhvt_1, and the counter compares with
the inverse of their outputs. The 8-bit counter counts events. When an event
brings it to ``limit``, wake
pulses for one cycle and the counter restarts from 0. ``limit`` is a static
setting: change it only while rst_n is low. With ``limit`` at 0 the counter
never matches, and wake stays low.

.. list-table::
   :header-rows: 1

   * - register
     - bits
     - reset value
     - cell
   * - ``rst_sync``
     - 2
     - 1
     - dfstp_1, set by rst_n
   * - ``sense_sync``, ``sense_last``
     - 3
     - 1
     - dfstp_1
   * - ``arm``
     - 3
     - 0
     - dfrtp_1
   * - ``count``
     - 8
     - 0
     - dfrtp_1
   * - ``wake_q``
     - 1
     - 0
     - dfrtp_1

The RTL instantiates library cells by name where a designer would put them:

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - where
   * - ``u_clk_root``
     - rulv_clkbuf_8
     - clock root
   * - ``u_schmitt``
     - rulv_stinv_1
     - on sense
   * - ``u_rst_fanout``
     - rulv_inv_4
     - drives the synchronised reset to the other 15 flip-flops, the
       block's largest fan-out after the clock
   * - ``u_limit_0`` to ``u_limit_7``
     - rulv_invhvt_1
     - on each bit of ``limit``, which is static, so the slowest and least
       leaky inverter serves it
   * - ``u_wake``
     - rulv_buf_8
     - drives wake and the port's load

Synthesis takes rulv_inv_1 as its only inverter and rulv_buf_2 as its buffer.

Constraints
-----------

``block/wakeup/wakeup.sdc`` is written in the units of the Liberty files (ns
and pF). It sets the 5 ms clock with 50 us of setup and 10 ns of hold
uncertainty, rulv_buf_2 as the driver of every input, 10 fF on wake, and 5%
early and late derates on cells and nets. The port budgets of ``limit`` and
wake (0 to 1 ms) count from the mean clock arrival at the registers, through
signoff's ``at_mean_arrival``. sense and rst_n have no relation to clk, so they
carry a 1 ms maximum delay without clock latency and no hold check. The
specification's corners, clock, port budgets and crossings are locked in
``signoff/wakeup.limits.toml``.

The flow reads the same SDC at floorplan, when ``at_mean_arrival`` gives
plain ``-clock clk`` budgets, and again once the clock tree is built, when the
budgets take the tree's arrival at the registers as their reference.

Synthesis
---------

You synthesise the block with:

.. code-block:: sh

   make block-synth

It writes the dont-use list, runs the synthesis step of
OpenROAD-flow-scripts on the sky130hd platform with
``block/wakeup/config.mk``, and checks the netlist's cells. The results are in
``build/block/wakeup/results/sky130hd/wakeup/base/``: ``1_2_yosys.v`` is the
netlist and ``1_synth.odb`` the same netlist linked with the LEF views.

The flow reads only harvester Liberty, taken at harvester-slow: the
``hd_harvester`` file of the kit cells first and then the library's file,
because ABC stops on a first file that holds only the rulv cells. The platform
sets ``LIB_FILES``, ``ABC_DRIVER_CELL`` and ``MIN_BUF_CELL_AND_PORTS`` after
the design's configuration is read, so ``config.mk`` sets them with make's
``override``. Otherwise the kit's 1.8 V Liberty and buf_1 come back.
``ADDER_MAP_FILE`` is empty, so that the adder map brings no ha_1 or fa_1.
Yosys caches merged Liberty files under ``TMPDIR`` by the set of files and
not by their order, so the flow runs with a ``TMPDIR`` of its own under
``build/block/wakeup/``.

The dont-use list holds every macro of the kit's LEF views outside the block's
list. That list is ``signoff/hd_harvester.cells.toml`` without the study's
references (inv_1, buf_2 and clkbuf_8), which are characterised but never used
in the block. ``python -m rugged_swing.block dont-use`` writes it, and
``python -m rugged_swing.block check NETLIST`` fails on any cell of a netlist
that is neither on the block's list nor an rulv cell.

The synthesised netlist holds 122 cells in ``make block-synth`` in the
clean-clone ``.ci/run`` of commit d88d9d5 on 2 cores:

.. list-table::
   :header-rows: 1

   * - cell
     - count
   * - sky130_fd_sc_hd__dfrtp_1
     - 12
   * - sky130_fd_sc_hd__dfstp_1
     - 5
   * - sky130_fd_sc_hd__nor2_1
     - 28
   * - sky130_fd_sc_hd__nand2_1
     - 19
   * - sky130_fd_sc_hd__o21ai_0
     - 14
   * - sky130_fd_sc_hd__a21oi_1
     - 11
   * - sky130_fd_sc_hd__xor2_1
     - 5
   * - sky130_fd_sc_hd__xnor2_1
     - 3
   * - sky130_fd_sc_hd__conb_1
     - 2
   * - rulv_inv_1
     - 10
   * - rulv_invhvt_1
     - 8
   * - rulv_buf_2
     - 1
   * - rulv_buf_8
     - 1
   * - rulv_inv_4
     - 1
   * - rulv_clkbuf_8
     - 1
   * - rulv_stinv_1
     - 1

Place and route
---------------

You place and route the block with:

.. code-block:: sh

   make block

It runs OpenROAD-flow-scripts from the synthesised netlist to
``6_final.odb`` and ``6_final.gds`` in the same folder, with the committed
LEF views and Liberty files and the rulv layouts that ``make cells`` draws
into ``build/gds``. The flow does not track its hook scripts, so the rule
clears every result after synthesis before it runs. It then checks the final
netlist ``6_final.v`` as it checks the synthesised one (see Netlist check).
``block/wakeup/config.mk`` sets these beside the synthesis settings. The
row, buffer and cell counts in this section are from the flow's logs of
``make block`` in the clean-clone ``.ci/run`` of commit d88d9d5 on 2 cores.

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - reason
   * - ``CORNERS``, ``SLOW_LIB_FILES``
     - ``slow``, the harvester-slow Liberty
     - Repair runs at harvester-slow alone. With harvester-fast loaded too,
       the resizer held the fast corner's slew limit against the slow
       corner's slews and stopped in global placement (RSZ-0090).
   * - ``ADDITIONAL_SITES``
     - ``unithddbl``
     - The floorplan adds rows of the double-height site beside the unithd
       rows (19 and 9 in this block), each running VGND, VPWR, VGND, for
       rulv_stinv_1 and rulv_clkbuf_8.
   * - ``ADDITIONAL_GDS``
     - ``build/gds/rulv_*.gds``
     - The final GDS holds the rulv cells as drawn now.
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 35%, 0.55
     - about 43% of the core after repair and clock tree synthesis
   * - ``PRE_GLOBAL_PLACE_TCL``
     - ``block/wakeup/dont_touch.tcl``
     - marks the rulv instances of the RTL and the nets of sense, wake and
       each bit of ``limit``
   * - ``CTS_BUF_LIST``
     - ``rulv_clkbuf_8``
     - the clock tree's buffer
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``block/wakeup/post_cts.tcl``
     - reads the SDC again after the tree, then repairs timing and
       legalises

The dont_touch hook runs after the power grid is built and before global
placement. In the trial block that came before this flow, instances marked
before the floorplan were skipped by the global connection of supplies
(ODB-0383) and kept floating supply pins, and without the marks global
placement's remove_buffers deleted the clock root and the wake driver. Here it
removed one buffer, the one that synthesis had placed. The sense net is
marked so that port buffering puts no rulv_buf_2 between the sense port and
rulv_stinv_1, whose gain would turn a few millivolts of noise on a slow edge
into chatter inside the Schmitt window. The nets of ``limit`` are marked so
that no rulv_buf_2 is put ahead of an rulv_invhvt_1, which would leak more
than the eight hvt inverters save (design review finding 24). The hook marks
12 rulv instances and 10 nets, and stops the flow if the netlist holds no rulv
instance of the RTL or if a net's name matches other than one net. Port
buffering still puts one rulv_buf_2 on rst_n.

The net from the clk port to the root has one sink, so the tree builder skips
it (CTS-0041) and builds the tree on ``clk_root`` behind ``u_clk_root``.

rulv_stinv_1's output Y reaches the gates of its feedback devices through a
met1 strap, which covers the li1 pin. The LEF writer takes every li1 and met1
shape joined to a pin's li1 through mcon into the pin, so the router can reach
Y on met1. With that strap under OBS instead, the router found no access point
on Y (DRT-0073). ``rugged_swing.lef`` also refuses to write a view in which a
signal pin that is on li1 alone has no place for an mcon whose met1 pad keeps
met1 spacing to the cell's other met1.

Netlist check
-------------

``python -m rugged_swing.block check NETLIST`` fails on a netlist that holds a
cell that is neither on the block's list nor an rulv cell, that lacks an
instance of any rulv cell of ``signoff/rulv.toml``, in which the sense port
reaches anything but the input A of one rulv_stinv_1, or in which a bit of
``limit`` reaches anything but the input A of one rulv_invhvt_1 (an instance
pin or an ``assign``). ``make block-synth`` runs it on ``1_2_yosys.v`` and ``make block``
on ``6_final.v``. ``tests/test_block.py`` runs it on both netlists and on
planted netlists in ``tests/cases/block/``: one with another kit cell, one with
a study reference, one without rulv_inv_1, one with a port buffer ahead of
rulv_stinv_1, one with sense on a second gate and one with sense assigned to
another net. Four more hold the release 0.2 cells: one that passes, one with a
port buffer ahead of the hvt inverter on ``limit[3]``, one with ``limit[0]``
on a second gate and one in which ``limit[5]`` reaches nothing. The final
netlist with a planted port buffer on ``limit[6]`` fails too.

Testbench
---------

``block/wakeup/tb/wakeup_tb.sv`` runs under Verilator. It steps a reference
model of the counter at every rising clock edge and compares wake with the
model at every falling edge, so a wake pulse one cycle early or late fails. A
watchdog stops a run after 2,000,000 cycles. Each run ends with ``BENCH PASS``
or ``BENCH FAIL``, and you choose a run with ``+test=NAME``:

.. list-table::
   :header-rows: 1

   * - run
     - what it applies
   * - reset_low
     - reset with sense low and ``limit`` = 1, then 20 idle cycles; no wake
   * - reset_high
     - reset with sense high and ``limit`` = 1, then 20 cycles; no wake until
       sense falls and a new event comes
   * - limits
     - every ``limit`` from 1 to 255, with two wakes each, from events one
       cycle high and one cycle low, the fastest train that the synchroniser
       passes
   * - limit_zero
     - ``limit`` = 0 and 300 events; no wake
   * - glitch
     - a pulse on sense of a fifth of a period between two clock edges, which
       no flip-flop samples
   * - reset_mid
     - reset asserted after three of five events, then a new count
   * - release
     - an event 0 to 7 cycles after the release of reset; the counter takes
       those from 3 cycles on
   * - reset_at_wake
     - reset asserted while wake is high
   * - workload
     - ``limit`` = 4 and 40 events of two cycles high and two low, which give
       ten wake pulses; it prints the start and end of the events as
       ``FIGURE events_start_ns`` and ``FIGURE events_end_ns``, the window of
       signoff's power figures

signoff builds and runs the bench itself (see Sign-off). In the clean-clone
``.ci/run`` of commit f7eb2fa on 2 cores the nine runs took 0.048 s together
(signoff's figure ``rtl_simulation_s``), and the longest (limits) ran 133,875
cycles. ``.ci/run`` prints this figure on every run.

Sign-off
--------

``signoff/wakeup.toml`` signs off the block. It includes the locked limits,
names ``block/wakeup/design.json``, gives each corner's Liberty (the
``hd_harvester`` file first, then the rulv file) and the rulv Verilog models,
lists the views that the flow reads and points ``files.odb`` and
``files.gds`` at the flow's ``6_final.odb`` and ``6_final.gds``. Its
``[power]`` table takes the activity of the workload run between the two times
that it prints.

.. code-block:: sh

   signoff run signoff/wakeup.toml

The main figures of the run are recorded in ``runs/signoff.csv``, and the
record check fails when a later run moves one by more than 2% (a slack by
more than 2% of the period). After a change that is meant to move them, run
``signoff run signoff/wakeup.toml --record`` and commit the file.

``signoff/rulv.toml`` names the same ``6_final.odb`` and ``6_final.gds`` in its
``[routed]`` table, so that the library's sign-off proves every rulv cell, as
it is drawn now, in a routed block that passes DRC and LVS.

Results
-------

The figures below are those of ``signoff run signoff/wakeup.toml`` in the
clean-clone ``.ci/run`` of commit d88d9d5 on 2 cores, which ended in
``SIGNOFF PASS``. The block's cell area is 1098.6 um\ :sup:`2` in a core of
52.90 um by 51.68 um (2733.9 um\ :sup:`2`, 41.6% used) and a die of 57.58 um
square. The signal wires are 1465 um long, 758 um of them on met1 and 599 um
on met2, with 723 vias.

The final netlist holds 132 cells, and the layout adds 31 taps and 264 fill
cells:

.. list-table::
   :header-rows: 1

   * - cell
     - count
     - placed by
   * - sky130_fd_sc_hd__nor2_1
     - 28
     - synthesis
   * - sky130_fd_sc_hd__nand2_1
     - 19
     - synthesis
   * - sky130_fd_sc_hd__o21ai_0
     - 14
     - synthesis
   * - sky130_fd_sc_hd__dfrtp_1
     - 12
     - synthesis
   * - sky130_fd_sc_hd__a21oi_1
     - 11
     - synthesis
   * - sky130_fd_sc_hd__dfstp_1
     - 5
     - synthesis
   * - sky130_fd_sc_hd__xor2_1
     - 5
     - synthesis
   * - sky130_fd_sc_hd__xnor2_1
     - 3
     - synthesis
   * - sky130_fd_sc_hd__conb_1
     - 2
     - synthesis, as tie cells that the floorplan's tie repair places again
   * - rulv_inv_1
     - 11
     - synthesis (10) and clock tree synthesis (1)
   * - rulv_invhvt_1
     - 8
     - the RTL
   * - rulv_buf_2
     - 7
     - port buffering on rst_n (1) and repair at placement (6)
   * - rulv_clkbuf_8
     - 4
     - the RTL (the clock root) and clock tree synthesis (3)
   * - rulv_inv_4
     - 1
     - the RTL
   * - rulv_buf_8
     - 1
     - the RTL
   * - rulv_stinv_1
     - 1
     - the RTL
   * - sky130_fd_sc_hd__tapvpwrvgnd_1
     - 31
     - floorplan
   * - sky130_fd_sc_hd__fill_1, _2, _4 and _8
     - 264
     - filler placement

Slack at each corner, from the items of signoff's slack check, is positive on
every path. The worst setup slack at every corner is that of sense against its
1 ms bound. The worst register-to-register path at harvester-slow, count[1] to
count[0] in the setup report of the same run, keeps 917.4 us.

.. list-table::
   :header-rows: 1

   * - corner
     - setup
     - hold
     - recovery
     - removal
   * - harvester-typ
     - 997.0 us
     - 4.67 us
     - 1.00 ms
     - 1.64 us
   * - harvester-slow
     - 612.4 us
     - 497.8 us
     - 1.24 ms
     - 203.6 us
   * - harvester-fast
     - 1.00 ms
     - 23.4 ns
     - 1.00 ms
     - 24.2 ns

The least margins in the block lie at harvester-fast, after the 10 ns hold
uncertainty: hold of the arm register (arm[1] to arm[2], 23.4 ns) and removal
of the counter (24.2 ns), where rulv_inv_4 takes the reset synchroniser's
inverted level to the clear pins. The flow repairs at harvester-slow alone and
found no hold violation, so it adds no hold repair at harvester-fast. At
harvester-slow rulv_inv_4 drives its 15 flip-flops and 58.9 fF of pins and
wire with a 9.90 us edge and 18.5 us of delay, in the recovery report of the
same run.

The clock tree is rulv_clkbuf_8 at the root (``u_clk_root``), one more
rulv_clkbuf_8 after it and two leaves of rulv_clkbuf_8 with eight and nine
flip-flops each. The tree builder also placed one rulv_inv_1 as a dummy load
on a leaf to balance the two leaves. The clock latency is the mean arrival at
the 17 flip-flops' clock pins:

.. list-table::
   :header-rows: 1

   * - corner
     - clock-pin slew
     - clock latency
   * - harvester-typ
     - 72.4 ns, against the 150 ns bar that the locked ``slower_variant``
       sets
     - 370.6 ns
   * - harvester-slow
     - 1.21 us
     - 11.85 us
   * - harvester-fast
     - 1.37 ns
     - 9.13 ns

The slew at harvester-typ is signoff's figure ``clock_slew_ps``, the worst
clock pin. At the other two corners signoff judges no clock-slew bar, and the
table gives the largest clock-pin slew in that corner's setup and hold
reports, which show 15 and 14 of the 17 clock pins. signoff's figure
``clock_skew_ns`` is 68.6 ns, 0.6% of the latency at harvester-slow.

signoff's power check simulates the workload run on the final netlist with
the extracted parasitics at harvester-typ. Over its 40 events (800 ms) the
block takes 99.4 pW: 77.9 pW of leakage, 16.7 pW of internal power and
4.7 pW of switching power. That is 79.5 fJ in the window, or 1.99 fJ for each
event at one event every four clock periods, of which 1.56 fJ is leakage and
0.43 fJ the energy of the transitions. At a lower event rate the leakage share
grows in proportion to the time between events. The eight port buffers that
the flow put on ``limit`` before its nets were marked leaked 8 x 2.33 pW, most
of the 23.6 pW of leakage that the block lost with this change, while the
eight rulv_invhvt_1 in their place leak 0.027 pW together (:doc:`drives`).

In that run ``make block`` took 30 s and ``signoff run signoff/wakeup.toml``
26 s, against the plan's budget lines of 5 and 8 minutes on 2 cores. The
design, bench, gate simulation, coverage (100% of lines
and branches), mutants, equivalence, RTL comparison, structure, size,
crossings, placement, grid, routing, antenna, power, IR drop, DRC, LVS,
corners, parasitics, slack, clocks, electrical, SDC, constrained, exceptions
and record checks passed.
