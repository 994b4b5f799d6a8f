Sizing of DOM_OR2 and SDOM_OR2
==============================

Design
------

DOM_OR2 and SDOM_OR2 have the circuits of the Domino-Warden architecture,
section Circuits. The layout fixes the width of every device with a diffusion
on N_DYN or N_FOOT at the full device row, 1.0 µm for NMOS and 1.12 µm for
PMOS, so that the guard rings face those diffusions within d_max. That holds
MPC, MPK, MNA, MNB, MN2, MN3 and MNO, and MN4 and MN5, which share their strips.
The free sizes are every gate length, MPO's width, the widths of the output
keeper pairs and those of the clock delay. Devices lie in horizontal rows, so a
longer gate widens the cell.

The sizes were chosen on schematic netlists with the kit's models at tt, ss and
ff, each at −40 °C and 125 °C, and then confirmed on the extracted cells with
the same benches.

Sizes
-----

Reasons that compare one size with another quote the trials of the section on
how the sizes were found.

.. list-table::
   :header-rows: 1

   * - device
     - W (µm)
     - L (µm)
     - reason
   * - MPC
     - 1.12
     - 0.13
     - Full row. A longer precharge device did not lower the excursion of a
       held 1 past VDD at the fall of CLK.
   * - MPK, both cells
     - 1.12
     - 1.1
     - Full row, so the length sets the keeper's strength and the gate
       capacitance that it puts on Y. That capacitance holds Y against the
       coupling at each fall of CLK. With 0.6 µm and the first layout, a held
       1 rose 14.2 % of VDD above VDD on the extracted cell. At 1.1 µm the
       keeper margin is still 688 at its worst.
   * - MNA, MNB, MN2, MN3, MN4, MN5, MNO
     - 1.0
     - 0.13
     - Full row or a shared strip, at the shortest length. The series footers
       MN2 and MN4 set much of SDOM_OR2's evaluation delay.
   * - MPO
     - 1.12
     - 0.13
     - A narrower MPO moved the excursion of a held 1 past VDD by less than
       half a point, and a longer one raised it.
   * - MPI, MNI
     - 0.30
     - 0.13
     - The sense inverter at its minimum, the least load on Y.
   * - MPH
     - 0.30
     - 0.30
     - The feedback that holds a 1. A short MPH pulls a held 1 back to VDD
       after the coupling at the fall of CLK. It fights the fall of Y, and
       at 0.13 µm it slowed CLK rise to Y fall from 216 ps to 257 ps at ss.
   * - MNH
     - 0.30
     - 0.60
     - The feedback that holds a 0 against the fall of CLK and CLK_E, which
       pull Y below VSS through the footers and MN5's gate overlap. It fights
       the rise of Y, so it is no stronger than the holding row needs.
   * - MPD1, MND1
     - 0.90, 0.30
     - 0.20, 0.13
     - The first clock-delay inverter. The wide MPD1 makes CLK_N rise, and so
       CLK_E fall, soon after the fall of CLK, while MN5's pull-down through
       its overlap still lands after MPO has turned off.
   * - MPD2, MND2
     - 0.90, 0.30
     - 0.13
     - The second inverter, at the shortest length. The held-0 jump at the rise
       of CLK stays within 4.5 % of VDD on the schematic, against 20.6 % in
       an earlier trial with MN5 on CLK.

Benches
-------

The decks in benches/domino are plain ngspice decks that instantiate the cells
by name and print "name = number". ``signoff run`` runs them as [[bench]]
entries on the extracted cells, and ``make sizing`` runs them on the schematics
of cells/ through benches/domino/study.toml. Clock and inputs are ideal ramps
of 31 ps from rail to rail, which take 18.6 ps from 20 % to 80 %, the smallest
slew index of the kit's Liberty. The load is 1 fF, its smallest load index.
Each clock phase lasts 1 ns, and delays run between 50 % points.

