Design review
=============

Before any design work, three reviewers who had no part in the plan each
hunted one kind of failure across the whole architecture. Their cases were run
on schematic netlists with probe sizes, and the architecture was changed as the
table states. In a second round one reviewer hunted faults in the changed
output stage. This page keeps
each finding with the test or run that covers it and the state of that
coverage. A state of planned means the part is not built yet, names the issue
that builds it where there is one, and its row stands on signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26 14

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - state
   * - 1
     - The nine-device stage leaves Y undriven while CLK is low. At tt and
       5 fF, Y held at 0 charges to 0.57 V when an input rises in precharge,
       and Y held at 1 falls to 0.41 V by charge sharing at 1 fF. An
       inverter fanout on a drifting Y draws about 1 µA.
     - serious
     - An output keeper (sense inverter MPI, MNI and weak feedback MPH, MNH)
       holds Y at its evaluated rail. Holding within 10 % of VDD is a
       specification row, and leakage is measured with an INV_X1 on Y.
     - The specification rows sdom_or2_holding_distance and
       sdom_or2_holding_dip of the bench domino_holding, on the extracted
       SDOM_OR2 at every corner at −40 °C and 125 °C; the INV_X1 fanout's
       current in the bench domino_parked; the nine-device stage in
       benches/domino/stages.inc.
     - covered for SDOM_OR2 by ``signoff run`` at commit 2c13038 (8.13 % and
       90.6 % of VDD at worst); SDOM_OR8 planned with the second-stage cells
   * - 2
     - With function "A | B" and x_function "!CLK", signoff's state machine
       sees Y unknown in every precharge state, so no CLK rise changes the
       output and the arcs check fails for every SDOM cell.
     - serious
     - The output keeper makes Y hold, so the SDOM cells are modelled as a
       latch enabled by CLK with the function as its data. The form is tried
       on SDOM_OR2 alone first; a ``tool:`` row stands if signoff cannot judge
       it.
     - ``signoff run signoff/warden.toml --only models`` on SDOM_OR2.
     - covered by ``signoff run signoff/warden.toml`` in CI at commit 6442c1c:
       logic passes for SDOM_OR2 in the latch form at the three corners
   * - 3
     - SDOM_OR2 with A high in precharge falling 0.4 ns to 1.5 ns before CLK
       rises: without the output keeper Y stands at 0.52 V to 0.75 V at the
       CLK rise, so the setup criterion never passes, and the CLK-to-Y arc
       starts mid-rail and fails its slew measure.
     - serious
     - Setup is judged on N_DYN above 90 % of VDD and Y within 10 % of VDD of
       its held level. Every arc states the sequence that sets it up.
     - Characteriser tests on the review's input sequences.
     - covered by tests/test_char_constraints.py (the review's sequences as
       trials, and real searches on the schematic SDOM_OR2) and by
       tests/test_char_runs.py (an arc that starts away from its held
       level fails), at commit 522b2ba
   * - 4
     - Setup and hold by bisection on a 4 by 4 grid need about 21,000 runs,
       70 minutes to 4.4 hours on 2 cores, over the CI budget.
     - serious
     - Budget kept in run counts, trial offsets of one search step as copies
       in one deck, small constraint tables, a row for the kit-reference
       runs, and a timed first characterisation.
     - A timed CI run on 2 cores with run counts.
     - delay and slew tables, the constraint searches and the kit reference
       timed in CI at commit 522b2ba (see Characterisation)
   * - 5
     - Registers on an inverted clock from one inverter capture after the
       domino output resets, with −140 ps of hold slack at tt.
     - serious
     - Registers run on CLKR, and the domino clock CLKD falls a delay d after
       CLKR rises, with t_hold − t_precharge < d < t_clk-to-Q,min at every
       corner.
     - The block's own STA at three corners, failing on negative hold.
     - covered for the central-stage block by ``make block-timing`` in CI at
       commit f4614ae, every hold met at three corners, 0.139 ns at worst;
       the registers on CLKR come with DFFR_X1 and CLKBUF_X4 in the second
       stage
   * - 6
     - The only block needs CLKBUF_X4 and DFFR_X1, which may not be drawn
       before the central cells route.
     - moderate
     - The central-stage block holds central cells only.
     - signoff's routed check on the central-stage block.
     - covered by ``signoff run`` in CI at commit f4614ae, routed passes with
       every row cell, DRC and LVS
   * - 7
     - The keeper margin falls from 14,000 at tt to 43 at ff 1.32 V 125 °C,
       a combination the three corners never reach.
     - moderate
     - Keeper, leakage, holding and UNG rows run at every corner at −40 °C
       and 125 °C.
     - Specification rows with ``at = {temp = [-40, 125]}``: the keeper
       margin of both cells, the parked-current ratio and the holding rows.
     - covered for DOM_OR2 and SDOM_OR2 by ``signoff run`` at commit 2c13038,
       keeper margin 688 at ff 125 °C against a minimum of 10; the unity noise
       gain study has no issue yet and stands on signoff/pending
   * - 8
     - Each NMOS faces a ring side at about 0.33 µm under the rail and one at
       about 0.44 µm behind its gate contacts. Shortening the far side
       changes nothing, so a single-distance rule catches the planted fault
       only by chance.
     - moderate
     - Each dynamic diffusion needs opposite-type tap within d_max both above
       and below it. d_max is the template's ring distance plus a margin,
       0.54 µm, as the row template sets out.
     - tests/test_spacing.py: a tap just past d_max above and below fails,
       for NMOS and PMOS; taps at d_max pass; unequal sides in both orders
       give the right worst side; a tap facing only part of a diffusion
       fails; a missing layer, an unlabelled dynamic net and a garbled GDS
       stop the check. The fault tests/faults/sdom_ring_tap_shrunk.patch,
       caught by ``make spacing`` in the faults check.
     - covered by ``make spacing`` and the faults check at commit 2c13038;
       the dynamic-node spacing result records the report
   * - 9
     - DOM_OR2's setup and hold of a falling input give the same Liberty
       value in both event orders, so signoff's arcs check simulates
       neither.
     - moderate
     - The project's own second simulation of one setup and one hold entry
       per domino cell stands in.
     - The second simulation and its tests.
     - covered by the rows dom_or2_setup_rising_works, _short_fails and the
       hold rows of the bench dom_or2_constraints, with
       tests/test_char_second.py, at commit 522b2ba

