Second review probes of the semi-domino stage
=============================================

The second review of the plan raised five cases about the semi-domino stage. This document gives
short ngspice 45 probes of each case. They are probes on schematic netlists at the sizes stated
below, with the kit's sg13_lv models, and they are not library figures. The netlists hold no
layout, no extraction and no wiring capacitance. The command
``make -f benches/probes/probes.mk probes`` (or ``make probes``), run from the repository root
at commit b99b95c, made every figure here and collected them in build/probes/figures.txt. The decks are in benches/probes.

The stage is the semi-domino stage of the Domino-Warden architecture, section Circuits, with its
output keeper. Case 5 uses eight inputs and the other cases use two.

Sizes and stimulus
------------------

The sizes were picked once as plausible for 1.2 V and were not changed after any run.

.. list-table::
   :header-rows: 1

   * - device
     - W (µm)
     - L (µm)
   * - MPC
     - 1.0
     - 0.13
   * - MPK
     - 0.3
     - 0.5
   * - MNA, MNB, and A0 to A7 on SDOM_OR8
     - 0.8
     - 0.13
   * - MN2
     - 1.0
     - 0.13
   * - MN3
     - 0.5
     - 0.13
   * - MN4
     - 1.0
     - 0.13
   * - MPO
     - 1.0
     - 0.13
   * - MNO
     - 0.8
     - 0.13
   * - MPI
     - 0.3
     - 0.13
   * - MNI
     - 0.2
     - 0.13
   * - MPH
     - 0.3
     - 0.5
   * - MNH
     - 0.3
     - 0.5
   * - MN5, the case 1 fix only
     - 0.8
     - 0.13
   * - fanout inverter, NMOS and PMOS
     - 0.74 and 1.12
     - 0.13

Clock and inputs are ideal ramps of 40 ps from rail to rail, and each clock phase lasts 1 ns.
Offsets are taken between 50 % points. The small load is 1 fF on Y. The fanout load adds an
inverter with the sizes of INV_X1. Runs are at tt, 1.2 V and 25 °C unless a table says
otherwise.

Case 1, supply path while CLK is parked low
-------------------------------------------

SDOM_OR2 evaluates 0, CLK falls, and A rises 200 ps later and stays high while CLK is parked low
for 1 µs. Levels and currents are averages over the last 100 ns of the park. The cell's supply
and the fanout's supply are measured apart. The gated stage adds MN5, an NMOS gated by CLK
between Y and the drain of MNO, with the source of MNO still on N_FOOT. A copy with both inputs
low gives the leakage for comparison.

.. list-table::
   :header-rows: 1

   * - stage
     - Y held
     - A in the park
     - Y (V)
     - cell supply
     - fanout supply
     - N_FOOT (V)
   * - as drawn
     - 0
     - high
     - 0.287
     - 41.2 µA
     - 42.9 nA
     - 0.43
   * - as drawn
     - 1
     - high
     - 1.200
     - 0.277 nA
     - 0.0451 nA
     - 0.98
   * - as drawn
     - 0
     - low
     - 0.000
     - 0.229 nA
     - 0.0339 nA
     - 0.00
   * - gated
     - 0
     - high
     - 0.000
     - 0.377 nA
     - 0.0339 nA
     - 0.95
   * - gated
     - 1
     - high
     - 1.200
     - 0.308 nA
     - 0.0451 nA
     - 0.95

The cost of the fix was taken on the copies held at 1, with A falling 500 ps before the next
rise of CLK and the fanout load.

.. list-table::
   :header-rows: 1

   * - stage
     - CLK rise to Y fall (ps)
   * - as drawn
     - 76.7
   * - gated
     - 114.3

The case holds on these probes. With Y held at 0, current flows from VDD through MPC, MNA,
N_FOOT, MNO, Y and MNH to VSS through the whole 1 µs park. It is 41 µA, about 180,000 times the
leakage with both inputs low. Y sits at 0.29 V, which is 24 % of VDD and outside the 10 %
holding row of the Domino-Warden architecture, section Why the output keeper. At that level the
fanout draws 43 nA instead of 0.034 nA. With Y held at 1 there is no path. The gated stage
brings the current back to leakage and holds Y at 0, and its CLK to Y fall is 37.5 ps slower at
this load.

