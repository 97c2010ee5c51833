Schmitt device study
====================

rulv_stinv_1 is built on the six-transistor Schmitt core of the weak-inversion
paper ("Dynamic Model of a Six-Transistor Schmitt Trigger in Weak Inversion",
Section II). On the N side MN0 pulls X to VGND under A, MN1 joins Y to X under
A, and MN2 feeds X from VPWR under Y. The P side mirrors it around node Z with
MP0, MP1 and MP2. Every transistor is made of unit fingers of W = 0.42 um, and
M0, M1 and M2 take 8, 2 and 4 fingers on both sides, 28 fingers in all.

The paper's channel length of 1.08 um and its P/N ratio belong to another
process, so the flavour and length of each side are chosen here by
simulation. Each candidate uses nfet_01v8_lvt on the N side, at L = 0.15,
0.20, 0.25, 0.35 or 0.50 um, and on the P side either pfet_01v8 at
L = 0.15 um or pfet_01v8_lvt at L = 0.35, 0.50, 0.75 or 1.00 um. That makes
25 candidates.

A candidate is admissible when it meets the four locked specification rows of
rulv_stinv_1 at all three harvester corners:

.. list-table::
   :header-rows: 1

   * - figure
     - row
   * - width_pct
     - at least 16 % of VDD
   * - swapped_width_pct
     - at least 16 % of VDD
   * - vth_minus_pct
     - at least 20 % of VDD
   * - vth_plus_pct
     - at most 80 % of VDD

Among the admissible candidates the study takes the one with the least energy
per transition at harvester-typ, and then the one with the least gate area.
The width itself is not the figure of merit, because over the admissible
candidates it spans only 19.5 % to 21.0 % of VDD at harvester-slow, while the
longest devices take 2.6 times the input charge of the shortest.
If no candidate met the rows at harvester-fast, the pick would be made on
harvester-typ and harvester-slow alone, and the study would print by how much
each candidate misses at harvester-fast. That did not happen in the run below.

The study also measures every candidate with MN2's source cut from X, which is
what the fault stinv_cut_x does to the layout. The cut width shows the margin
of the fault stinv_cut_x_hysteresis, which must fail the width row. With X
cut, only the P-side feedback is left, so V_TH+ falls while V_TH- stays within
one sweep step of where it was.

The cell
--------

The chosen core is drawn as rulv_stinv_1, 16 sites wide on the kit's site
unithddbl (7.36 um x 5.44 um), with VGND on both outer rails and VPWR in the
middle. The N devices sit in the lower body and the P devices in the upper
one, and each gate is one poly line from the N diffusion to the P diffusion.

.. list-table::
   :header-rows: 1

   * - body
     - diffusion island
     - devices
     - gates
   * - lower
     - main N strip, 10 fingers
     - MN1 (drain Y in the second column) and MN0
     - A
   * - lower
     - feedback N strip, 4 fingers
     - MN2
     - Y
   * - upper
     - main P strip, 10 fingers
     - MP1 and MP0
     - A
   * - upper
     - feedback P strip, 4 fingers
     - MP2
     - Y

X and Z are li1 straps above their strips, labelled X and Z, and a separate
piece of each strap is the only wire from the feedback device's source to
it. The drains of MN2 and MP2 reach VPWR and the upper VGND in met1, and so
does the drain of MN1 and MP1 on its way to Y, because those columns lie
between columns of X or Z. The two halves of Y meet through the poly of the
feedback gates. Pin A is an li1 pad on the poly bar across the A gates at
(2.89, 1.87), and pin Y an li1 pad at (4.93, 1.53). The lower P region and
the upper N region hold no devices. The fault stinv_cut_x
(``tests/faults/stinv_cut_x.patch``) takes out the piece of strap from MN2
to X.

Running the study
-----------------

From the checkout, with the venv built and PDK_ROOT pointing at the folder
that holds sky130A, run::

   .venv/bin/python -m rugged_swing.schmitt_study --out build/study/devices --jobs 4

``--jobs`` sets how many ngspice processes run at once, one run each, and
defaults to the number of cores. Use fewer on a machine that others share.
The study prints a line for every run as it finishes, then a table of the
candidates and the pick. It writes every deck and log in a folder of its own
under the output folder, and the results to ``study.json`` there (thresholds
in mV, widths in % of VDD, energy in fJ, capacitance in fF, area in um^2).
If any run fails, or any figure cannot be read, the study stops and exits
with a non-zero status. A figure is not left out or set to zero.

Hysteresis figures
------------------