Second review
-------------

A second review read the plan and the specification and raised five cases
about the semi-domino stage. Each was run as a short probe on schematic
netlists at probe sizes, at tt unless stated, by ``make probes`` at commit
b99b95c. The second review probes give the decks, the sizes and every figure.
All five cases held for the plan, and the architecture's second review round
took them up as findings 10 to 16. A case whose part is not built yet stands
on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 28 22 12

   * - #
     - failing case
     - severity
     - fix or rule
     - covering test or run
     - state
   * - 1
     - SDOM_OR2 evaluates 0, CLK parks low and A rises. MPC, MNA, MNO and
       MNH then form a path from VDD to VSS through Y. The probe drew
       41 µA for the whole park, and Y sat at 0.29 V, 24 % of VDD. With Y
       held at 1 there is no path.
     - serious
     - An NMOS gated by CLK between Y and MNO's drain, MNO's source staying
       on N_FOOT. In the probe it brought the current back to 0.38 nA and Y
       to 0, for 37.5 ps more CLK-to-Y fall. It changed the stage, and the
       architecture's second round gated it by CLK_E (finding 10). A
       specification row bounds the parked supply current for every input
       state with Y held at 0 and at 1.
     - The row sdom_or2_parked_ratio of the bench domino_parked, and the
       holding rows, on the extracted SDOM_OR2.
     - covered for SDOM_OR2 by ``signoff run`` at commit 2c13038, ratio 1.79
       at worst
   * - 2
     - SDOM_OR2 with CLK high, A = 1 and B = 0 discharges N_DYN and raises
       Y. When A then falls with CLK still high, nothing recharges N_DYN,
       and Y stayed at 1.19 V to the next CLK rise. A view in which Y
       follows the function while CLK is high gives 0.
     - serious
     - Verilog models N_DYN as state, set while CLK is low and cleared when
       the function is 1 with CLK high. Y of an SDOM cell is the inverse of
       that state while CLK is high and holds while CLK is low. DOM_OR2 is
       modelled the same way with Y at 0 while CLK is low. Liberty agrees,
       or a ``tool:`` row says what signoff cannot express.
     - tests/test_verilog_models.py runs this sequence on the Verilog models.
       The Liberty latch form passes signoff's logic check, which keeps
       inputs monotonic in evaluation, and cannot express this sequence.
     - Verilog covered; the block's timing script rejects an input that falls
       in evaluation by its domino rule, tests/test_block_timing.py, at commit
       f4614ae
   * - 3
     - SDOM_OR2 holds Y = 0 and A rises shortly before CLK falls. The held
       level depended on the offset: Y held 0 up to 40 ps before the fall,
       pulsed up to 0.75 V at 60 ps to 100 ps, and held 1 from 100 ps
       (1 fF) or 120 ps (with fanout). No constraint at the falling CLK
       edge covers this.
     - serious
     - The characteriser gives setup_falling and hold_falling of a rising
       input at the fall of CLK, and min_pulse_width for both CLK phases, in
       Liberty and in the block's timing check.
     - Characteriser tests on this sequence; the block's STA.
     - the searches tested on this sequence by tests/test_char_constraints.py,
       and SDOM_OR2's setup and hold at the fall of CLK simulated again by
       signoff's arcs check, at commit 522b2ba; the block's STA at three
       corners by ``make block-timing`` in CI at commit f4614ae
   * - 4
     - Setup judged only from Y held at 0. From Y held at 1, with A falling
       before CLK rises, Y must fall. In the probe the held-1 sequence failed
       first (60 ps after the edge against 80 ps), and N_DYN fell to 0.99 V
       for every offset, so a rule that N_DYN stays above 90 % of VDD cannot
       set this setup.
     - moderate
     - Setup is searched from both held levels and the larger is published.
       From held 1, Y falls below 10 % of VDD and stays there, with N_DYN
       ending above 90 % of VDD.
     - Characteriser tests on both sequences; the second simulation of one
       entry per cell.
     - covered at commit 522b2ba: tests/test_char_constraints.py runs both
       sequences, and signoff's arcs check simulates SDOM_OR2's setup_rising
       again, so no second simulation of it is needed
   * - 5
     - A held 1 with one input high dips at each CLK rise, as MNO pulls Y
       toward N_FOOT before N_DYN has fallen. SDOM_OR8 at 1 fF dipped to 71 %
       of VDD at tt, ss and ff, for 60 ps to 149 ps below 90 %. No row
       measures it.
     - moderate
     - A specification row bounds Y's lowest level in this sequence at the
       smallest load and every corner. The datasheet and the cascade rules
       state that an SDOM output must not drive a clock or an asynchronous
       pin, even through gates.
     - The row sdom_or2_holding_dip of the bench domino_holding on the
       extracted SDOM_OR2, and the same row on SDOM_OR8.
     - covered for SDOM_OR2 by ``signoff run`` at commit 2c13038, 90.6 % of
       VDD at worst; SDOM_OR8 planned with the second-stage cells