Case 2, an input falls while CLK is high
----------------------------------------

SDOM_OR2 evaluates with A = 1 and B = 0, so N_DYN discharges and Y rises. A falls 500 ps after
CLK rises, with CLK still high. The next cycle evaluates with both inputs low.

.. list-table::
   :header-rows: 1

   * - figure
     - 1 fF
     - 1 fF and fanout
   * - Y before A falls (V)
     - 1.200
     - 1.200
   * - Y lowest, rest of evaluation (V)
     - 1.192
     - 1.193
   * - Y at the end of evaluation (V)
     - 1.200
     - 1.200
   * - N_DYN highest, rest of evaluation (V)
     - -0.002
     - -0.002
   * - Y lowest, next precharge (V)
     - 0.874
     - 0.957
   * - Y at the end of the next precharge (V)
     - 1.191
     - 1.189
   * - Y falls after A falls (ps)
     - 1559
     - 1573
   * - Y falls after the next rise of CLK (ps)
     - 59
     - 73

The case holds. Once N_DYN is discharged nothing recharges it while CLK is high, so Y stays at 1
through the rest of evaluation and the next precharge. Y falls only after the next rise of CLK,
about 1.56 ns after A fell, where a model in which Y follows the function while CLK is high
would give 0 from the fall of A. Y also dips at the start of the next precharge, to 0.87 V at 1
fF and 0.96 V with the fanout, which fits MNO sharing Y's charge with the discharged N_FOOT.
Both dips are more than 10 % of VDD.

Case 3, an input rises close to the fall of CLK
-----------------------------------------------

SDOM_OR2 evaluates with both inputs low, so Y = 0, and A rises at an offset before or after the
fall of CLK. The held level is Y at the end of the following precharge. N_DYN lowest is for the
1 fF load.

.. list-table::
   :header-rows: 1

   * - A rises
     - N_DYN lowest (V)
     - Y highest, 1 fF (V)
     - Y held, 1 fF (V)
     - Y highest, fanout (V)
     - Y held, fanout (V)
   * - A stays low
     - 1.104
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - 160 ps before
     - -0.063
     - 1.336
     - 1.198
     - 1.197
     - 1.197
   * - 120 ps before
     - -0.026
     - 1.198
     - 1.198
     - 1.191
     - 1.191
   * - 100 ps before
     - 0.013
     - 1.197
     - 1.197
     - 0.748
     - 0.287
   * - 80 ps before
     - 0.076
     - 0.716
     - 0.287
     - 0.580
     - 0.287
   * - 60 ps before
     - 0.195
     - 0.412
     - 0.287
     - 0.338
     - 0.287
   * - 40 ps before
     - 0.403
     - 0.287
     - 0.287
     - 0.287
     - 0.287
   * - 20 ps before
     - 0.715
     - 0.287
     - 0.287
     - 0.287
     - 0.287
   * - 10 ps before
     - 0.870
     - 0.287
     - 0.287
     - 0.287
     - 0.287
   * - 5 ps before
     - 0.927
     - 0.287
     - 0.287
     - 0.287
     - 0.287
   * - 5 ps after
     - 1.022
     - 0.287
     - 0.287
     - 0.287
     - 0.287
   * - 10 ps after
     - 1.037
     - 0.287
     - 0.287
     - 0.287
     - 0.287
   * - 20 ps after
     - 1.048
     - 0.287
     - 0.287
     - 0.287
     - 0.287
   * - 40 ps after
     - 1.053
     - 0.287
     - 0.287
     - 0.287
     - 0.287
   * - 80 ps after
     - 1.058
     - 0.287
     - 0.287
     - 0.287
     - 0.287