.. list-table::
   :header-rows: 1

   * - deck
     - figures
   * - delay.sp
     - CLK rise to Y rise from Y held at 0, A rise to Y rise in evaluation,
       SDOM_OR2's CLK rise to Y fall from a held 1, DOM_OR2's precharge reset,
       and the clock delay to CLK_E
   * - keeper.sp
     - keeper current, PDN leakage and the keeper margin of both cells
   * - keeper_check.sp
     - keeper.sp's currents over the device currents, schematic only
   * - holding.sp
     - holding_distance_pct and lowest_dip_pct of SDOM_OR2, with every case
   * - parked.sp
     - the supply current of SDOM_OR2 and of an INV_X1 fanout in each parked
       state, and parked_ratio
   * - cost.sp, stages.inc
     - delay and energy of SDOM_OR2 against the stage with MN5 on CLK and the
       nine-device stage

The keeper margin is the keeper current over the PDN leakage, with every input
low, CLK high, Y at 0 and N_DYN held at 0.9·VDD. An extracted netlist names no
device, so keeper.sp separates the currents at nets. The PDN's channel current
is what a source on N_FOOT sinks, less what it sinks in a second copy whose
inputs sit 0.3 V below VSS. That removes the gate current of the footers, which
exceeds the PDN's channel current at −40 °C. The PDN's gate current is what the
input sources sink. The keeper current is what the N_DYN source sinks plus the
PDN leakage. keeper_check.sp divides both by the device currents of the
schematic, and in ``make sizing`` at commit bb22f8d they agreed within 2.4 % at
every corner and temperature, which a factor of 2 or a swapped sign cannot
pass.

holding.sp runs six copies of SDOM_OR2 through two cycles, a park of 10 µs
with CLK low and one more rise of CLK. Two copies hold 0 while an input pulses
in precharge, rises in the park and falls 300 ps before the next rise. One
holds 0 with every input low throughout, so that each rise of CLK evaluates 0
again. Two hold 1 with one input high throughout. One holds 1 after its inputs
swap in precharge, so that every input is low in the park. Rule 3 of the
architecture bounds Y within 10 % of VDD of its held level on either side
through precharge and the park, a held 0 in the same way through each rise of
CLK, and a held 1 above 80 % of VDD through each rise. holding_distance_pct is the largest such
distance, the excursion past the held rail included, and lowest_dip_pct the
lowest level of a held 1.

The copy with every input low jumps furthest at a rise of CLK. In ``signoff
sim signoff/warden.toml domino_holding`` at every corner and temperature, on
a working copy of commit 41595ad with that copy added, its jump was 4.80 % to
6.62 % of VDD (fast_1p32V_m40C, 125 °C), against 4.16 % to 4.45 % for the copy
whose input pulses in precharge. holding_distance_pct stayed at 8.13 % at
worst, set by a held 1 driven above VDD out of evaluation at
slow_1p08V_125C and -40 °C.

parked.sp parks CLK low and high for 10 µs in each input state, with Y held at
0 and at 1 where an evaluation can leave it. parked_ratio divides the largest
cell current by the smaller of the two currents with every input low and Y at
0. The state with CLK parked high, every input low and Y at 1 is printed and
left out of the ratio, because only an input that falls during evaluation
reaches it, which the architecture's monotonic-input rule forbids.

A failed measure voids a signoff run. The transient decks also stop with exit
code 1 if the run ended before its last window, and the keeper and parked
decks if their reference current is not positive.

Keeper margin minimum
---------------------

The project's minimum keeper margin is 10 at every corner and temperature. With
the keeper in its linear region, N_DYN settles below VDD by about 0.1·VDD over
the margin, so a margin of 10 keeps the static droop from leakage near 1 % of
VDD, a tenth of what the setup and holding criteria leave N_DYN. Thirty
mismatch samples at ff and 125 °C, a scratch run of ``signoff sim`` with
``--samples 30`` on the benches of commit d2fc2f7 and the earlier MPK of
0.6 µm, raised the PDN leakage by up to 1.5 times, which keeps the droop under
2 %. A cell of eight
inputs carries four times the leakage of these two-input cells.

Results on the schematics
-------------------------

``make sizing`` at commit bb22f8d gave these figures in 36 runs, two at a
time.