The probes showed two more levels that break the holding row of the
architecture. At the start of the precharge after case 2, Y dipped to 0.87 V
at 1 fF, which fits MNO sharing Y's charge with the discharged N_FOOT. With an
input high in precharge and Y held at 0, Y stood at 0.29 V, against the
0.10 V to 0.16 V that the architecture quotes from an earlier probe at other
sizes. Both are cases of the bench domino_holding on SDOM_OR2, whose copy with
its inputs swapped in precharge gives the first and whose held-0 copies give
the second. Its row held Y within 8.13 % of VDD at worst in ``signoff run`` at
commit 2c13038.

Architecture review, second round
---------------------------------

The second round of the architecture's review turned the project's five
cases into findings 10 to 18. The table below gives the test or run that now
covers each finding, or the issue that builds its part.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 34 26

   * - #
     - finding
     - severity
     - covering test or run
     - state
   * - 10
     - Supply path through the output keeper while CLK is parked.
     - serious
     - MN5 on CLK_E in cells/SDOM_OR2.cdl and its layout; the row
       sdom_or2_parked_ratio of the bench domino_parked over every input
       state with Y held at 0 and at 1, CLK parked low and high for 10 µs.
     - covered for SDOM_OR2 by ``signoff run`` at commit 2c13038, 1.79 at
       worst against at most 10
   * - 11
     - Models let Y fall after a discharged evaluation.
     - serious
     - tests/test_verilog_models.py on the N_DYN-state Verilog of DOM_OR2 and
       SDOM_OR2, with an input that falls while CLK is high; signoff's logic
       check with ``precharge = "!CLK"``. The block's check of the
       monotonic-input rule comes with the block.
     - Verilog covered; logic passes at commit 522b2ba with the latch form
       of Liberty; the block's domino rule in ``make block-timing`` at commit
       f4614ae
   * - 12
     - No constraint at the fall of CLK, where the SDOM output is held.
     - serious
     - setup_falling, hold_falling and min_pulse_width in Liberty and a
       violation netlist in OpenSTA: tests/test_violations.py on
       tests/cases/constraints/violations.v, and signoff's arcs check of
       SDOM_OR2's setup and hold at the fall of CLK.
     - covered at commit 522b2ba, every check at −50 ps when broken by 50 ps;
       the block's timing at three corners at commit f4614ae, where DOM_OR2's
       pulse widths are computed by warden/timing.py and stand on a ``tool:``
       row
   * - 13
     - Setup measured only from a held 0.
     - serious
     - Setup searched from both held levels, the larger published;
       tests/test_char_constraints.py on both sequences.
     - covered at commit 522b2ba
   * - 14
     - A held 1 dips at each CLK rise.
     - serious
     - The row sdom_or2_holding_dip of the bench domino_holding, at least
       80 % of VDD at every corner at −40 °C and 125 °C.
     - covered for SDOM_OR2 by ``signoff run`` at commit 2c13038, 90.6 % at
       worst; SDOM_OR8 planned with the second-stage cells
   * - 15
     - A held 0 jumps at the CLK rise after an input was high in precharge.
     - serious
     - The held-0 copies of the bench domino_holding, inside the row
       sdom_or2_holding_distance; the setup search from a held 0 comes with
       the constraints.
     - holding covered for SDOM_OR2 by ``signoff run`` at commit 2c13038,
       8.13 % at worst over every case; the setup search from a held 0 at
       commit 522b2ba
   * - 16
     - Minimum evaluation width set by the rise while the fall is slower.
     - serious
     - min_pulse_width from both output edges at the largest load, checked
       again by the rows sdom_or2_width_high_works and
       sdom_or2_width_high_short_fails of the bench sdom_or2_constraints.
     - covered at commit 522b2ba
   * - 17
     - Constraint budget short by an order of magnitude.
     - serious
     - A timed first search on an extracted cell; the CI wall time on 2
       cores.
     - the first search on the extracted SDOM_OR2 timed, and the constraint
       searches timed in CI at commit 522b2ba (see Characterisation)
   * - 18
     - DOM into SDOM on one clock glitches a held 1.
     - moderate
     - The cascade bench, a held 1 above 50 % of VDD at every corner.
     - covered by the row cascade_dip of the bench cascade in ``signoff run``
       in CI at commit f4614ae, 58.17 % of VDD at worst; the schematic
       netlists dip to 48.25 %, as the central-stage block records

