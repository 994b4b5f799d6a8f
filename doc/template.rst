Row template
============

Design
------

Every cell of warden_sg13g2 sits in one row of height 5.04 µm on a site of
0.48 µm. Its NMOS devices lie in one horizontal device row inside a p+ ptap1
ring, and its PMOS devices in one device row inside an n+ ntap1 ring. The
rings' vertical sides are centred on the cell edges, so that abutted cells
share one side and every cell ties its own wells. Poly cannot cross a ring, so
each gate ends in a contact pad between its device row and the ring, and the
NMOS and PMOS gates of one signal are joined in Metal1 across the rings.

The numbers below live once, in ``warden/template.py``, which the generators,
the LEF writer and the tests import. Rule names are those of the SG13G2 layout
rules, sections 5 and 6. All cells are drawn without the DigiBnd marker, so the
analog values of Cnt.c and the NWell rules apply.

Row and site
------------

.. list-table::
   :header-rows: 1

   * - item
     - value
     - reason
   * - row height
     - 5.04 µm, 12 tracks of 0.42 µm
     - The proposal is kept. Two rings, the NWell edge between them and two
       gate-pad bands take 2.92 µm, which leaves 1.00 µm of NMOS and 1.12 µm
       of PMOS device width. That holds the 1.12 µm PMOS of an X1 inverter in
       one finger. A row of 11 tracks would leave 1.70 µm for both devices.
   * - site
     - WardenSite, 0.48 µm by 5.04 µm, CLASS CORE, SYMMETRY Y
     - 0.48 µm is the Metal2 pitch of the kit's technology LEF, so every
       vertical track crosses every cell at the same offset.
   * - rails
     - Metal1, 0.44 µm wide, VSS centred on y = 0 and VDD on y = 5.04 µm,
       full cell width
     - The kit's rail width. Rails centred on the row edges are shared by
       flipped rows. Other Metal1 keeps 0.22 µm from a rail (M1.e, since the
       rail is wider than 0.3 µm).
   * - horizontal tracks
     - Metal1, Metal3 and Metal5 at y = 0.42·k
     - The kit's Metal1 pitch. Track 0 and track 12 are the rails.
   * - vertical tracks
     - Metal2 and Metal4 at x = 0.24 + 0.48·k
     - Half a site from the cell edge, so that a track runs through the
       middle of every site in every flip.
   * - pins
     - Metal1, each signal pin on a Metal2 track with at least two access
       points
     - An access point is a Via1 on a Metal2 track at a horizontal track,
       with the Metal1 enclosures of V1.c and V1.c1. The pin strips are
       0.21 µm wide, centred on their track, so a Via1 of 0.19 µm lands with
       0.01 µm on each side.

Vertical budget
---------------

From the VSS rail upwards. Each band is the rule that sets it.

.. list-table::
   :header-rows: 1

   * - band
     - from (µm)
     - to (µm)
     - reason
   * - ptap1 ring, bottom side
     - −0.15
     - 0.15
     - Ring width 0.30 µm, centred on the rail: one contact of 0.16 µm with
       0.07 µm of Activ on each side (Cnt.a, Cnt.c).
   * - ring to NMOS diffusion
     - 0.15
     - 0.48
     - pSD encloses the ring by 0.03 µm (pSD.c1) and keeps 0.30 µm from an
       NFET gate (pSD.j).
   * - NMOS device row
     - 0.48
     - 1.48
     - 1.00 µm, the largest NMOS width. Narrower devices start at 0.48 µm.
   * - NMOS gate pads
     - 1.48
     - 1.85
     - A contact on poly keeps 0.14 µm from Activ (Cnt.e), is 0.16 µm, and
       poly encloses it by 0.07 µm (Cnt.d).
   * - pad to ring
     - 1.85
     - 1.92
     - Poly to Activ 0.07 µm (Gat.d).
   * - ptap1 ring, top side
     - 1.92
     - 2.22
     - Ring width 0.30 µm.
   * - NWell edge
     - 2.22
     - 2.70
     - NWell keeps 0.24 µm from a substrate tie (NW.f) and encloses an NWell
       tie by 0.24 µm (NW.e). The NWell edge is at 2.46 µm in every cell, so
       abutted wells merge.
   * - ntap1 ring, bottom side
     - 2.70
     - 3.00
     - Ring width 0.30 µm.
   * - PMOS gate pads
     - 3.07
     - 3.37
     - As for the NMOS pads, with 0.07 µm of poly to the ring (Gat.d).
   * - PMOS device row
     - 3.44
     - 4.56
     - 1.12 µm, the largest PMOS width. Narrower devices end at 4.56 µm.
   * - PMOS diffusion to ring
     - 4.56
     - 4.89
     - pSD encloses a PFET gate by 0.30 µm (pSD.i) and keeps 0.03 µm from
       the n+ ring (pSD.d1).
   * - ntap1 ring, top side
     - 4.89
     - 5.19
     - Centred on the VDD rail.