.. list-table::
   :header-rows: 1

   * - figure
     - tt −40
     - tt 125
     - ss −40
     - ss 125
     - ff −40
     - ff 125
   * - holding distance (% of VDD, at most 10)
     - 7.4
     - 7.3
     - 7.5
     - 6.8
     - 7.8
     - 8.0
   * - lowest held 1 (% of VDD, at least 80)
     - 90.2
     - 90.5
     - 90.9
     - 90.8
     - 89.8
     - 90.5
   * - parked ratio (at most 10)
     - 1.05
     - 1.51
     - 1.55
     - 1.78
     - 1.11
     - 1.38
   * - keeper margin, both cells (at least 10)
     - 7.1·10⁶
     - 2,436
     - 6.2·10⁷
     - 16,450
     - 9.7·10⁵
     - 687
   * - DOM_OR2 CLK rise to Y rise (ps)
     - 136.8
     - 144.8
     - 215.4
     - 213.6
     - 97.2
     - 107.8
   * - SDOM_OR2 CLK rise to Y rise (ps)
     - 213.8
     - 214.5
     - 346.6
     - 324.6
     - 147.2
     - 155.5
   * - SDOM_OR2 A rise to Y rise (ps)
     - 184.4
     - 180.5
     - 304.2
     - 275.6
     - 125.9
     - 130.0
   * - SDOM_OR2 CLK rise to Y fall (ps)
     - 144.4
     - 159.1
     - 221.5
     - 228.4
     - 107.9
     - 126.4

Results on the extracted cells
------------------------------

``signoff run signoff/warden.toml`` at commit 2c13038 passed every
specification row on the netlists that ``signoff extract`` writes. The holding,
parked-current and keeper rows ran at every corner at −40 °C and 125 °C, and
the delay rows at each corner's own temperature.

.. list-table::
   :header-rows: 1

   * - row
     - bound
     - worst
     - where
   * - sdom_or2_holding_distance
     - at most 10 % of VDD
     - 8.13 %
     - ss, −40 °C
   * - sdom_or2_holding_dip
     - at least 80 % of VDD
     - 90.6 %
     - tt, −40 °C
   * - sdom_or2_parked_ratio
     - at most 10
     - 1.79
     - ss, 125 °C
   * - dom_or2_keeper_margin
     - at least 10
     - 688
     - ff, 125 °C
   * - sdom_or2_keeper_margin
     - at least 10
     - 693
     - ff, 125 °C

.. list-table::
   :header-rows: 1

   * - delay at 1 fF (ps)
     - tt, 25 °C
     - ss, 125 °C
     - ff, −40 °C
   * - DOM_OR2 CLK rise to Y rise
     - 138.0
     - 213.8
     - 96.4
   * - DOM_OR2 A rise to Y rise
     - 130.5
     - 202.8
     - 91.2
   * - DOM_OR2 CLK fall to Y fall
     - 80.3
     - 122.6
     - 55.6
   * - SDOM_OR2 CLK rise to Y rise
     - 221.1
     - 340.0
     - 154.5
   * - SDOM_OR2 A rise to Y rise
     - 191.0
     - 292.1
     - 132.3
   * - SDOM_OR2 CLK rise to Y fall
     - 195.3
     - 314.7
     - 140.8
   * - SDOM_OR2 CLK rise to CLK_E rise
     - 71.5
     - 114.4
     - 48.7

Cost of MN5, the clock delay and the output keeper
--------------------------------------------------

cost.sp compares SDOM_OR2 with two bench netlists at its sizes:
OR2_MN5_ON_CLK, without the clock delay and with MN5 on CLK, and
OR2_NINE_DEVICE, the thesis's stage without MN5 and the output keeper. The
second differs from the first by MN5 and the output keeper. On the extracted
run only SDOM_OR2 is extracted, so its differences there hold its wiring too.

.. list-table::
   :header-rows: 1

   * - cost
     - schematic, worst
     - extracted, tt
     - extracted, ss
     - extracted, ff
   * - clock delay, CLK rise to Y fall (ps)
     - 52.4 (ss −40)
     - 76.8
     - 132.4
     - 47.4
   * - clock delay, energy of a held-0 cycle (fJ)
     - 12.9 (ff −40)
     - 14.2
     - 12.7
     - 16.9
   * - MN5 and the output keeper, A rise to Y rise (ps)
     - 67.8 (ss −40)
     - 37.9
     - 52.4
     - 26.6