Two findings of the sizing came out of this round's rows. Rule 3 bounds Y
within 10 % of VDD of its held level, and a held Y was also pushed past its own
rail by coupling at each fall of CLK, by up to 14.2 % of VDD on the first
extracted SDOM_OR2 (``signoff run`` at commit d2fc2f7). The rows count that excursion, and the sizing and the
layout were changed until it held, as the sizing document records. With CLK
parked high after an input fell in evaluation, nothing holds the discharged
N_DYN, and at 125 °C Y falls within the 10 µs park. That state breaks the
monotonic-input rule, so the parked-current row leaves it out and the
datasheet must state it.

The rows judged with ``at = {temp = [-40, 125]}`` left out the typical corner
at its own 25 °C, since signoff runs only the temperatures listed. From commit
f4614ae the holding, parked-current, keeper and cascade rows list 25 °C too.
In CI at that commit the lowest held 1 of sdom_or2_holding_dip fell to 90.40 %
of VDD at typ_1p20V_25C at 25 °C, against 90.6 % over the two temperatures
before, and every row still passed.

Architecture review, third round
--------------------------------

The third round checked a stacked keeper, a faster characterisation method
with a new budget, and non_seq_setup_rising for the opening-edge setup.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 34 26

   * - #
     - finding
     - severity
     - covering test or run
     - state
   * - 19
     - The stacked keeper breaks the eight-input holding row: a stand-in
       with six more pull-down devices jumps 12.4 % of VDD at the rise of
       CLK at ff and 125 °C, against 8.8 % with the landed keeper.
     - serious
     - The keeper stays. ``make sizing-study`` runs the holding bench on an
       eight-input stand-in of every candidate of the two-finger study, on
       the schematic and with the extracted wiring to ground.
     - covered for the stand-in: 8.75 % at worst with today's stage in the
       sizing study at a working copy of commit c694638; SDOM_OR8's own rows
       wait for SDOM_OR8 on signoff/pending
   * - 20
     - The stacked keeper lowers the critical charge by a third: at tt
       SDOM_OR2's N_DYN in evaluation falls from 15.3 fC to 10.4 fC and
       DOM_OR2's from 14.7 fC to 9.0 fC, and no limit catches it.
     - serious
     - The keeper stays. The benches dom_or2_charge and sdom_or2_charge
       strike every node and state that can flip Y, and CI prints each
       critical charge at typ_1p20V_25C as a stretch row, so a sizing shows
       them beside its delays; ``make hardening`` runs them at every corner
       and temperature. tests/test_hardening_charge.py compares the bisection
       with C·VDD/2 on a plain capacitor.
     - covered for today's cells: 13.96 fC and 15.62 fC on N_DYN at tt in
       doc/results/hardening.rst from ``make hardening`` at commit 98cb440;
       the rows print and do not gate, so a fall still needs its reason
       stated by the sizing that causes it
   * - 21
     - The new budget does not hold: the four second-stage SDOM cells at
       three corners take about 36 minutes of characterisation on 2 cores
       even with the circuit kept, trapezoidal trials and warm brackets.
     - serious
     - The cost model of the characterisation document, from the step times
       and per-kind run times of ``.ci/run`` pinned to 2 cores, projects each
       second-stage cell with its pin groups against the architecture's
       budget.
     - measured in ``.ci/run`` at commit 0d0a2be: the central cells'
       characterisation took 354 s, and the projection of the second stage,
       with the side-state selection, does not fit, by 25.1 minutes of
       characterisation on 2 cores, on a day when SDOM_OR2's delay runs took
       30 % longer than at commit eba654e; the row
       library:budget:second_stage stands on signoff/pending
   * - 22
     - Warm-started pulse-width searches fail or publish too long: a narrow
       bracket from the tt value misses ss by 1.16 ns and three widenings
       do not reach it, and at ff a passing low end is returned at once.
     - serious
     - Searches start from the committed value of the same cell, corner and
       entry, widen by doubling up to 30 times, and return a passing low end
       only at the clock ramp. tests/test_char_constraints.py: a bracket
       that misses by 1.2 ns and 3.7 ns on either side, a pulse width whose
       low end passes above the ramp, the same value from a cold and from
       four warm brackets, and a search that never passes or always passes.
     - covered
   * - 23
     - non_seq_setup_rising hides a missed setup in the block: OpenSTA times
       it from the launch edge and shows +4.99 ns of slack where
       setup_rising shows −0.010 ns.
     - serious
     - setup_rising and its ``tool:`` row stay, and the form is not tried.
       tests/test_violations.py holds setup_rising at −50 ps when broken by
       50 ps, and tests/test_block_timing.py holds a late fall into
       SDOM_OR2 at −1 ps in OpenSTA and in the domino rule.
     - covered; the ``tool:`` row warden:liberty:*/opensta stands