The case holds, and the held level depends on the offset. Up to 40 ps before the fall, Y holds
0.29 V, which is the level of case 1 because A is high in precharge. At 60 ps and 80 ps before
the fall, and 100 ps with the fanout, Y starts to rise, reaches up to 0.75 V and returns to 0.29
V, so Y makes a pulse but holds 0. The pulse crosses 50 % of VDD at 80 ps before the fall at 1
fF and at 100 ps with the fanout. From 100 ps before the fall at 1 fF, and 120 ps with the
fanout, Y holds 1. An input that rises after the fall does not raise Y above the case 1 level,
and N_DYN stays above 1.0 V.

Case 4, setup from each held level
----------------------------------

In the held 1 sequence A is high in cycle 1, so Y = 1, stays high in precharge and falls at an
offset before the rise of CLK, with B = 0, so Y must fall. In the held 0 sequence both inputs
are low in cycle 1, so Y = 0, and A rises 200 ps into precharge and falls at the same offsets,
so Y must stay at 0. The load is 1 fF and the fanout. Y highest is taken from 80 ps after the
edge to the end of evaluation, and N_DYN lowest from 100 ps before the edge. No CLK to Y fall
means that Y did not cross 50 %.

.. list-table::
   :header-rows: 1

   * - A falls
     - held 1, N_DYN lowest (V)
     - held 1, Y at the end (V)
     - held 1, CLK to Y fall (ps)
     - held 0, N_DYN lowest (V)
     - held 0, Y at the edge (V)
     - held 0, Y highest from 80 ps (V)
     - held 0, Y at the end (V)
   * - 300 ps before
     - 0.989
     - 0.000
     - 72.9
     - 1.198
     - 0.048
     - 0.001
     - 0.000
   * - 200 ps before
     - 0.990
     - 0.000
     - 72.3
     - 1.193
     - 0.064
     - 0.002
     - 0.000
   * - 150 ps before
     - 0.991
     - 0.000
     - 72.0
     - 1.178
     - 0.083
     - 0.003
     - 0.000
   * - 100 ps before
     - 0.992
     - 0.000
     - 71.6
     - 1.115
     - 0.118
     - 0.004
     - 0.000
   * - 80 ps before
     - 0.993
     - 0.000
     - 71.5
     - 1.115
     - 0.139
     - 0.005
     - 0.000
   * - 60 ps before
     - 0.993
     - 0.000
     - 71.3
     - 1.115
     - 0.164
     - 0.006
     - 0.000
   * - 40 ps before
     - 0.991
     - 0.000
     - 71.5
     - 1.115
     - 0.194
     - 0.008
     - 0.000
   * - 20 ps before
     - 0.973
     - 0.000
     - 74.5
     - 1.115
     - 0.226
     - 0.011
     - 0.000
   * - at the edge
     - 0.937
     - 0.000
     - 81.7
     - 1.085
     - 0.284
     - 0.015
     - 0.000
   * - 20 ps after
     - 0.917
     - 0.000
     - 86.5
     - 0.987
     - 0.312
     - 0.019
     - 0.000
   * - 40 ps after
     - 0.913
     - 0.000
     - 84.3
     - 0.751
     - 0.312
     - 0.036
     - 0.000
   * - 60 ps after
     - 0.649
     - 0.873
     - none
     - 0.348
     - 0.312
     - 0.311
     - 0.000
   * - 80 ps after
     - 0.194
     - 1.200
     - none
     - 0.115
     - 0.312
     - 1.200
     - 1.200
   * - 100 ps after
     - -0.032
     - 1.200
     - none
     - 0.020
     - 0.312
     - 1.200
     - 1.200

With Y held at 1, N_DYN never stays above 90 % of VDD, not even with A falling 300 ps early. Its
lowest level of 0.99 V comes as Y falls while MPK is still off, which points to Y coupling back
into N_DYN through MPO and MNO rather than to the input. Y still ends below 10 % of VDD for
every offset up to 40 ps after the edge. At 60 ps after the edge Y is at 0.87 V at the end of
evaluation, and from 80 ps after it stays at 1. The CLK to Y fall is about 72 ps while A falls
40 ps or more before the edge, and grows to 81.7 ps with A falling at the edge and 86.5 ps at 20
ps after.