A cycle that raises Y takes 38 fJ to 59 fJ in SDOM_OR2 on the schematic,
against 28 fJ to 46 fJ with MN5 on CLK and 14 fJ to 23 fJ for the nine-device
stage.

Two-finger study
----------------

The architecture draws MN2, MN4 and MPO of an SDOM cell with two fingers, and
chooses the stage's sizing against the critical-charge and noise benches as
much as against its delays. ``make sizing-study`` draws six candidates of
SDOM_OR2 with the layout generator, each with its own CDL written from
cells/SDOM_OR2.cdl, and runs the benches of benches/sizing/candidates.toml on
the extracted cells at every corner and at −40, 25 and 125 °C. It checks that
each extracted netlist holds its candidate's devices, and writes the sizing
study's results document, which holds every figure at every corner and
temperature. ``make sizing-study JOBS=6`` at commit c9f4623 ran the six
candidates below in 2,486 s on 6 cores, and every figure matched the earlier
runs of the same candidates at a working copy of commit c694638.

.. list-table::
   :header-rows: 1

   * - candidate
     - MN2
     - MN4
     - MPO
     - sites
   * - today
     - 1
     - 1
     - 1
     - 21
   * - mn2
     - 2
     - 1
     - 1
     - 23
   * - mn4
     - 1
     - 2
     - 1
     - 23
   * - footers
     - 2
     - 2
     - 1
     - 24
   * - mpo
     - 1
     - 1
     - 2
     - 21
   * - footers_mpo
     - 2
     - 2
     - 2
     - 24

MN5 and MNO stay single in every candidate, as the architecture keeps them.
The delays and the noise figures in the next table are at typ_1p20V_25C and
25 °C, and so are the CLK capacitance and the energy. The specification rows
give their worst value over every corner and temperature, and the critical
charge its largest fall from today's over every node, corner and temperature.

.. list-table::
   :header-rows: 1

   * - figure
     - today
     - mn2
     - mn4
     - footers
     - mpo
     - footers_mpo
   * - CLK rise to Y rise, 1 fF (ps)
     - 221.1
     - 207.1
     - 199.6
     - 179.1
     - 177.8
     - 136.9
   * - CLK rise to Y fall, 1 fF (ps)
     - 195.3
     - 177.3
     - 172.1
     - 163.3
     - 202.4
     - 168.6
   * - A rise to Y rise, 1 fF (ps)
     - 191.0
     - 178.3
     - 177.7
     - 164.8
     - 145.0
     - 119.9
   * - holding distance (% of VDD, at most 10)
     - 8.13
     - 8.76
     - 7.44
     - 8.69
     - 7.84
     - 7.97
   * - lowest held 1 (% of VDD, at least 80)
     - 90.4
     - 91.6
     - 88.2
     - 88.1
     - 90.4
     - 87.9
   * - parked ratio (at most 10)
     - 1.79
     - 1.78
     - 1.77
     - 1.76
     - 1.46
     - 1.64
   * - keeper margin (at least 10)
     - 693
     - 699
     - 693
     - 698
     - 693
     - 698
   * - cascade dip (% of VDD, at least 50)
     - 58.2
     - 54.2
     - 52.9
     - 50.5
     - 59.0
     - 51.4
   * - cascade held 0 (% of VDD, at most 10)
     - 5.88
     - 5.01
     - 4.90
     - 4.66
     - 5.76
     - 4.57
   * - critical charge, largest fall (fC)
     - 0
     - 0.49
     - 0.63
     - 0.98
     - 0.30
     - 0.15
   * - Y's wiring (fF)
     - 4.34
     - 4.11
     - 4.16
     - 4.21
     - 4.63
     - 4.51
   * - UNG (V)
     - 0.599
     - 0.590
     - 0.590
     - 0.580
     - 0.592
     - 0.574
   * - 100 ps point (V)
     - 1.418
     - 1.277
     - 1.266
     - 1.160
     - 1.172
     - 1.055
   * - 100 ps point, largest fall (%)
     - 0
     - 26.1
     - 32.7
     - 55.0
     - 44.6
     - 72.4
   * - CLK capacitance (fF)
     - 6.98
     - 8.14
     - 8.23
     - 9.46
     - 6.98
     - 9.46
   * - supply energy of a cycle that holds 0 (fJ)
     - 14.4
     - 13.9
     - 13.8
     - 13.8
     - 14.6
     - 13.8
   * - the same with the clock's C·VDD² (fJ)
     - 24.5
     - 25.6
     - 25.6
     - 27.4
     - 24.6
     - 27.5