Each candidate is measured with the cell's own hysteresis bench at every
corner, composed as signoff composes it. The deck gets a title, the corner's
model header, the candidate's core as the subcircuit rulv_stinv_1, and the
bench deck without its title line, with the corner's supply set after the
bench's own ``.param vdd=0.5``. The bench sweeps the input in DC with a 1 mV
step from VGND to VPWR and back, and again from VPWR to VGND and back. The
figures are read by the bench's own post script, and the study checks that
the sweep ran at the corner's supply. A threshold is found to within the
1 mV step, so the widths move in steps of 0.18 % to 0.25 % of VDD.

The post script (``rugged_swing.hysteresis``) refuses a sweep rather than
read a figure from it in these cases, each planted in
``tests/test_hysteresis.py``:

* A leg's output climbs with its input by more than 1% of VDD. The climb is
  measured from the lowest point of the leg so far, not step by step, so a
  finer sweep cannot pass a climb in smaller steps.
* The four legs disagree on V_TH+ or on V_TH- by more than 0.2% of VDD. This
  tolerance is its own, apart from the 0.1% of VDD within which each sweep
  must reach its rails.
* A rising and a falling leg both jump between the rails (by more than half
  of VDD in one step) within one step of each other. That is how a sweep
  that has lost its branch would read, as a width of zero. A window
  narrower than one step reads the same way and is refused too, because the
  sweep cannot resolve it.

ngspice sets two OpenMP threads unless it is told otherwise, and the bench
deck does not tell it. The project's runner writes a ``.spiceinit`` that sets
``num_threads=1`` into every run's folder, so that every run is
single-threaded.

Energy and input capacitance
----------------------------

At harvester-typ each candidate gets one transient. An ideal linear ramp of
100 ns (0 to 100 %) drives A, and Y is loaded by four copies of the schematic
rulv_inv_1 on a supply of their own. The input rises 50 us into the run and
falls 500 us later, and the run ends 500 us after the fall.

The energy per transition is the mean over the two edges of VDD times the
supply charge over the edge's window, less the quiescent supply current times
the window. The quiescent current is the mean over the last 50 us before the
edge, and the window runs from the start of the ramp for 450 us. The input
capacitance is the mean over the two edges of the charge delivered by the
input source over the same window, divided by VDD.

The two input states leak differently (13 pA and 21 pA for the chosen core,
4.4 nA and 7.0 nA with pfet_01v8_lvt at L = 0.35 um), so the figure of a
single edge carries that difference over its window. With equal windows it
cancels in the mean, which is why only the mean is reported.

After a falling input, X reaches its level only through the weak current of
MN2, which takes about 200 us, so each edge gets a slot of 500 us. The study
checks that every edge has settled. Over the last 50 us of each slot, Y, X, Z
and the output of a load copy must stay within 1 mV of the operating point of
the new input state, and the supply current must lie within 1 % of that
state's operating-point current. The mean energy over half the window must
also agree with the whole within 1 %. Every candidate passed these checks.

The transient uses Gear integration. With trapezoidal integration the supply
current wandered by up to 100 pA over a slot, against a quiescent current of
13 pA to 21 pA, which would have swamped the energy.

As a second calculation, ``tests/test_schmitt_study.py`` sets the chosen
core's input capacitance beside the unit bench's gate capacitance of the 20
unit gates that A drives (10 nfet_01v8_lvt, 10 pfet_01v8), at harvester-typ.
The test's run gave 7.44 fF from the study against 6.26 fF from the units, and
it allows 20 %. The energy per transition has no such calculation.

Gate area is the sum of W x L over the 28 fingers.

Thresholds
----------

V_TH+ / V_TH- of every candidate, in mV. The corners are harvester-typ (tt,
0.50 V, 25 C), harvester-slow (ss, 0.40 V, 25 C) and harvester-fast (ff,
0.55 V, 100 C).

