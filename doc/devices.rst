Device units
============

Every transistor in the library is built from unit fingers of one flavour.
A logic unit is W = 0.42 um, L = 0.15 um. The pfet_01v8_lvt unit is
W = 0.42 um, L = 0.35 um, because that flavour has no model at a shorter
length. The unit bench simulates one finger of each flavour with ngspice at
both harvester corners and derives the P/N width ratio from the results.

Bias of each figure
-------------------

All three figures are read through 0 V sources in series with the device, so
they do not depend on the names inside the models.

.. list-table::
   :header-rows: 1

   * - figure
     - bias
   * - on-current
     - Gate and drain at the on rail, source and body at the other rail
       (N: gate and drain at VDD. P: gate and drain at 0 V, source and body
       at VDD).
   * - off-current
     - Gate at the off rail, drain at the other rail, source and body as
       above. The drain current includes the drain junction leakage.
   * - gate capacitance
     - Gate charge over swing, integrated on a straight 1 us ramp of the gate
       from 0 V to VDD with drain, source and body held at the source rail
       (0 V for N, VDD for P).

Unit figures
------------

harvester-typ (tt, 0.50 V, 25 C):

.. list-table::
   :header-rows: 1

   * - flavour
     - W / L (um)
     - on-current (nA)
     - off-current (fA)
     - gate capacitance (fF)
   * - nfet_01v8_lvt
     - 0.42 / 0.15
     - 47.3
     - 237
     - 0.353
   * - nfet_01v8
     - 0.42 / 0.15
     - 6.82
     - 16.3
     - 0.368
   * - pfet_01v8
     - 0.42 / 0.15
     - 19.8
     - 2880
     - 0.274
   * - pfet_01v8_hvt
     - 0.42 / 0.15
     - 1.10
     - 11.0
     - 0.251
   * - pfet_01v8_lvt
     - 0.42 / 0.35
     - 1530
     - 1090000
     - 0.529

harvester-slow (ss, 0.40 V, 25 C):

.. list-table::
   :header-rows: 1

   * - flavour
     - W / L (um)
     - on-current (nA)
     - off-current (fA)
     - gate capacitance (fF)
   * - nfet_01v8_lvt
     - 0.42 / 0.15
     - 0.543
     - 28.4
     - 0.318
   * - nfet_01v8
     - 0.42 / 0.15
     - 0.0266
     - 10.1
     - 0.356
   * - pfet_01v8
     - 0.42 / 0.15
     - 1.26
     - 238
     - 0.248
   * - pfet_01v8_hvt
     - 0.42 / 0.15
     - 0.00434
     - 10.1
     - 0.248
   * - pfet_01v8_lvt
     - 0.42 / 0.35
     - 132
     - 26500
     - 0.359

Note that the pfet_01v8_lvt unit conducts about 30 times as much as the
nfet_01v8_lvt unit at harvester-typ and leaks about 1 nA there.

The units work in weak inversion at both corners, so the gate capacitance is
well below the oxide area figure W x L x Cox. For the nfet_01v8_lvt unit at
harvester-typ the oxide area gives 0.53 fF (tox 4.1 nm) against 0.353 fF
simulated. Use the simulated value when you estimate a pin capacitance from a
finger count.

P/N ratio
---------

The P/N width ratio is the geometric mean over both corners of the N/P
on-current ratio of one unit, rounded to whole fingers and never below one.
This ratio minimises the worst pull-up to pull-down current ratio over the two
corners. The worst imbalance in the table is the greatest, over the corners,
of that current ratio or its inverse.

.. list-table::
   :header-rows: 1

   * - family
     - N / P flavour
     - geometric mean
     - P/N ratio
     - worst imbalance
   * - logic cells
     - nfet_01v8_lvt / pfet_01v8
     - 1.02
     - 1
     - 2.39 (harvester-typ, pull-down stronger)
   * - rulv_invhvt_1
     - nfet_01v8 / pfet_01v8_hvt
     - 6.16
     - 6
     - 1.03 (harvester-typ, pull-down stronger)

The logic ratio of 1 leaves the pull-down 2.39 times stronger at
harvester-typ and the pull-up 2.32 times stronger at harvester-slow.

Second readings
---------------

Each figure of the bench is read a second way in ``tests/test_units_second.py``,
which ``make test`` runs:

* The on- and off-currents of nfet_01v8_lvt and pfet_01v8 at both corners are
  read again in a deck of their own, from the model's channel current plus its
  drain junction current (``@m...[id]`` and ``[ibd]``), and must agree within
  2%. They agree to four digits. The junction current is about a third of
  the nfet_01v8_lvt off-current at harvester-slow, so a reading that left it
  out would fail.
* The gate capacitance of nfet_01v8_lvt at harvester-typ is compared with the
  small-signal capacitance averaged over eleven gate biases from 0 V to VDD
  (an AC analysis at 1 kHz), within 10%. The ramp gives 0.3525 fF and the
  average 0.3527 fF.
* The P/N ratio is checked by hand in ``tests/test_units.py``: the unit
  currents of the plan's own probe (47.3 nA and 19.8 nA at harvester-typ,
  0.54 nA and 1.26 nA at harvester-slow) give 1.

The rise/fall transition ratio of rulv_inv_1 at FO4 follows the N/P unit
current ratio within 20% at both corners (2.23 against 2.39 at harvester-typ,
0.369 against 0.431 at harvester-slow), which ``tests/test_edge_balance.py``
checks on the extracted cell.

Running the bench
-----------------

From the checkout, with the venv built and PDK_ROOT pointing at the folder
that holds sky130A, run::

   .venv/bin/python -m rugged_swing.units

The bench runs one single-threaded ngspice process per corner, the two side by
side, and prints each corner's table as it finishes. It writes the decks and
logs and ``units.json`` (currents in A, capacitances in F) to ``build/units``.
Use ``--out`` for another folder, and ``--corner`` or ``--flavour`` (both can
be repeated) to run part of the table.

Every deck sets gmin to 1e-16 S and abstol to 1e-18 A. To check that a figure
does not depend on gmin, run the bench again with ``--gmin 1e-17``. Every
figure must move by less than 1%. The largest move is that of the off-current
of nfet_01v8 and pfet_01v8_hvt at harvester-slow (0.36%).

The figures on this page were made by the command above on this machine's
ngspice 45.