Fourth round
------------

The fourth round redrew the stage with two fingers on MN2, MN4, MPO, MN5
and MNO. The hardening benches cover finding 26, and the sizing study of the
sizing document, section Two-finger study, covers findings 24, 25 and 27. That
study keeps today's stage, so none of the costs below is paid yet.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 34 26

   * - #
     - finding
     - severity
     - covering test or run
     - state
   * - 24
     - The cascade dip fails: with MN2, MN4, MPO, MN5 and MNO doubled, the
       DOM_OR2 pair into SDOM_OR2 dips to 40.9 % of VDD at tt, against a
       minimum of 50 %.
     - serious
     - MN5 and MNO stay single, and the generator refuses fingers of either.
       The row cascade_dip runs at every corner and temperature in CI, and
       ``make sizing-study`` runs it on every candidate.
       tests/test_domino.py::test_fingers_the_generator_cannot_draw_raise.
     - covered: 58.2 % at worst with today's stage, and 50.5 % with both
       footers doubled and 51.4 % with MPO as well, in the sizing study at a
       working copy of commit c694638
   * - 25
     - The holding margin is thin with every device doubled (9.84 % of VDD at
       ff 125 °C against 10), and a stand-in with its wiring to ground read
       5.37 % where the extracted cell read 7.81 %.
     - serious
     - The study judges every candidate on its extracted layout, with the
       holding rows at every corner and temperature, and reports the
       stand-in beside it, not as a rule.
     - covered: 7.44 % to 8.69 % at worst on the extracted candidates; the
       stand-in with wiring to ground reads 0.7 to 2.3 points below the plain
       stand-in, and the study says that it keeps no coupling
   * - 26
     - Noise immunity falls and was not measured: with every device doubled
       a 100 ps pulse on A flips SDOM_OR2's held 0 in evaluation at 0.84 of
       VDD at tt, where today a full-VDD pulse does not, and UNG falls from
       0.601 V to 0.581 V.
     - serious
     - The benches dom_or2_noise and sdom_or2_noise print UNG, Y's peak
       under 30 ps pulses and the least amplitude of a 100 ps pulse on A
       that flips Y, as stretch rows at typ_1p20V_25C in CI, and the curve
       benches give the whole curve and ANTE under ``make hardening``.
       tests/test_hardening_noise.py compares UNG with the DC transfer curve.
     - covered for today's cells: SDOM_OR2's 100 ps point is 1.418 V and
       its UNG 0.599 V at tt in doc/results/hardening.rst from ``make
       hardening`` at commit 98cb440; the sizing study chose against these
       rows, and every faster candidate lowered the 100 ps point by more
       than 10 % at typ_1p20V_25C
   * - 27
     - The clock pays: with the footers doubled the CLK pin rises from
       6.97 fF to 8.57 fF, the energy of a held-0 cycle from 24.1 fJ to
       27.9 fJ, and the CLK-low pulse width by about 19 % at ss 125 °C.
     - minor
     - ``make sizing-study`` measures each candidate's CLK capacitance with
       the characteriser's definition (benches/sizing/clock_pin.sp, 6.982 fF
       on today's cell against 6.989 fF in the committed Liberty) and the
       supply energy of a cycle that holds 0.
     - covered for the capacitance and energy: 6.98 fF, 8.23 fF and 9.46 fF
       for today, mn4 and footers at typ_1p20V_25C, and a held-0 cycle with
       the clock's C·VDD² from 24.5 fJ to 27.4 fJ; a candidate's pulse
       widths need its characterisation and were not run, and today's stage
       is kept