The CLK capacitance comes from benches/sizing/clock_pin.sp, which takes the
characteriser's definition, and reads 6.982 fF on today's cell against 6.989 fF
in the committed Liberty of typ_1p20V_25C. The supply energy leaves out the
clock, whose driver spends the CLK capacitance times VDD² more in each cycle.
Y's wiring is the capacitance on Y's pieces in the extracted netlist, without
diffusion. The larger delays at 23.4 fF and every corner are in the results
document. The CLK-low pulse width of a candidate needs its characterisation and
was not run.

Choice
------

The issue that asked for the study set three rules. Every specification row
passes at every corner and temperature with its limits as they stand. No
node's critical charge falls below today's. UNG and the 100 ps point stay
within 10 % of today's at every corner. Within those, the fastest candidate at
typ_1p20V_25C and 1 fF is chosen. The study reads the second rule with one
step of the charge bench's bisection, 0.049 fC, as its tolerance, and the
third at every temperature and in both directions. No candidate raised UNG or
the 100 ps point.

Every candidate passes the nine specification rows that the study runs,
footers' cascade dip by only 0.46 points. The constraint rows check a
characterised Liberty, and ran on no candidate. Each of the five faster
candidates fails the other two rules.

mn2, mn4 and footers lower the critical charge of a held 1 in evaluation at
every corner and temperature, by 0.20 fC to 0.98 fC. mpo lowers that of N_DYN
in evaluation at the typical and fast corners and at slow_1p08V_125C and
125 °C, by up to 0.30 fC, and footers_mpo at the typical and fast corners, by
up to 0.15 fC. The bench's time grid agreed with a 1 ps step within 0.05 fC,
about one step, so falls of two or three steps are near its accuracy. The
largest falls are well beyond it. Part of the fall of a held Y comes from Y's
wire, which the redrawn footer strip shortens by up to 0.23 fF. In one probe
of the review in the design review document, a scratch run of the charge bench
at a working copy of commit 5fecfb3 on mn2 at typ_1p20V_25C and 25 °C, 0.226
fF added from Y to VSS raised the critical charge of a held Y by 0.15 fC,
against 0.136 fC for ΔC·VDD/2, and a held 1 in evaluation stayed two steps
below today's.

Every faster candidate lowers the 100 ps point by more than 10 % somewhere,
by 26.1 % to 72.4 % at its worst, all at the slow corner. At typ_1p20V_25C and
25 °C the falls are 9.9 % for mn2 to 25.6 % for footers_mpo. At the typical
and slow corners today's cell does not flip for any 100 ps pulse up to VDD.
Its point is 1.18 VDD at typ_1p20V_25C and 25 °C and 2.8 VDD to 4.2 VDD at
the slow corner, so there the rule compares amplitudes that no driven input
reaches. At the fast corner it flips at 0.86 VDD. With each point capped at
VDD, mn2, mn4 and mpo would pass the third rule, footers would fail by 10.2 %
at the fast corner only, and footers_mpo by 10.2 % to 14.3 % at the typical
and fast corners. The second rule would still remove all five. The 100 ps
point and the delay of an input rise both measure how fast a pulse on A
discharges N_DYN and raises Y, so no stronger footer or pull-up raises one
without the other.

The study therefore keeps today's stage, one finger on every device. Without
the second and third rules it would choose footers_mpo at 136.9 ps, and
without either one alone it would still keep today's stage. cells/SDOM_OR2.cdl,
the layout, LEF, Liberty and Verilog of SDOM_OR2 and the block are unchanged,
and the architecture's two fingers on MN2, MN4 and MPO stand on
signoff/pending as not adopted.

Targets
-------

The issue set targets on the extracted SDOM_OR2 at typ_1p20V_25C, 18.6 ps and
1 fF, read from the committed Liberty. The rows sdom_or2_lib_clk_rise_to_y_rise
and sdom_or2_lib_a_rise_to_y_rise of signoff/warden.toml read them, and
``.ci/run`` at commit bae8ea8 printed 223.4 ps and 190.6 ps. The
candidates have no Liberty, so their figures come from the delay bench, which
reads 2.3 ps below the Liberty for today's CLK rise to Y rise and 0.4 ps above
it for A rise to Y rise.