.. list-table::
   :header-rows: 1
   :widths: 8 18 14 14 14

   * - N L (um)
     - P device, L (um)
     - typ (mV)
     - slow (mV)
     - fast (mV)
   * - 0.15
     - pfet_01v8 0.15
     - 336.5 / 234.5
     - 275.5 / 197.5
     - 367.5 / 271.5
   * - 0.15
     - pfet_01v8_lvt 0.35
     - 398.5 / 309.5
     - 320.5 / 252.5
     - 432.4 / 383.5
   * - 0.15
     - pfet_01v8_lvt 0.50
     - 368.5 / 264.5
     - 289.5 / 212.5
     - 409.4 / 327.5
   * - 0.15
     - pfet_01v8_lvt 0.75
     - 352.5 / 244.5
     - 272.5 / 194.5
     - 393.5 / 301.5
   * - 0.15
     - pfet_01v8_lvt 1.00
     - 345.5 / 236.5
     - 266.5 / 186.5
     - 385.5 / 290.5
   * - 0.20
     - pfet_01v8 0.15
     - 336.5 / 232.5
     - 269.5 / 190.5
     - 372.5 / 275.5
   * - 0.20
     - pfet_01v8_lvt 0.35
     - 394.5 / 305.5
     - 312.5 / 243.5
     - 430.4 / 382.5
   * - 0.20
     - pfet_01v8_lvt 0.50
     - 366.5 / 261.5
     - 282.5 / 205.5
     - 410.5 / 328.5
   * - 0.20
     - pfet_01v8_lvt 0.75
     - 350.5 / 242.5
     - 266.5 / 187.5
     - 396.5 / 303.5
   * - 0.20
     - pfet_01v8_lvt 1.00
     - 344.5 / 234.5
     - 260.5 / 179.5
     - 389.5 / 293.5
   * - 0.25
     - pfet_01v8 0.15
     - 329.5 / 223.5
     - 259.5 / 179.5
     - 367.5 / 268.5
   * - 0.25
     - pfet_01v8_lvt 0.35
     - 386.5 / 297.5
     - 302.5 / 232.5
     - 423.4 / 374.5
   * - 0.25
     - pfet_01v8_lvt 0.50
     - 358.5 / 253.5
     - 272.5 / 194.5
     - 404.4 / 322.5
   * - 0.25
     - pfet_01v8_lvt 0.75
     - 343.5 / 234.5
     - 257.5 / 177.5
     - 390.5 / 297.5
   * - 0.25
     - pfet_01v8_lvt 1.00
     - 337.5 / 227.5
     - 251.5 / 169.5
     - 383.5 / 287.5
   * - 0.35
     - pfet_01v8 0.15
     - 323.5 / 215.5
     - 253.5 / 172.5
     - 362.5 / 262.5
   * - 0.35
     - pfet_01v8_lvt 0.35
     - 378.5 / 289.5
     - 294.5 / 224.5
     - 417.4 / 368.5
   * - 0.35
     - pfet_01v8_lvt 0.50
     - 351.5 / 246.5
     - 265.5 / 186.5
     - 398.5 / 316.5
   * - 0.35
     - pfet_01v8_lvt 0.75
     - 337.5 / 227.5
     - 251.5 / 169.5
     - 385.5 / 292.5
   * - 0.35
     - pfet_01v8_lvt 1.00
     - 331.5 / 220.5
     - 245.5 / 162.5
     - 378.5 / 281.5
   * - 0.50
     - pfet_01v8 0.15
     - 320.5 / 212.5
     - 249.5 / 167.5
     - 361.5 / 261.5
   * - 0.50
     - pfet_01v8_lvt 0.35
     - 375.5 / 285.5
     - 290.5 / 219.5
     - 417.4 / 368.5
   * - 0.50
     - pfet_01v8_lvt 0.50
     - 348.5 / 243.5
     - 262.5 / 182.5
     - 397.5 / 315.5
   * - 0.50
     - pfet_01v8_lvt 0.75
     - 334.5 / 224.5
     - 247.5 / 165.5
     - 384.5 / 291.5
   * - 0.50
     - pfet_01v8_lvt 1.00
     - 329.5 / 217.5
     - 241.5 / 157.5
     - 377.5 / 280.5

Widths, energy and area
-----------------------

The widths are width_pct. swapped_width_pct equalled width_pct in every run.
Energy and input capacitance are at harvester-typ. Where a candidate is not
admissible, the table names each row that it misses and the value there.

