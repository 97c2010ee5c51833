Schmitt model
=============

rulv_stinv_1 is built on the six-transistor core of "Dynamic Model of a
Six-Transistor Schmitt Trigger in Weak Inversion" (Section II), and the
paper's weak-inversion model of that core is implemented in
``rugged_swing.schmitt_model``. You can use it as a design aid: it gives the
lowest supply with hysteresis, the two thresholds, the width of the window and
the output time constant from a handful of device parameters, in
milliseconds. This page shows how well it holds for the drawn cell. Every
comparison below is set against simulation of the extracted rulv_stinv_1 and
none of them is a pass mark.

The model
---------

Each network of the core is written with the drain current of (1). Its
inner node (X for the N network, Z for the P one, which the paper calls Y)
follows from the current balance of (3) or (4), and the output from the
balance of (5), that MN1 and MP1 carry the same current. The paper sets
n = 1 and equal N and P networks to reach the printed form of (3) to (5).
The module keeps each network's own current strength and slope factor,
because the I_SQ of pfet_01v8 is 16 to 24 times that of nfet_01v8_lvt at the
harvester corners and their slope factors differ. With equal networks and n = 1 its equations are
(3) to (5) as printed, which ``tests/test_schmitt_model.py`` checks at four
points.

For a given output the balance of (5) fixes one input, so the module follows
the whole DC curve V_I(V_O) through both stable branches and the unstable one
between them. The curve folds where the core has hysteresis. The fold at the
end of the high-output branch is the numeric V_TH+ and the fold at the end of
the low-output branch is the numeric V_TH-. The numeric onset is the lowest
VDD at which the curve starts to fold. ``states`` gives every DC state at one
input, one outside the window and three inside it.

The closed forms take one slope factor, the mean of the two flavours', and
the 8:2:4 finger ratio:

.. list-table::
   :header-rows: 1

   * - figure
     - equation
     - note
   * - V_DDH
     - (19)
     -
   * - V_L
     - (20)
     - V_X0 from (3) at V_I = V_O = VDD/2. The text copy prints the exponent as
       V_DDH - V_DD. The module reads it in units of phi_t. Read in volts,
       (20) gives 0.19 to 0.34 of the numeric width from 0.3 V to 0.6 V
       (``test_width_exponent_in_volts_disagrees``).
   * - V_TH+ and V_TH-
     - (21)
     - centred on VDD/2
   * - tau
     - (23)
     - R_O by (24) at V_I = 0, as VDD/2 over the output current averaged
       from V_O = 0 to VDD. C_O by (13), with (9) to (11) and the gains of
       (14) and (15) taken from the transconductances of (1) at
       V_I = V_O = VDD/2. Each network's C_O uses its own devices and the two
       add. C_J1 takes MN1's and MP1's diffusion at Y from the extracted
       netlist (0.1176 um^2 each).

The simulated tau is (t90 - t10) / ln 9, where t10 and t90 are the times at
which Y passes 10% and 90% of VDD after a step of A from VPWR to VGND. For
the single pole of (22) that ratio is tau exactly.

Device parameters
-----------------

``rugged_swing.schmitt_params`` extracts the parameters with ngspice from
single unit fingers (W = 0.42 um, L = 0.15 um) of nfet_01v8_lvt and pfet_01v8
at each harvester corner, in one deck per corner.

.. list-table::
   :header-rows: 1

   * - parameter
     - run
   * - n and I_SQ
     - The gate is swept from its bulk's rail to VDD of the corner in 1 mV
       steps with the drain at VDD/2. A least-squares line through ln I_D
       against V_GB gives n from its slope and I_SQ from its intercept, by
       (1) and (2).
   * - overlap, C'_ox LD
     - C_gd at 1 MHz with the gate 1 V beyond its source against the
       channel and the drain at VDD/2, per width.
   * - junction, C'_J
     - The slope of C_db at zero bias against drain area, between
       0.0588 um^2 and 0.1176 um^2 at a perimeter of 0.7 um. The gate is
       held in cut-off, because with the gate on its rail the model's channel
       charge flipped between source and drain and the bulk current moved by
       up to 40%.
   * - oxide, C'_ox
     - C_gg at 1.8 V of gate drive and no drain bias, less two overlaps,
       over W L.

The unit currents of M0, M1 and M2 are 8, 2 and 4 times the unit finger's
I_SQ W/L. ``tests/test_schmitt_params.py`` works n and I_SQ by hand from two
samples of the same sweep, at VDD/4 and 3 VDD/4. At every corner and for both
flavours they agree within 3% and 18%, against test limits of 5% and 25%.
The same test reads cgdo, capbd and toxe back from the model's own operating
point. Overlap and junction agree within 4%. The extracted oxide term is up
to 29% below the one from toxe, which leaves out the shorter channel and the
poly depletion.

The fitted n is an average over the sweep. The table also gives the local
slope factor over the first and last tenth of each sweep. The pfet's rises
from 1.6 to 2.83 across the sweep at harvester-typ and from 1.53 to 2.51 at
harvester-slow, as it leaves weak inversion towards 0.5 V of gate drive. The
nfet's stays between 1.52 and 1.67 at both ends of its sweeps at those
corners, except over the first tenth at harvester-slow (2.17), where the
junction leakage flattens the current.

The simulation
--------------