With Y held at 0, N_DYN stays above 90 % of VDD up to a fall of A at the edge (1.085 V) and
falls to 0.99 V at 20 ps after. Y ends at 0 up to 60 ps after the edge and stays at 1 from 80 ps
after. While A is high in precharge the current of case 1 flows, N_DYN sits at 1.115 V before
the edge and Y at 0.29 V, and Y decays through MNH only once A falls. Y therefore enters
evaluation more than 10 % of VDD above 0 whenever A falls less than 100 ps before the edge.

On Y's final level the held 1 sequence fails first, at 60 ps after the edge against 80 ps, so
held 1 needs the longer setup, by one 20 ps step of this sweep. The rule of the Domino-Warden
architecture, section Characterisation, that N_DYN stays above 90 % of VDD is not met by the
held 1 sequence at any offset at these sizes, so it cannot set that setup as written.

Case 5, the pulse on a held 1
-----------------------------

Y is 1 from cycle 1, A or A0 stays high through precharge and the next evaluation, and the other
inputs are low. The table gives Y's lowest level after the rise of CLK and the time Y spends
below 90 % of VDD.

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - load
     - Y before the edge (V)
     - Y lowest (V)
     - Y lowest (% of VDD)
     - below 90 % of VDD (ps)
   * - tt, 1.2 V, 25 °C
     - SDOM_OR8
     - 1 fF
     - 1.195
     - 0.851
     - 71
     - 90
   * - tt, 1.2 V, 25 °C
     - SDOM_OR8
     - 1 fF and fanout
     - 1.195
     - 0.929
     - 77
     - 87
   * - tt, 1.2 V, 25 °C
     - SDOM_OR2
     - 1 fF
     - 1.198
     - 0.893
     - 74
     - 55
   * - tt, 1.2 V, 25 °C
     - SDOM_OR2
     - 1 fF and fanout
     - 1.198
     - 0.969
     - 81
     - 52
   * - ss, 1.08 V, 125 °C
     - SDOM_OR8
     - 1 fF
     - 1.070
     - 0.770
     - 71
     - 149
   * - ss, 1.08 V, 125 °C
     - SDOM_OR8
     - 1 fF and fanout
     - 1.070
     - 0.836
     - 77
     - 145
   * - ss, 1.08 V, 125 °C
     - SDOM_OR2
     - 1 fF
     - 1.076
     - 0.802
     - 74
     - 89
   * - ss, 1.08 V, 125 °C
     - SDOM_OR2
     - 1 fF and fanout
     - 1.077
     - 0.868
     - 80
     - 84
   * - ff, 1.32 V, −40 °C
     - SDOM_OR8
     - 1 fF
     - 1.317
     - 0.940
     - 71
     - 60
   * - ff, 1.32 V, −40 °C
     - SDOM_OR8
     - 1 fF and fanout
     - 1.317
     - 1.027
     - 78
     - 58
   * - ff, 1.32 V, −40 °C
     - SDOM_OR2
     - 1 fF
     - 1.319
     - 0.987
     - 75
     - 37
   * - ff, 1.32 V, −40 °C
     - SDOM_OR2
     - 1 fF and fanout
     - 1.319
     - 1.071
     - 81
     - 35

The case holds. A held 1 dips at the rise of CLK, which fits MNO pulling Y toward N_FOOT as the
footers discharge it, until N_DYN has fallen. On SDOM_OR8 at 1 fF the dip reaches 71 % of VDD at
all three corners and lasts 90 ps at tt, 149 ps at ss and 60 ps at ff. SDOM_OR2 dips to 74 % to
75 %, and the fanout load keeps Y 6 to 7 points higher. Y stays above 50 % of VDD in every run,
but every dip is more than 10 % of VDD.