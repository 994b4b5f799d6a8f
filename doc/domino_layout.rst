Domino cell layout
==================

Design
------

DOM_OR2 and SDOM_OR2 are drawn by one generator, ``warden/layout/domino.py``,
on the row template. The pull-down network is a parameter made of parallel and
series groups of input devices, so that the later OR4, OR8, AO21 and MAJ3
cells are new networks on the same generator. The generator expands the
network into devices between N_DYN and N_FOOT and lays them along one
diffusion by an Euler trail that starts on N_FOOT, so that the network shares
its N_FOOT diffusion with the stage devices beside it. A network with more
than one pair of odd nodes is cut into several chains.

Every device with a diffusion on N_DYN or N_FOOT is 1.00 µm wide in the NMOS
row or 1.12 µm in the PMOS row, the full device row. The ptap1 ring then faces
each of those diffusions 0.33 µm below and 0.44 µm above, and the ntap1 ring
faces the PMOS ones 0.44 µm below and 0.33 µm above, within the template's
d_max of 0.54 µm on both sides. MN4, MN5 and MPO share those strips and have
the same width.

Strips
------

Each row holds strips of devices in series along one diffusion, packed from
the left. A PMOS strip is moved right, or the NMOS strips beside it, until the
columns or gates that it shares with an NMOS strip line up.

.. list-table::
   :header-rows: 1

   * - cell
     - NMOS strips, left to right
     - PMOS strips, left to right
   * - DOM_OR2
     - Y, MNO, VSS, MN4, N_FOOT, MNA, N_DYN, MNB, N_FOOT
     - Y, MPO, VDD, MPC, N_DYN, MPK, VDD
   * - SDOM_OR2
     - Y_N, MNI, VSS, MNH, Y; N_STACK, MN3, N_FOOT, MN2, N_STACK, MN4, VSS;
       CLK_N, MND1, VSS, MND2, CLK_E; Y, MN5, N_BUF, MNO, N_FOOT, MNA, N_DYN,
       MNB, N_FOOT
     - Y_N, MPI, VDD, MPH, Y; VDD, MPK, N_DYN, MPC, VDD; CLK_N, MPD1, VDD,
       MPD2, CLK_E; Y, MPO, VDD

Fingers
-------

The generator takes a finger count for MN2, MN4 and MPO of an SDOM cell, and
each finger is a full-row device of its own. The footer strip holds MN3 first
and then every finger of MN2 and MN4 in one run, ordered by an Euler trail
over those devices, so that one poly bar in the NMOS pad band still feeds
every clock gate. The trail starts after MN3 on N_FOOT or on N_STACK,
whichever leaves a trail through every finger. Columns that lie between two
N_STACK columns keep their cuts under the Metal1 lane that joins N_STACK. With
two fingers of each footer the strip reads N_STACK, MN3, N_FOOT, MN2, N_STACK,
MN4, VSS, MN4, N_STACK, MN2, N_FOOT.

MPO folds along its strip as Y, MPO, VDD, MPO, Y and so on. Its first Y column
is the output column, every further Y column meets Y's lane over the PMOS row
through a via, and a Metal1 bar in the PMOS pad band joins the gate pads and
the N_DYN stub of MNO below them. Two PMOS strips whose pSD would stand closer
than pSD.b are joined by a pSD bridge. The generator refuses a finger count
for any other device, and a count that is not a whole number from 1. MN5 and
MNO would need a second N_BUF column joined across the N_FOOT lane, and the
architecture keeps them single.

Wiring
------

Metal1 runs vertically. A column that leaves its row through the gate-pad band
gets extra diffusion beside it, so that it clears the pads of the gates next
to it. Gate pads carry their Metal1 endcaps along x, which lets the NMOS
columns rise to 0.18 µm below them. Metal2 runs horizontally on four lanes.

.. list-table::
   :header-rows: 1

   * - lane
     - height
     - nets
   * - low NMOS lane
     - y = 0.545 µm
     - N_FOOT, through one via on every N_FOOT column
   * - NMOS row
     - y = 0.965 µm
     - N_DYN, from a via on each N_DYN column of the pull-down network along
       the row to the output stage's gate, where it rises to track 7
   * - Metal1 lane over the NMOS row
     - y = 1.28 µm to 1.44 µm
     - N_STACK of SDOM_OR2, the two columns beside MN3
   * - channel, track 5
     - y = 2.10 µm
     - CLK_E from the clock delay to MN5, and Y_N in the output keeper
   * - channel, track 6
     - y = 2.52 µm
     - Y between the output keeper's gates and its output in SDOM_OR2
   * - channel, track 7
     - y = 2.94 µm
     - N_DYN between the output stage's gates and the PMOS N_DYN column
   * - PMOS row, track 10
     - y = 4.20 µm
     - Y to MPK, and in SDOM_OR2 from the output keeper to MN3 and the
       output stage

Y crosses SDOM_OR2 over the PMOS row rather than in the channel beside N_DYN.
N_DYN rises at each fall of CLK, and a lane of Y next to it raised a held 1
further past VDD. At the sizes of commit d2fc2f7, ``signoff run`` there gave
14.2 % of VDD at worst with Y beside N_DYN, and ``signoff sim
signoff/warden.toml domino_holding`` on the extracted layout of commit 86cc678
gave 12.2 %.

The clock reaches its gates on poly. In SDOM_OR2 one bar in the NMOS pad band
joins MN2, MN4 and MND1, and one in the PMOS pad band joins MPC and MPD1. A
single Metal1 line joins both bars and is the CLK pin.

Pins
----

A, B, CLK and Y are Metal1. Each input pin and CLK sits on a Metal2 track, and
the Y column of the output stage is placed on a track, so every signal pin has
at least two access points whose via clears the cell's own Metal2, as
``tests/test_access.py`` checks. N_DYN of the pull-down network runs along the
NMOS row before it rises, because a Metal2 riser between A and B took every
access point of both pins. The inner nets
N_DYN, N_FOOT, N_STACK, N_BUF, CLK_N, CLK_E and Y_N are labelled on one of
their columns with no pin shape, for probes and the spacing rule. Metal2 and
the Metal1 that is not a pin are obstructions in the LEF.

Results
-------

``signoff run signoff/warden.toml`` at commit 2c13038 passed drc, abutment,
lvs, pex, lef, original and logic for both cells.

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - area (µm²)
   * - DOM_OR2
     - 9
     - 21.773
   * - SDOM_OR2
     - 21
     - 50.803

For comparison, the kit's sg13g2_or2_1 is 2.40 µm by 3.78 µm, 9.07 µm². The
domino cells carry two guard rings, a keeper of 1.1 µm length, and in SDOM_OR2
the output keeper and the clock delay.