Review of the kept-circuit characterisation
-------------------------------------------

Before it landed, the change that keeps the circuit loaded for a search and
restarts runs from a shared prefix went to one reviewer with only the
requirements and the change. The reviewer ran each case on the extracted
cells at commit 361b8c9. Its findings and what became of them follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - R1
     - Delay runs restarted 1 ns before the edge put DOM_OR2's CLK fall
       energy at slow_1p08V_125C and 0.3 pF 3.2 % to 4.1 % low, since the
       leakage taken just before the edge read 101.6 nA against 33.4 nA.
     - serious
     - Runs restart 1 ns after the last shared ramp, so the leakage is taken
       well inside the restarted run.
     - test_energy_of_restarted_runs_equals_full_runs; the Liberty comparison
       with no entry past 2 ps and 1 %
   * - R2
     - Trapezoidal trials put two entries past 2 ps and 1 % of the earlier
       Liberty, and a CLK-high width from a held 1 at slow_1p08V_125C 2.5 ps
       off gear at the same reltol.
     - serious
     - Every run integrates with gear at ``reltol=1e-3``.
     - tests/test_char_method.py, whose trapezoidal comparisons stay as
       listed misses; the Liberty comparison
   * - R3
     - The setup from a held 1 and the CLK-high width from a rise start from
       the Liberty entry of the other search of their pair, and take 11 to
       21 trials against 6.
     - moderate
     - ``make lib`` writes each search's own value beside each Liberty, and a
       search starts from it where lib/ holds it.
     - test_own_value_goes_before_the_liberty_entry and the read-back tests
       of tests/test_char_constraints.py
   * - R4
     - A crash of ngspice ended the build in a traceback of the process
       pool, with no deck path.
     - moderate
     - run_all names the deck written last in the folders of the items
       whose process ended.
     - test_crash_of_the_process_names_the_deck_it_ran
   * - R5
     - Restarted delay runs of SDOM_OR2's CLK fall at slow_1p08V_125C and
       0.3 pF were 0.71 ps off a full run in delay and 0.87 ps in slew.
     - moderate
     - As R1. Not run again on the extracted cell at that corner and load;
       the schematic comparison at typ_1p20V_25C holds every arc within
       0.1 ps.
     - test_arc_restart_equals_full_run
   * - R6
     - The comparisons of the kinds that kept the full sequence never ran,
       since a kind changed by dataclasses.replace no longer matched in
       trial(), and the non-strict listed misses hid the error.
     - minor
     - Kinds are matched by name.
     - test_search_restart_equals_full_run, whose two listed misses now fail
       on their crossings
   * - R7
     - Every delay group of a cell and corner wrote the same prefix.sp, and
       ngspice's "Please check line" on a rejected ``.ic`` passed.
     - minor
     - The prefix deck is written in the item's own folder, and that
       message fails the run.
     - the prefix path in test_broken_netlist_fails_with_the_prefix_deck;
       test_printed_error_fails