.. list-table::
   :header-rows: 1
   :widths: 7 14 16 16 8 8 8 22

   * - N L (um)
     - P device, L (um)
     - width, typ / slow / fast (%)
     - cut width, typ / slow / fast (%)
     - energy (fJ)
     - C_in (fF)
     - gate area (um^2)
     - admissible
   * - 0.15
     - pfet_01v8 0.15
     - 20.39 / 19.49 / 17.44
     - 9.96 / 11.71 / 7.42
     - 1.581
     - 7.44
     - 1.764
     - yes
   * - 0.15
     - pfet_01v8_lvt 0.35
     - 17.79 / 16.98 / 8.89
     - 14.38 / 14.22 / 7.06
     - 7.319
     - 9.78
     - 2.940
     - misses V_TH+ at slow (80.11), width and swapped width at fast (8.89)
   * - 0.15
     - pfet_01v8_lvt 0.50
     - 20.79 / 19.24 / 14.89
     - 14.58 / 13.71 / 10.33
     - 3.545
     - 10.20
     - 3.822
     - misses width and swapped width at fast (14.89)
   * - 0.15
     - pfet_01v8_lvt 0.75
     - 21.59 / 19.49 / 16.71
     - 13.77 / 12.22 / 10.52
     - 2.670
     - 12.23
     - 5.292
     - yes
   * - 0.15
     - pfet_01v8_lvt 1.00
     - 21.79 / 19.99 / 17.26
     - 13.17 / 11.71 / 10.33
     - 2.489
     - 14.49
     - 6.762
     - yes
   * - 0.20
     - pfet_01v8 0.15
     - 20.79 / 19.74 / 17.62
     - 9.37 / 10.72 / 7.24
     - 1.634
     - 7.95
     - 2.058
     - yes
   * - 0.20
     - pfet_01v8_lvt 0.35
     - 17.79 / 17.23 / 8.71
     - 13.78 / 13.72 / 6.70
     - 7.435
     - 10.29
     - 3.234
     - misses width and swapped width at fast (8.71)
   * - 0.20
     - pfet_01v8_lvt 0.50
     - 20.99 / 19.24 / 14.89
     - 14.17 / 12.97 / 9.97
     - 3.599
     - 10.69
     - 4.116
     - misses width and swapped width at fast (14.89)
   * - 0.20
     - pfet_01v8_lvt 0.75
     - 21.59 / 19.74 / 16.90
     - 13.18 / 11.70 / 10.33
     - 2.728
     - 12.75
     - 5.586
     - yes
   * - 0.20
     - pfet_01v8_lvt 1.00
     - 21.99 / 20.24 / 17.44
     - 12.77 / 11.20 / 9.97
     - 2.545
     - 14.98
     - 7.056
     - yes
   * - 0.25
     - pfet_01v8 0.15
     - 21.19 / 19.99 / 17.99
     - 8.97 / 9.72 / 7.24
     - 1.732
     - 8.65
     - 2.352
     - yes
   * - 0.25
     - pfet_01v8_lvt 0.35
     - 17.79 / 17.48 / 8.89
     - 13.18 / 13.22 / 6.69
     - 7.640
     - 10.97
     - 3.528
     - misses width and swapped width at fast (8.89)
   * - 0.25
     - pfet_01v8_lvt 0.50
     - 20.99 / 19.49 / 14.90
     - 13.57 / 12.21 / 9.61
     - 3.729
     - 11.38
     - 4.410
     - misses width and swapped width at fast (14.90)
   * - 0.25
     - pfet_01v8_lvt 0.75
     - 21.79 / 19.99 / 16.90
     - 12.77 / 10.96 / 9.97
     - 2.846
     - 13.42
     - 5.880
     - yes
   * - 0.25
     - pfet_01v8_lvt 1.00
     - 21.99 / 20.49 / 17.44
     - 12.37 / 10.21 / 9.79
     - 2.678
     - 15.67
     - 7.350
     - yes
   * - 0.35
     - pfet_01v8 0.15
     - 21.59 / 20.24 / 18.17
     - 8.37 / 8.96 / 7.24
     - 1.872
     - 10.04
     - 2.940
     - yes
   * - 0.35
     - pfet_01v8_lvt 0.35
     - 17.79 / 17.49 / 8.89
     - 12.78 / 12.71 / 6.69
     - 8.074
     - 12.39
     - 4.116
     - misses width and swapped width at fast (8.89)
   * - 0.35
     - pfet_01v8_lvt 0.50
     - 20.99 / 19.74 / 14.90
     - 12.97 / 11.46 / 9.61
     - 3.972
     - 12.80
     - 4.998
     - misses width and swapped width at fast (14.90)
   * - 0.35
     - pfet_01v8_lvt 0.75
     - 21.99 / 20.49 / 16.90
     - 12.17 / 9.96 / 9.79
     - 3.047
     - 14.82
     - 6.468
     - yes
   * - 0.35
     - pfet_01v8_lvt 1.00
     - 22.19 / 20.74 / 17.63
     - 11.57 / 9.21 / 9.79
     - 2.877
     - 17.09
     - 7.938
     - yes
   * - 0.50
     - pfet_01v8 0.15
     - 21.59 / 20.49 / 18.17
     - 7.97 / 8.45 / 7.25
     - 2.010
     - 12.16
     - 3.822
     - yes
   * - 0.50
     - pfet_01v8_lvt 0.35
     - 17.99 / 17.74 / 8.89
     - 12.58 / 12.22 / 6.70
     - 8.688
     - 14.50
     - 4.998
     - misses width and swapped width at fast (8.89)
   * - 0.50
     - pfet_01v8_lvt 0.50
     - 20.99 / 19.99 / 14.90
     - 12.57 / 10.95 / 9.79
     - 4.291
     - 14.92
     - 5.880
     - misses width and swapped width at fast (14.90)
   * - 0.50
     - pfet_01v8_lvt 0.75
     - 21.99 / 20.49 / 16.90
     - 11.77 / 9.46 / 9.97
     - 3.266
     - 16.97
     - 7.350
     - yes
   * - 0.50
     - pfet_01v8_lvt 1.00
     - 22.39 / 20.99 / 17.63
     - 11.56 / 8.96 / 9.79
     - 3.058
     - 19.21
     - 8.820
     - yes