``rugged_swing.schmitt_report`` runs the extracted rulv_stinv_1 with the
process and temperature of harvester-typ (tt, 25 C) and harvester-slow (ss,
25 C) at each VDD from 0.1 V to 0.6 V in 50 mV steps:

* V_TH+, V_TH- and V_L come from the cell's own hysteresis bench
  (``benches/hysteresis_stinv_1.sp``) at that supply, read by the same post
  script that sign-off uses.
* tau comes from the step response. The run grows one decade of time at a
  time, from 10 ns up to 10 s, until Y has passed 90% of VDD, and each run
  takes at least 4000 steps.
* The onset comes from DC sweeps from VGND to VPWR and back in steps of
  VDD/4000. The cell is bistable at a supply when its rising and falling legs
  hold outputs more than 1% of VDD apart at one input. The search halves a
  bracket from 50 mV to 300 mV until it is at most 1 mV wide, and a supply
  below the bracket's upper end has no window in the tables.

Results
-------

The tables below are written by ``make model``. CI runs it again and fails
if the tables differ from the committed ones, so every figure on this page is
the output of the commit that you read. A model figure that departs from the
simulation by more than 20% carries its departure in parentheses, and "--"
marks a supply with no window.

.. include:: schmitt_model_table.rst

Where the model holds
---------------------

The onset of hysteresis is where the model does best. At harvester-typ the
extracted cell becomes bistable between 118.4 mV and 119.3 mV, and (19) gives
117.1 mV and the numeric solution 123.6 mV. At harvester-slow the cell
becomes bistable between 113.5 mV and 114.5 mV, against 110.1 mV and
112.9 mV. Below about 0.12 V, rulv_stinv_1 is an amplifier and not a Schmitt
trigger by all three.

The numeric thresholds follow the simulation within 9% wherever the cell has
a window, and within 5% from 0.25 V up at both corners. The numeric width is
23% short at 0.15 V and 16% short at 0.2 V at harvester-typ, where the window
is under 18 mV wide, and within 12% at every other supply at both corners.

Where it departs
----------------

V_TH+ and V_TH- by (21) are centred on VDD/2, while the cell's window is
centred at 56% to 76% of VDD, the higher the lower the supply. The pfet
carries more current than the nfet at the same gate drive (4.26e-10 A
against 8.31e-11 A per unit finger at 0.25 V in the harvester-typ gate
sweeps that ``make model`` writes under ``build/model``), so
the output stays high until the input is past VDD/2. The numeric solution,
which keeps both strengths, places the window where the cell does. V_TH- by (21) departs
by more than 20% up to 0.4 V at harvester-typ and up to 0.35 V at
harvester-slow, and V_TH+ by (21) departs at 0.15 V.

V_L by (20) runs up to four times too wide near the onset (+304% at 0.15 V at
harvester-typ) and departs by more than 20% up to 0.35 V at harvester-typ and
up to 0.3 V at harvester-slow. The numeric width of the same model departs by
at most 23% at those supplies, so the approximation of (20) near V_DDH is the
cause and not the weak-inversion currents. Above 0.4 V (20) holds within 10%.

tau by (23) is short of the simulation at every supply, by 9% to 64% at
harvester-typ and by 21% to 89% at harvester-slow. Two causes show in the
runs:

* (13) holds only the devices' own capacitance, 2.9 fF to 3.2 fF, while the
  extracted netlist adds 3.635 fF of wiring on Y. The column "(23) with the
  wiring" adds it to C_O. At harvester-typ that brings (23) within 20% at
  0.1 V and from 0.5 V to 0.55 V, and within 24% at 0.6 V. From 0.15 V to
  0.45 V it then runs 24% to 96% long, and at harvester-slow 31% to 77% long
  from 0.15 V to 0.35 V, which suggests that R_O from the mean output current
  is too large there. The runs do not show why.
* At harvester-slow the parameters were fitted from 0 V to 0.4 V, the
  corner's own supply. Above 0.4 V (1) is extrapolated with a slope factor
  of 1.785, while the pfet's own slope factor is 2.51 over the last tenth of
  its sweep and still rising. The model's pull-up is then too strong, and
  (23) with the wiring is 29% to 76% short from 0.45 V to 0.6 V.

So take tau by (23) as an estimate within a factor of about 2 at the
corner's own supply and below it, once the wiring on the output is added, and
use the extracted cell above it.

Run it again
------------

``make model`` extracts the parameters into ``build/model/parameters.json``
and then writes ``doc/schmitt_model_table.rst`` and one plot per figure
(``plus.png``, ``minus.png``, ``width.png``, ``tau.png`` and ``onset.png``)
under ``build/model/plots``. It needs the extracted netlist of ``make
extract``. It runs every simulation in a folder of its own under
``build/model``, on as many workers as the machine has cores, and stops with
a non-zero status if any run fails or any figure cannot be read.

You can also call the model directly:

.. code-block:: python

   from rugged_swing import schmitt_model

   parameters = schmitt_model.read_parameters("build/model/parameters.json")
   core = schmitt_model.core_at(parameters, "harvester-typ", 0.1176e-12, 0.1176e-12)
   schmitt_model.onset(core)             # V_DDH of the numeric solution, in V
   schmitt_model.thresholds(core, 0.4)   # (V_TH+, V_TH-) in V, or None below the onset
   schmitt_model.time_constant(core, 0.4)