Review of the side-state selection and the kit reference grids
----------------------------------------------------------------

The change that runs an arc's side states between its outer slews only where
they are needed, and gives the kit reference's OR4 and flip-flop grids of
their own, went to one reviewer with only the requirements and the change,
applied to a copy of commit 3e0c359. The reviewer ran every side state at every
slew on the twelve arcs and corners that have several, and the characteriser
at every middle point of the new grids. Its findings and what became of them
follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run
   * - S1
     - The 0.5 ps and 0.5 % bound holds at the outer two slews only, and the
       worst side state does change between them. On SDOM_OR2's CLK rise at
       typ_1p20V_25C and 1.263 ns the A side is the slowest at 1 fF to
       64.8 fF and is left out there. The published entries fell short of the
       worst by at most 0.016 ps of delay, 0.245 ps of slew and 0.009 % of
       energy on the twelve cases.
     - minor
     - None in the selection. The crossings in these cells are monotone, so
       the outer slews catch them. The characterisation document states the
       limit. A second-stage cell whose side states sit in different places
       of the network gets the same all-slews run before its tables are
       trusted.
     - the reviewer's all-slews runs; the listed miss
       test_a_side_worst_only_between_the_outer_slews_runs_there
   * - S2
     - The grids were chosen at the dense grid's points, while signoff checks
       between points at the middle of two neighbours. There OR4 came
       3.59 % off (B rise_transition at typ_1p20V_25C, 1.885 ns, 3.8 fF) and
       the flip-flop 1.99 %, against 2.75 % for the dense grid and the
       check's 5 %.
     - minor
     - The characterisation document gives the middle-point figures and the
       margin of about 1.4 points that they leave.
     - the reviewer's middle-point runs; the arcs check of ``signoff run
       signoff/kitref.toml``
   * - S3
     - A side state left out between the outer slews never runs there, so a
       sequence that fails only there does not stop the build, as it did
       before.
     - minor
     - None; a failing run at an outer slew still stops the build with its
       deck, and the document states the limit.
     - test_garbled_probes_fail; the reviewer's run with a wrong side state
   * - S4
     - The flip-flop's clear arc is one group of 23 runs, and in the order of
       the change it started late and ran alone for 96 s while the other
       worker was idle.
     - minor
     - The largest groups go first. The group's own length, about 122 s on
       one worker in the reviewer's build, still bounds the step's wall time.
     - test_largest_groups_go_first
   * - S5
     - The document called the greedy choice the fewest side states, and a
       six-entry case gave three where two cover every entry.
     - minor
     - The document says the choice is not always the smallest; it costs run
       time only.
     - none needed
   * - S6
     - An error of the selection itself named no cell, arc or deck.
     - minor
     - The error names the group's folder.
     - test_garbled_probe_names_the_group
   * - S7
     - With 8 copies instead of 12 the flip-flop's fall_transition moved by
       up to 0.37 % at 1 fF, so the dense tables that chose the grid are not
       exactly the new ones.
     - minor
     - None needed; the characterisation document gives the agreement at the
       points kept.
     - the comparison of ``make kitref`` at commit 0d0a2be with commit 3e0c359