Fifteen candidates are admissible. All five with pfet_01v8_lvt at
L = 0.35 um lose most of their width at harvester-fast (8.7 % to 8.9 %) and
take 4.6 to 5.5 times the energy of the chosen core, and all five at
L = 0.50 um reach only 14.9 % there. The widest cut core keeps 14.58 % (N at
0.15 um, pfet_01v8_lvt at 0.50 um, harvester-typ), and the widest cut of an
admissible candidate keeps 13.77 %.

The pick
--------

The pick is nfet_01v8_lvt at L = 0.15 um with pfet_01v8 at L = 0.15 um, which
is the untuned core of the chosen schematic. It has both the least energy
(1.581 fJ) and the least gate area (1.764 um^2) of all 25 candidates. The
next two admissible candidates by energy are nfet_01v8_lvt at L = 0.20 um
(1.634 fJ) and at L = 0.25 um (1.732 fJ), both with pfet_01v8 at
L = 0.15 um. The pick's input capacitance is 7.44 fF.

Its margins on the rows, in % of VDD, and its width with X cut:

.. list-table::
   :header-rows: 1

   * - corner
     - width (margin)
     - swapped width (margin)
     - V_TH- (margin)
     - V_TH+ (margin)
     - cut width (below 16 %)
   * - harvester-typ
     - 20.39 (4.39)
     - 20.39 (4.39)
     - 46.90 (26.90)
     - 67.30 (12.70)
     - 9.96 (6.04)
   * - harvester-slow
     - 19.49 (3.49)
     - 19.49 (3.49)
     - 49.38 (29.38)
     - 68.87 (11.13)
     - 11.71 (4.29)
   * - harvester-fast
     - 17.44 (1.44)
     - 17.44 (1.44)
     - 49.37 (29.37)
     - 66.81 (13.19)
     - 7.42 (8.58)

The narrowest margin is the width at harvester-fast, 1.44 % of VDD or about
eight sweep steps. The cut core misses the width row by 4.29 % of VDD or more
at every corner, so the fault stinv_cut_x_hysteresis fails the row with room
to spare. These are schematic figures. signoff judges the extracted layout.

At harvester-typ the pick gives V_TH+ = 336.5 mV and V_TH- = 234.5 mV, which
agrees with the probe of the same core in the rugged-swing architecture
(section Devices and sizing), 336 mV and 235 mV.

For three candidates (the pick, N at 0.15 um with pfet_01v8_lvt at 1.00 um,
and N at 0.50 um with pfet_01v8_lvt at 0.75 um) every figure was run again
with gmin lowered tenfold to 1e-17 S. No threshold moved by a sweep step, and
energy and input capacitance moved by less than 0.1 %.

The run that made the tables
----------------------------

The tables above were written from the results of one run of the study, on
2026-12-20 at 22:40 UTC, with the command::

   .venv/bin/python -m rugged_swing.schmitt_study --out build/study/devices --jobs 4

It ran 175 ngspice runs (25 candidates, three corners whole and cut, and one
transient each) on 4 jobs, on an 8-core machine that was running other
simulations at the same time. Every run finished without error. ngspice 45
printed a model warning (Pdibl1 negative) for nfet_01v8_lvt at L = 0.20 um at
harvester-slow. In one run, the pick's at harvester-typ, the operating point
before the second sweep needed true gmin stepping after dynamic gmin stepping
failed. Neither stopped a run, and the pick's figures agree with that probe.

The bench's solver options were then set to their final values
(``itl2=1000 reltol=1e-4``, in place of ``reltol=1e-5 vntol=1e-9``), and the
study was run again at 23:07 UTC with the same command. No figure moved by
more than 1e-6 of its value, so the tables stand as written. That run used
264.7 s of ngspice CPU time in 71.8 s of wall time on 4 jobs.