.. list-table::
   :header-rows: 1

   * - target
     - bound
     - committed Liberty
     - closest candidate
     - rule that stopped it
   * - CLK rise to Y rise
     - 180 ps
     - 223.4 ps
     - mpo, 177.8 ps in the delay bench, about 180.1 ps with today's offset,
       so the target is met or missed within that offset
     - 2, N_DYN's critical charge 0.30 fC lower at fast_1p32V_m40C, and 3,
       the 100 ps point 17.3 % lower at typ_1p20V_25C
   * - A rise to Y rise
     - 160 ps
     - 190.6 ps
     - mpo, 145.0 ps in the delay bench
     - the same
   * - cell width
     - 25 sites
     - 21 sites
     - every candidate, 21 to 24 sites
     - none

Both delay targets stay unmet and stand on signoff/pending with these figures.

Eight-input stand-in
--------------------

SDOM_OR8 will copy the stage, so the holding bench also ran on a schematic
stand-in of each candidate, its CDL with six more pull-down devices from N_DYN
to N_FOOT whose gates are at VSS. A second form adds each net's capacitance
from the candidate's extracted netlist, coupling included, to ground.

.. list-table::
   :header-rows: 1

   * - holding distance, worst (% of VDD)
     - today
     - mn2
     - mn4
     - footers
     - mpo
     - footers_mpo
   * - stand-in
     - 8.75
     - 9.58
     - 7.17
     - 9.25
     - 8.62
     - 9.11
   * - stand-in with wiring to ground
     - 6.45
     - 8.10
     - 6.50
     - 8.03
     - 6.40
     - 7.89

Today's stand-in reads 8.75 %, close to the 8.8 % of finding 19 of the
architecture's design review, third round. With wiring, the study reads
6.45 % where the architecture, section Circuits, quotes 11.1 %. Wiring to
ground adds capacitance on every net and keeps none of the coupling between
nets, which is what raises a held 0 at the rise of CLK, so the form with
wiring reads low. Only the extracted SDOM_OR8 decides its holding rows.

How the sizes were found
------------------------

The first trial at the provisional sizes of the layout's first draw held Y only
within 13.6 % of VDD toward the other rail. Shorter clock-delay inverters and an
MPK of 0.6 µm brought that to 4.9 % on the schematic, with 25 trials. Read on
both sides, as rule 3 states it, the row then failed: a held 1 rose 11.0 %
above VDD on the schematic and 14.2 % on the extracted cell. A probe that cut
one coupling at a time found the rise of N_FOOT through MN3, whose gate is on
Y, as the main source when N_DYN recharges with an input high, with MPO's and
MPK's overlaps after it. A held 0 was pushed below VSS by the fall of CLK
through the footers and by CLK_E through MN5's overlap. A longer MPK, a
stronger MPH and MNH and a faster fall of CLK_E, after 402 more runs, gave the
sizes above. The Y wire of the layout also moved from beside the N_DYN wire to
a lane over the PMOS row, which took 2 points off the extracted figure, as the
domino layout document records. The trials ran ``signoff sim`` with
``--schematic`` on copies of the CDL in build/, with the benches of commit
d2fc2f7, and the 14.2 % came from ``signoff run`` at that commit. The trial runs
were scratch work and are not kept; ``make sizing`` repeats the chosen sizes.

Open points
-----------

- With CLK parked high after an input fell during evaluation, nothing holds the
  discharged N_DYN. At 125 °C Y fell from 1 to 0 within the 10 µs park at tt
  and ff, and stood at 98 % at ss. The state breaks the monotonic-input rule,
  and the datasheet must say so.
- The rows run on SDOM_OR2 only. SDOM_OR8 carries four times the PDN leakage
  and more coupling into Y, and its holding rows stay open until it is drawn.
- Extraction slows the clock delay. CLK rise to CLK_E rise took 54 ps to 58 ps
  on the schematic at tt, at −40 °C and 125 °C, and 72 ps on the extracted
  cell at 25 °C.
