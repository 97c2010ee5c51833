Cell template
=============

Every rulv cell is drawn on the template of sky130_fd_sc_hd, so that you can
place it in the same rows as the kit's cells and share the kit's tap cells.
Single-height cells sit on the site unithd (0.46 um x 2.72 um) and
double-height cells on unithddbl (5.44 um, VGND on both outer rails and VPWR
in the middle). The generator in ``rugged_swing.layout`` draws each cell with
gdstk and takes its rule values from PDKMaster's SKY130 technology, except
where this page names a value of the kit's deck.

Vertical plan
-------------

The heights below hold for the lower body of every cell. The upper body of a
double-height cell is mirrored about y = 2.72 um.

.. list-table::
   :header-rows: 1

   * - item
     - y (um)
     - set by
   * - N diffusion (nfet_01v8_lvt gates)
     - 0.37 to 0.79
     - lvtn kept 0.19 um off VGND, plus lvtn.4b's 0.18 um around the gate
   * - P diffusion (pfet_01v8 gates)
     - 1.74 to 2.16
     - hvtp.4's 0.18 um to the hvtp strip
   * - lvtn band, reaching both sides
     - 0.19 to 0.87
     - half of lvtn.2 from VGND, and lvtn.9's 0.38 um below the kit's hvtp,
       which starts at 1.25 um
   * - lvtn over the gates
     - up to 0.97
     - cut at 45 degrees 0.26 um from each side at its top edge, so that the
       corner keeps 0.38 um from a kit neighbour's hvtp
   * - hvtp strip, single height only
     - 2.34 to 2.72
     - one hvtp.1 width, overlapping the kit's hvtp band at the side by that
       width
   * - npc at the sides, where a cell draws it there
     - covers 0.975 to 1.345
     - the kit's usual npc heights at its cell sides

Implants at the rails
---------------------

Cells meet at the rails in four ways: side by side, above and below, and
diagonally across a shared rail with another cell beside each. The last case
is the one that a trial block failed. Two rulv cells diagonal across VGND
touched at one lvtn corner, and a kit cell and a fill cell diagonal across
VPWR touched at one hvtp corner.

The template answers both cases. lvtn keeps 0.19 um off every rail edge, so
two rulv cells across VGND keep 0.38 um of lvtn space at any offset. A
single-height cell carries hvtp along VPWR across its whole width, so the
kit's band to its left or right and the band of a cell above it always join
through the strip. A double-height cell needs no strip at its middle rail,
because no cell can sit diagonally to it there. rulv_invhvt_1, whose pull-up
is pfet_01v8_hvt, draws hvtp from y = 1.25 um to the VPWR edge across its
whole width as the kit's cells do, which holds the strip, and it draws no lvtn
(:doc:`drives`).

The plan first placed the strip from y = 2.53 um to 2.91 um, overhanging the
cell edge as the nwell does. Beside the kit's tap cell that strip met the
kit's band, which ends at 2.72 um, over 0.19 um only, and signoff's abutment
check failed it on hvtp.1. The strip therefore ends at the VPWR edge and is
0.38 um tall, and the P diffusion ends at 2.16 um to keep hvtp.4.

With the N gates 0.18 um inside lvtn that keeps 0.19 um off VGND, lvtn must
reach y = 0.97 um over a gate of one unit finger. A rectangle of that height
at the side would come within 0.28 um of a kit neighbour's hvtp, and one held
0.26 um off the side would leave the gates of rulv_buf_2, 0.40 um from its
sides, short of lvtn.4b. The raised part's corners are therefore cut at 45
degrees, which keeps lvtn.9 and lets an lvt gate sit 0.335 um from a side.

signoff's abutment check does not place cells diagonally, so the project
checks those placements itself:

.. code-block:: console

   $ .venv/bin/python -m rugged_swing.rail_implants --gds build/gds rulv_inv_1 rulv_buf_2 rulv_stinv_1 rulv_clkbuf_8 \
       rulv_inv_4 rulv_buf_8 rulv_invhvt_1

It merges lvtn and hvtp of every 2 x 2 arrangement around a shared rail
corner, with the rulv cells and a set of kit cells as neighbours, and checks
width, spacing and the lvtn to hvtp distance. ``tests/test_rail_implants.py``
runs it on every cell, and ``tests/test_layout.py`` checks the per-cell rules
above. The routed wake-up counter (:doc:`block`) is the proof in a placement:
the kit's DRC deck finds nothing in its GDS, with whatever arrangements around
rail corners its placement holds.

Pins in the LEF views
---------------------

Each signal pin of a LEF view is the li1 shape under its label together with
every li1 and met1 shape joined to it through mcon. Only rulv_stinv_1 has such
met1 today: the strap that takes Y to its feedback gates, which lies over the
li1 of Y. Left under OBS, that strap hid every access point of Y from the
router (DRT-0073). The writer stops with an error on a pin that is on li1 alone
and has no place for an mcon whose met1 pad, 0.03 um wider than the cut on
each side, keeps 0.14 um from the cell's other met1, rails included.
``tests/test_lef.py`` checks every cell and a pin just inside and just past
that spacing.

Antenna areas
-------------

The LEF writer gives each input pin ``ANTENNAGATEAREA``, the area of the
gates that the pin's net reaches, and each output pin ``ANTENNADIFFAREA``,
the area of the source and drain diffusion on its net, as the kit's LEF does.
It follows the drawn connections from the pin's label through li1, met1, the
contacts and poly, and it stops with an error when an input reaches no gate
or an output no diffusion. For rulv_inv_1 the input area is
2 x 0.42 um x 0.15 um = 0.126 um^2, which ``tests/test_lef.py`` checks against
the writer. The figures below come from ``make lef`` on this commit's layouts.
The flow's antenna check reads these figures, so the rulv inputs
are no longer passed unchecked.

.. list-table::
   :header-rows: 1

   * - cell
     - ANTENNAGATEAREA of A (um^2)
     - ANTENNADIFFAREA of the output (um^2)
   * - rulv_inv_1
     - 0.126
     - 0.2226
   * - rulv_buf_2
     - 0.126
     - 0.2352
   * - rulv_stinv_1
     - 1.26
     - 0.2352 (Y also carries 0.504 of gate area, its feedback gates)
   * - rulv_clkbuf_8
     - 0.378
     - 1.0416
   * - rulv_inv_4
     - 0.504
     - 0.4704
   * - rulv_buf_8
     - 0.378
     - 0.9408
   * - rulv_invhvt_1
     - 0.441
     - 0.4641