The NWell extends 0.39 µm beyond the cell's sides and above the VDD rail
(the ring's half width plus NW.e), as the kit's own cells let theirs run past
the cell edge. The next row is flipped, so its NWell meets this one.

Horizontal budget
-----------------

.. list-table::
   :header-rows: 1

   * - item
     - value
     - reason
   * - ring side
     - 0.15 µm inside the cell edge
     - Half of the 0.30 µm ring, centred on the edge.
   * - ring to diffusion
     - 0.21 µm
     - Activ space (Act.b). For NMOS, pSD then lies 0.18 µm from n+ Activ
       (pSD.d). pSD.j holds since a contacted source or drain puts its gate
       0.34 µm further in.
   * - contacted source or drain
     - 0.34 µm at the end of a strip, 0.38 µm between two gates
     - 0.07 µm of Activ, a 0.16 µm contact and 0.11 µm to the gate (Cnt.c,
       Cnt.a, Cnt.f).
   * - uncontacted diffusion between gates
     - 0.18 µm
     - Poly space (Gat.b).
   * - narrowest cell with a ringed device
     - 4 sites, 1.92 µm
     - A ring side, a contacted source, a gate, a contacted drain and the
       other ring side need 1.53 µm, which 3 sites cannot hold.

Guard rings
-----------

.. list-table::
   :header-rows: 1

   * - ring
     - layers
     - contacts
   * - around the NMOS row
     - Activ inside pSD (ptap1), pSD 0.03 µm beyond the Activ
     - one contact each site, at x = 0.24 + 0.48·k, under VSS
   * - around the PMOS row
     - Activ inside NWell, no pSD (ntap1)
     - one contact each site, at x = 0.24 + 0.48·k, under VDD

The ring sides away from the rails carry no contact. Their farthest point is
2.2 µm from a contact, well inside the 6 µm of LU.d and LU.d1. A cell of one
site is too narrow for a ring with a hole (its two sides would lie 0.18 µm
apart, under Act.b), so FILL_X1 and TAP carry solid tap diffusion instead. TAP
adds a column of contacts over its whole tap diffusion with Metal1 to each
rail.

Wells and implants
------------------

.. list-table::
   :header-rows: 1

   * - edge
     - position
     - reason
   * - NWell, bottom
     - y = 2.46 µm in every cell
     - 0.24 µm above the ptap1 ring (NW.f) and 0.24 µm below the ntap1 ring
       (NW.e). One height for every cell, so abutted wells merge.
   * - NWell, sides and top
     - 0.39 µm beyond the cell edge and the VDD rail
     - The ring's half width plus NW.e. Neighbours and the flipped row above
       carry the same NWell, so the overlaps merge.
   * - pSD over the ptap1 ring
     - 0.03 µm beyond the ring's Activ on every side
     - pSD.c1. The ring of pSD is then 0.36 µm wide, above pSD.a.
   * - pSD over a PMOS strip
     - 0.18 µm beyond the diffusion at its ends, 0.30 µm beyond it above and
       below
     - pSD.c and pSD.i. It then keeps 0.03 µm from the ntap1 ring at the
       top (pSD.d1) and 0.14 µm at the bottom.

Dynamic-node spacing rule
-------------------------

Every diffusion of N_DYN or N_FOOT must face tap diffusion of the opposite type
within d_max above it and below it. The designed distances for a device that
fills its row are 0.33 µm on the rail side (pSD.c1 and pSD.j) and 0.44 µm on
the gate-pad side. d_max is the larger, 0.44 µm, plus a margin of 0.10 µm:
0.54 µm. The margin lets a dynamic diffusion end up to 0.10 µm short of its
row. A ring side that is missing or shortened leaves no tap of the opposite
type above or below the diffusion within the row, so it fails by far more than
the margin. The kit's rules demand no such
distance (LU.a and LU.b allow 20 µm), so d_max is the tighter bound. A
dynamic diffusion narrower than its row leaves more than d_max between its
far edge and the ring, so the domino generators draw N_DYN and N_FOOT
diffusions the full height of their row. ``warden/spacing.py`` checks the rule
on every cell, and the dynamic-node spacing result gives its report.

Cells of this stage
-------------------

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - devices (W/L in µm)
     - area (µm²)
   * - INV_X1
     - 4
     - MN0 0.74/0.13, MP0 1.12/0.13
     - 9.68
   * - TIEHI
     - 4
     - diode MN0 0.50/0.13 holding MP0 1.12/0.13 on
     - 9.68
   * - TIELO
     - 4
     - diode MP0 0.74/0.13 holding MN0 0.74/0.13 on
     - 9.68
   * - TAP
     - 1
     - none
     - 2.42
   * - FILL_X1, FILL_X2, FILL_X4
     - 1, 2, 4
     - none
     - 2.42, 4.84, 9.68

The areas are the figures CELL.area_um2 that ``signoff run
signoff/warden.toml`` printed at commit 971ccee. The kit's LEF gives
sg13g2_inv_1 1.44 µm by 3.78 µm, 5.44 µm². INV_X1 takes 1.78 times that, for the two rings and their pSD
spacing, which the kit's cells do not carry.

The tie cells use a diode-connected device rather than a cross-coupled pair,
so their output has one stable state at power-up.
