Wake-up counter block
=====================

The wake-up counter in ``block/wakeup/`` counts slow sensor events and raises
a one-cycle wake pulse after a set number of them. It is the library's block:
it places the library's cells beside the kit's flip-flops and gates, and it is
timed at the harvester supply with the Liberty files of both. Its clock runs at
200 Hz (a period of 5 ms) at every corner.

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
     - number of events that raises wake; 0 keeps wake low
   * - wake
     - output
     - 1
     - one-cycle pulse, driven by rulv_buf_2

Operation
---------

rulv_stinv_1 inverts sense, so the conditioned input falls on an event. It
passes two synchroniser flip-flops and an edge detector's flip-flop, and the
edge detector counts falling edges of the conditioned input. All three
flip-flops reset to 1, the conditioned level while sense is low.

rst_n clears the two-stage reset synchroniser at once. The synchroniser's
output clears or sets every other flip-flop, so that all of them leave reset on
the same clock edge, two edges after rst_n rises. A three-stage arm register is
cleared by reset and fills with ones after the release. An event is counted
only once it is full, so a sense that is held high through reset counts
nothing.

The 8-bit counter counts events. When an event brings it to ``limit``, wake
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
     - 0
     - dfrtp_1, cleared by rst_n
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

The RTL instantiates four library cells by name: rulv_clkbuf_8 as the clock
root (``u_clk_root``), rulv_stinv_1 on sense (``u_schmitt``) and rulv_buf_2 on
wake (``u_wake``). Synthesis takes rulv_inv_1 as its only inverter.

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

The synthesised netlist holds 133 cells in ``make block-synth`` at commit
e65dc04:

.. list-table::
   :header-rows: 1

   * - cell
     - count
   * - sky130_fd_sc_hd__dfrtp_1
     - 14
   * - sky130_fd_sc_hd__dfstp_1
     - 3
   * - sky130_fd_sc_hd__nor2_1
     - 38
   * - sky130_fd_sc_hd__nand2_1
     - 25
   * - sky130_fd_sc_hd__o21ai_0
     - 17
   * - sky130_fd_sc_hd__a21oi_1
     - 11
   * - sky130_fd_sc_hd__xor2_1
     - 2
   * - sky130_fd_sc_hd__xnor2_1
     - 2
   * - sky130_fd_sc_hd__conb_1
     - 1
   * - rulv_inv_1
     - 16
   * - rulv_buf_2
     - 2
   * - rulv_clkbuf_8
     - 1
   * - rulv_stinv_1
     - 1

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

signoff builds and runs the bench itself (see Sign-off). In the run of
``make test`` at commit e65dc04 the eight runs took 0.23 s together
(signoff's figure ``rtl_simulation_s``, equal to the sum of the simulation
times that Verilator printed), and the longest (limits) ran 133,875 cycles.
``.ci/run`` prints this figure on every run.

Sign-off
--------

``signoff/wakeup.toml`` signs off the block. It includes the locked limits,
names ``block/wakeup/design.json``, gives each corner's Liberty (the
``hd_harvester`` file first, then the rulv file) and the rulv Verilog models,
and lists the views that the flow reads. Until the block is placed and routed,
``files.odb`` is the synthesised netlist from ``1_synth.odb``, which the logic
checks read.

.. code-block:: sh

   signoff run signoff/wakeup.toml

In the run of ``make test`` at commit e65dc04 the design, bench, gate
simulation, coverage (100% of lines and branches), mutants (30 of 30 drawn,
and 20 of 20 in control logic), equivalence, RTL comparison, structure, size
and crossings checks passed. One further mutant of each draw, ``limit != 0``
stuck at 1, was proved to change no output and was replaced: the counter's
9-bit compare never matches a ``limit`` of 0.

Placement, routing, timing, the decks and the record need the routed block,
which is not built yet. Each of these checks stands on ``signoff/pending``, so
the run ends in ``SIGNOFF OPEN``.
