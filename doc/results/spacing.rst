Dynamic-node spacing
====================

The rule
--------

Every diffusion of a dynamic node, N_DYN and N_FOOT, must have tap diffusion of
the opposite type within d_max above it and below it, across its whole width.
An n+ diffusion of an NMOS device needs the ptap1 ring, and a p+ diffusion of a
PMOS device the ntap1 ring. d_max is 0.54 µm, the template's larger designed
ring distance of 0.44 µm plus a margin of 0.10 µm, as the row template
document sets out. Along the row other devices lie between a diffusion and the
ring's vertical sides, so that direction is not bound.

``warden/spacing.py`` reads each cell's GDS, extracts its nets with KLayout's
LayoutToNetlist from diffusion, contacts, Metal1, Via1 and Metal2, and names
them by the labels on Metal1 and Metal2. It takes the source and drain
diffusions of the nets that the cell's generator declares dynamic, and for
each one the largest gap, over its width, to the nearest tap of the opposite
type above and below it. A side where no such tap faces the whole width within
one row height fails as well. A cell that declares no dynamic node is reported
as such and passes. A missing layer, a dynamic net with no label, a label on a
net with no diffusion, and an unreadable GDS stop the check with an error.

``make spacing`` runs it on every cell and writes build/spacing/report.txt, and
``make`` and ``.ci/run`` run it before the sign-off.

Results
-------

``make spacing`` at commit 2c13038 passed all 18 sides of the two domino cells,
and reported the seven other cells as having no dynamic node.

.. list-table::
   :header-rows: 1

   * - cell
     - net
     - diffusion x (µm)
     - tap
     - above (µm)
     - below (µm)
   * - DOM_OR2
     - N_DYN
     - 2.225 to 2.605
     - ptap
     - 0.440
     - 0.330
   * - DOM_OR2
     - N_DYN
     - 1.715 to 2.095
     - ntap
     - 0.330
     - 0.440
   * - DOM_OR2
     - N_FOOT
     - 1.715 to 2.095
     - ptap
     - 0.440
     - 0.330
   * - DOM_OR2
     - N_FOOT
     - 2.735 to 3.075
     - ptap
     - 0.440
     - 0.330
   * - SDOM_OR2
     - N_DYN
     - 8.465 to 8.845
     - ptap
     - 0.440
     - 0.330
   * - SDOM_OR2
     - N_DYN
     - 3.965 to 4.345
     - ntap
     - 0.330
     - 0.440
   * - SDOM_OR2
     - N_FOOT
     - 3.455 to 3.835
     - ptap
     - 0.440
     - 0.330
   * - SDOM_OR2
     - N_FOOT
     - 7.955 to 8.335
     - ptap
     - 0.440
     - 0.330
   * - SDOM_OR2
     - N_FOOT
     - 8.975 to 9.315
     - ptap
     - 0.440
     - 0.330

Every NMOS diffusion of a dynamic node spans the NMOS device row, so the ptap1
ring lies 0.33 µm below it, behind the VSS rail's tap, and 0.44 µm above it,
behind the gate pads. The PMOS diffusion of N_DYN spans the PMOS row, with the
ntap1 ring 0.44 µm below and 0.33 µm above.

Planted fault
-------------

``tests/faults/sdom_ring_tap_shrunk.patch`` cuts the top side of SDOM_OR2's
ptap1 ring back from over the pull-down network. In ``signoff run
signoff/warden.toml`` at commit 2c13038, ``make spacing`` on the
patched copy exited with an error and printed that N_DYN and both N_FOOT
diffusions of the network fail the spacing rule with no ptap above them, so
the faults check counted the fault as caught.

What the rule does not cover
----------------------------

Magic's extraction holds no substrate network, and signoff takes the taps as
wires, so the critical-charge study, when it is built, gives a circuit figure
that does not see the rings. The rings' effect on charge collection is not
simulated, and this report gives only their geometry. NMOS devices that are
narrower than the row and belong to no dynamic node, in INV_X1, TIEHI, TIELO
and SDOM_OR2's output keeper and clock delay, sit farther than d_max below the
ring above them, which the rule allows and tests/test_pcells.py lists as a
known miss.