Review of the sizing decision
-----------------------------

Before the decision to keep today's SDOM_OR2 landed, a fresh reviewer got the
architecture, the issue's rules and targets, and the study: the generator's
fingers, the candidates, the selection code and the documents. It reran the
selection on the study's runs, rebuilt every candidate from the committed
generator with no difference on any layer, ran DRC, LVS and the spacing rule on
the candidates, and drew and ran one more candidate, MN2 alone in two fingers.
It found no candidate that the rules accept and that is faster.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 34 26

   * - #
     - finding
     - severity
     - fix, or reason for none
     - covering test or state
   * - R1
     - The 100 ps rule compares amplitudes above VDD: today's point is 1.18
       VDD at typ_1p20V_25C and 2.8 VDD to 4.2 VDD at slow_1p08V_125C, where
       no driven input reaches. Capped at VDD, mn4 and mpo would pass it.
     - serious for the stated reason, none for the choice
     - The rule stays as the issue states it. The sizing document states
       each point as a share of VDD and the capped reading, and the second
       rule still removes every candidate.
     - stated in the sizing document, section Choice; rule 3's sign and
       both directions are in tests/test_sizing_study.py
   * - R2
     - The second rule's tolerance of one bisection step, 0.049 fC, is the
       charge bench's own accuracy, and part of the fall of a held Y comes
       from a Y wire that the redrawn footer strip shortens: 0.226 fF added
       on mn2 raised a held Y by 0.15 fC, in a scratch run of the charge
       bench at a working copy of commit 5fecfb3.
     - minor
     - The tolerance stays one step, as the issue allows no fall. The
       document states the accuracy and each candidate's Y wiring, and the
       larger falls, 0.20 fC to 0.98 fC of a held 1 in evaluation, lie far
       beyond it.
     - stated in the sizing document, section Choice
   * - R3
     - Five statements of the sizing document differed from the figures:
       the corners where mpo and footers_mpo fail the second rule, the
       source of the stand-in's 8.8 %, a bench delay set against a Liberty
       target, a supply energy without the clock, and "every specification
       row" where only the nine rows of the study's benches ran.
     - minor
     - Each statement is restated from the runs: the failing points as they
       are, finding 19 as the source, the bench-to-Liberty offset of 2.3 ps
       beside mpo's 177.8 ps, a row with the clock's C·VDD², and the nine
       rows named as such.
     - the sizing document, sections Two-finger study, Choice, Targets and
       Eight-input stand-in
   * - R4
     - The kept cell departs from the architecture, section Circuits, which
       draws MN2, MN4 and MPO with two fingers, and nothing recorded it.
     - minor
     - A row of signoff/pending records the departure with its reason.
     - library:architecture:two_finger_stage on signoff/pending
   * - R5
     - The third rule also rejects a rise of more than 10 %, a reading of
       "within 10 %" that the issue does not settle.
     - minor
     - No candidate raised UNG or the 100 ps point, so the reading changes
       nothing, and the document states it.
     - tests/test_sizing_study.py holds a rise of 10.01 % as a failure

Faults found in the views
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - V1
     - DOM_OR2's CLK-low width, searched at 0.3 pF only, failed at 1 fF with
       a false 1 on Y.
     - serious
     - Both loads searched, the larger published.
     - the rows dom_or2_width_low_light_works and
       sdom_or2_width_low_light_works, in CI at commit 6e353c9
   * - V2
     - INV_X1's tables on the kit's grid, looked up between index points,
       came up to 14.6 % faster than the extracted cell.
     - moderate
     - 11 slews and 13 loads, 3.8 fF among them.
     - the row inv_x1_between_misses, in CI at commit 0fcbfaf

Faults of the row template
--------------------------

A ring that is cut off its rail leaves the bodies of its devices on an untied
substrate. The planted fault ``tests/faults/inv_ring_cut.patch`` removes the
ptap1 contacts of INV_X1, and signoff's faults check requires lvs to fail on
it.
