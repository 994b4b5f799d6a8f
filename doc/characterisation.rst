Characterisation
================

The characteriser in ``warden/char/`` writes the Liberty of every cell at the
three corners of the locked limits file from ngspice runs on the netlists that
``signoff extract signoff/warden.toml`` writes. The Verilog models in
``verilog/`` are made from that Liberty. The same characteriser runs on three
kit cells for signoff's reference check.

Runs
----

One ngspice run covers one cell, corner, arc, output edge, side state and
input slew. It holds one copy of the cell for each load of the table, each
with its own supply source, all driven by the same straight input ramp. The
ramp lasts the slew divided by 0.6, so its 20 % to 80 % time is the slew.
Before the measured edge the run sets the cell up by a sequence of input
steps, each a 50 ps ramp, spaced by 1.5 ns plus 20 ns per pF of the largest
load. The run ends 2 ns plus 30 ns per pF after the measured ramp.

The runs go through the ngspice shared library, ``libngspice.so`` of
ngspice-45, which ``warden/char/session.py`` drives. Each process starts the
library once, since a second start in one process loses the kit's OSDI
devices, so ``make lib`` runs every item in a fresh process, forked from a
server that has imported the characteriser and never started ngspice, in a
pool of ``JOBS`` processes, each with one ngspice thread. A process that ends
without a result, as a crash of ngspice ends it, stops the build with the
deck that it wrote last. An item is one constraint search, or the runs of one
arc and edge at every side state and slew, or one pin or leakage run. The pool
takes the items with the most runs first and ends on short ones.

The slews of one side state share their set-up steps. The item simulates the
sequence once, up to 1 ns after the last set-up step, and keeps its circuit
loaded, one for each side state. Each slew's run then restarts from every node voltage at that moment
in a second kept circuit. It holds the voltages as ``.ic`` for an operating
point, which solves the devices' internal nodes, and then runs the transient
with only its sources altered. Each run still writes its own ``deck.sp`` in
its own folder, which ``ngspice -b`` runs alone with the same ``.ic``. The
restart lies 1 ns after the last set-up step so that the leakage taken just
before the edge falls well inside the restarted run. Taken 0.7 ns after the
restart, it put DOM_OR2's reset energy at slow_1p08V_125C and 0.3 pF 3 % off a
full run. A run that errors, a transient that stops short of its end, a
waveform that cannot be read, a measure that fails, or a missing or
incomplete table stops the build with the deck's path, and no Liberty file is
written.

Every run integrates with gear at ``reltol=1e-3``, as before. Trapezoidal
integration moved the delays and slews of a fixed sample by up to 1.05 ps,
and in probes the pin runs' energies by up to 32 %, the leakage by a factor of
29, where charge rings on held nodes, and a constraint value by 2.5 ps. The
sample, its test and the probes are described under Restarts and
integration.

.. list-table:: Measures
   :header-rows: 1
   :widths: 20 80

   * - figure
     - definition
   * - delay
     - From 50 % of the input to the first 50 % crossing of the output in the
       edge's direction after the ramp starts.
   * - slew
     - 20 % to 80 % of VDD around that crossing.
   * - held level
     - The output must lie within 10 % of VDD of the sequence's level when
       the measured ramp starts, and end within 2 % of VDD of its new rail.
   * - energy
     - Charge from the copy's supply times VDD, less the leakage before the
       edge over the window and, for a rising output, C·VDD² of the load.
       The simulator integrates the charge on a 1 pF meter fed by a copy of
       the supply current. A trapezoidal sum over the saved points of a gear
       run gave rise energies up to a fifth low.
   * - pin capacitance
     - Charge from the pin's source over its swing, from a one-copy run at
       the smallest slew and load, for the rising and the falling edge.
   * - leakage
     - Mean power of every source, the supply and the inputs, over the last
       10 µs of a 100 µs hold, for each state at once in one run. Gate
       leakage fed by the inputs counts, and a footer node that an input
       charges through the network has settled.

Arcs and their sequences
------------------------

Where an arc's ``when`` allows several side states, each side state is its own
run, and the table takes the greatest delay, slew and energy of the side states
run at each slew, entry by entry. Every side state runs at the first and the
last slew of the table. At the slews between, only the side states needed run.
They are picked one at a time, each the one that covers most entries still
uncovered, until at every entry of the two outer slews some side state kept
comes within 0.5 ps, or 0.5 % for energy, of the greatest. This greedy choice
is not always the smallest set. The others are left out there, and ``make
lib`` prints how many runs it left out.

The bound holds at the outer two slews only. A side state that is greatest
only between them would be missed, and a sequence that fails only there would
not stop the build. In the design review of this selection every side state
of the twelve arcs and corners with several (DOM_OR2's CLK rise and fall,
SDOM_OR2's CLK rise and the kit flip-flop's clear arc) ran at every slew.
The worst side state does change between the outer slews, on SDOM_OR2's CLK
rise, but monotonically, and the published entries fell short of the worst
by at most 0.016 ps of delay, 0.245 ps of slew and 0.009 % of energy.
signoff's arcs check simulates every side state that the ``when`` allows at
one grid point of each table and compares the slowest with it.

.. list-table:: Arcs of the central cells
   :header-rows: 1
   :widths: 14 16 18 52

   * - cell
     - arc
     - Liberty
     - sequence
   * - INV_X1
     - A to Y, both edges
     - combinational, negative unate
     - A falls and Y rises, A rises and Y falls.
   * - DOM_OR2
     - CLK rise to Y rise
     - combinational, positive unate, when A | B
     - A, B or both rise in precharge, then CLK rises.
   * - DOM_OR2
     - CLK fall to Y fall
     - the same group
     - A, B or both rise in precharge, CLK rises and Y rises, then CLK falls.
   * - DOM_OR2
     - A or B rise to Y rise
     - combinational, positive unate, when CLK & !B (CLK & !A)
     - Every input low, CLK rises and Y stays 0, then the input rises.
   * - SDOM_OR2
     - CLK rise to Y rise
     - rising_edge of the latch, non-unate
     - Every input low, CLK rises and falls so Y is held at 0, A, B or both
       rise in precharge, then CLK rises.
   * - SDOM_OR2
     - CLK rise to Y fall
     - the same group
     - A high, CLK rises and falls so Y is held at 1, A falls in precharge,
       then CLK rises.
   * - SDOM_OR2
     - A or B rise to Y rise
     - combinational, positive unate, when CLK & !B (CLK & !A)
     - Every input low, CLK rises and Y evaluates to 0, then the input
       rises.

DOM_OR2 is combinational with the function ``CLK & (A | B)``, so Y is 0 while
CLK is low. SDOM_OR2 is a latch, ``latch (IQ, IQN)`` with enable CLK and data
``A | B``, and Y is ``IQ``. Both forms agree with the transistors only when
inputs fall during precharge. An input that falls in evaluation leaves N_DYN
discharged and Y at 1, as the Verilog models show, while both Liberty forms
would let Y fall. The block's timing script checks that rule.

The latch form was tried on SDOM_OR2 alone before the characteriser was
written. A Liberty of SDOM_OR2 with placeholder tables ran through
``signoff run --only models`` in a copy of signoff/warden.toml narrowed to
SDOM_OR2, in a working copy before commit 6442c1c whose run was not kept.
Logic passed 54 steps per corner for the Liberty and the Verilog,
OpenSTA and Yosys read the file, and the liberty check asked only for the
setup and hold of A and B. signoff judges the form, so no ``tool:`` row
stands for it.

Input edges that move no output give each pin's own energy, as a scalar
``internal_power`` of the input pin: CLK rising and falling with every input
low and Y at 0, and A or B rising and falling in precharge. Leakage is given
per state with CLK low and high and, for SDOM_OR2, with Y held at 0 and at 1,
eight states for DOM_OR2 and twelve for SDOM_OR2. The cell's leakage is their
mean.

SDOM_OR2 states a max_capacitance of 0.108 pF, below the kit's 0.3 pF. A held
1 falls through MN5, MNO and the footers against the output keeper. At
slow_1p08V_125C, the smallest slew and 0.3 pF, Y reaches 50 % of VDD 3.75 ns
after CLK rises, and the minimum CLK-high pulse at that load would exceed
4 ns. At 0.108 pF the fall takes 1.58 ns. Both figures are the CLK-to-Y fall
table of the slow Liberty that ``make lib`` wrote at commit 6442c1c. The tables keep the kit's full load
index, so they compare with the kit's entry by entry.

Grids
-----

DOM_OR2 and SDOM_OR2 use the kit's 7 slews and 7 loads. INV_X1 uses 11 slews
and 13 loads: the kit's, the points that the kit reference's inverter adds in
the wide gaps (0.0576, 0.4851, 0.9519 and 1.8852 ns, and 6.6, 12.2, 86.4, 144
and 240 fF), and 3.8 fF. A timer reads a table bilinearly between its points.
INV_X1's delay is strongly concave in load between 1 fF and 23.4 fF at the
slower slews, so on the kit's grid the lookup there lay up to 14.6 % below the
cell, and on the reference inverter's grid still 5.1 % below it at 3.8 fF, in
``signoff sim`` of the bench below on a working copy before commit 0fcbfaf.
Every grid holds the kit's points, so every table compares with the kit's
entry by entry.

The bench inv_x1_between of signoff/warden.toml checks INV_X1 between its
points at every corner. ``python -m warden.char.between`` drives one copy of
the extracted cell for each point with the Liberty's own waveform, a straight
ramp whose 20 % to 80 % time is the slew, measures the delay from 50 % to
50 % and the transition from 20 % to 80 %, and looks up the committed tables
at the same point as OpenSTA does. The points lie at the middle between
neighbouring index points up to 0.33 ns and 23.4 fF, in slew, in load or in
both, and at 50 ps and 250 ps with 10 fF. A lookup misses when it is more than
5 % and more than 2 ps off the cell, and the row inv_x1_between_misses allows
none. The error is the Liberty's figure less the simulated one, over the
simulated one.

.. list-table:: inv_x1_between on the kit's grid (``signoff sim`` on the
   working copy of commit c97ddae) and on the 11 by 13 grid (``.ci/run``
   at commit 0fcbfaf)
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - corner
     - kit's grid, misses of 60
     - kit's grid, furthest (%)
     - kit's grid, furthest (ps)
     - 11 by 13, misses of 232
     - 11 by 13, furthest (%)
     - 11 by 13, furthest (ps)
   * - typ_1p20V_25C
     - 30
     - −14.60
     - −18.43
     - 0
     - 6.88
     - −4.19
   * - slow_1p08V_125C
     - 24
     - −12.93
     - −23.74
     - 0
     - 9.37
     - 4.14
   * - fast_1p32V_m40C
     - 31
     - −14.21
     - −12.76
     - 0
     - 5.04
     - −3.17

The furthest lookups by share lie at 38.1 ps, on edges of 17 ps to 27 ps,
within 2 ps, and the furthest by time at 251.7 ps and 17.8 fF, within 3 %. The
nearest to both bounds is the rise_transition at slow_1p08V_125C, 38.1 ps and
1 fF, 8.04 % and 1.65 ps off. At the index points themselves the same bench
puts the Liberty's delays 0.56 % below to 0.08 % above the cell and its
transitions 0.04 % to 1.67 % above it, so the characteriser's own transitions
take up to 1.7 points of the 5 %.

Constraints
-----------

The domino constraints bound each input edge against the clock edge that it
can upset. Offsets are between 50 % points. Each entry is a search, a
bisection of one-copy trials on a continuous margin that is not below zero
where a trial passes. Searches run in parallel across pins, corners and table
points in the same pool as the delay runs.

A search runs all its trials in one process with the circuit loaded once.
Its trials share the sequence up to the first edge in which the two ends of
the kind's own bracket differ. That prefix is simulated once, to 1 ns after
the last ramp before it, and at least 1 ns before that edge and 0.5 ns after
any ramp, and each trial restarts from its node voltages as a delay run does. A trial whose
sources differ from the prefix before that moment runs the whole sequence in
the first kept circuit. A trial that errors, a transient that stops early or
an output that cannot be read fails the whole search with that trial's deck.
The kinds that restart are those whose restarted trial matched a full run
within 0.1 ps, below. The setup from a held 1 and hold_rising run the whole
sequence in every trial, in the same kept circuit.

Trials lie on a grid of 0.5 ps from zero, or from the clock ramp for a pulse
width, and a search returns the smallest grid point that passes with the one
below it failing. Any bracket that holds the answer therefore gives the same
value, and a rebuilt Liberty repeats the committed one. A search first tries
the grid point at its own value from the last ``make lib``, which lib/ keeps
beside each Liberty in ``warden_sg13g2_CORNER.searches``, and the point below
it, so that a value that still holds takes two trials. Where that file has
none, it starts the same way from the value that the committed Liberty
publishes for the same cell, corner and table entry, with the guard taken
off. That value is
the larger of two searches for the setup_rising of SDOM_OR2, its CLK-high
width and the CLK-low width of both cells, so the other search of each pair
starts away from its answer. An
entry or cell with no committed value starts from the kind's wide bracket in
the table below. Where both ends of the bracket pass or both fail, the
bracket moves past the passing or failing end and doubles its width, up to 30
times, and so has no cap that a real answer meets. A pulse width's bracket
never goes below the clock ramp, and a passing low end is returned at once
only where it is the ramp. ``make lib`` prints the trials and the searches
started from committed values at every corner.

.. list-table:: Constraint searches
   :header-rows: 1
   :widths: 16 12 36 36

   * - Liberty
     - cells
     - sequence
     - a trial passes when
   * - setup_rising, falling data
     - both
     - Y held at 0 by an evaluation of zeros, the input rises in precharge
       and falls the offset before CLK rises.
     - N_DYN stays above 90 % of VDD and Y within 10 % of VDD of 0 through
       evaluation.
   * - setup_rising, falling data
     - SDOM_OR2
     - Y held at 1 by an evaluation with the input high, the input stays
       high through precharge and falls the offset before CLK rises.
     - Y ends evaluation below 10 % of VDD and N_DYN above 90 %.
   * - hold_rising, falling data
     - both
     - Y held at 0, the input rises in precharge and falls the offset after
       CLK rises.
     - Y is at 90 % of VDD or more at the end of evaluation (DOM_OR2) or of
       the next precharge (SDOM_OR2).
   * - setup_falling, rising data
     - SDOM_OR2
     - Y evaluated to 0, the input rises the offset before CLK falls.
     - Y is at 90 % of VDD or more at the end of the next precharge.
   * - hold_falling, rising data
     - SDOM_OR2
     - Y evaluated to 0, next-cycle data rises the offset after CLK falls.
     - Y stays within 10 % of VDD of 0 through precharge.
   * - min_pulse_width, CLK high
     - both
     - The input high in precharge, and on SDOM_OR2 also a held 1 whose
       input falls in precharge, then CLK high for the trial width, at
       max_capacitance.
     - Y is within 10 % of VDD of its new level when CLK falls through 50 %,
       and on SDOM_OR2 still at the end of the next precharge.
   * - min_pulse_width, CLK low
     - both
     - N_DYN discharged by an evaluation with the input high, then CLK low
       for the trial width, once at max_capacitance and once at 1 fF, the
       smallest load.
     - N_DYN recovers to 90 % of VDD.

The tables are 2 by 2, at data and clock slews of 0.0186 ns and 1.263 ns, and
the pulse widths hold one entry for each clock slew. A pulse is no shorter
than its own ramp, so at the slow clock slew the CLK-low width of 2.105 ns is
the ramp itself. The setup_rising table of SDOM_OR2 is the larger of the two
held levels entry by entry, and its CLK-high width the larger of the rise and
the fall. The largest load is max_capacitance, 0.3 pF for DOM_OR2 and
0.108 pF for SDOM_OR2.

A pulse width has no load index, so each must hold at every load of the
cell's range. The CLK-high width is longest at the largest load, where Y
moves slowest. The CLK-low width of each cell is the larger of its two
searches. DOM_OR2's Y falls during precharge, and at a light load it falls
within a short pulse and couples N_DYN down through the capacitance between
them, so N_DYN rises more slowly until Y has fallen. At a heavy load Y
hardly moves within the pulse. SDOM_OR2 holds Y through precharge, so its
two loads give nearly the same width.

.. list-table:: CLK-low width at the fast clock slew, ``make lib`` at commit
   6e353c9 (search values in lib/, published values in the Liberty)
   :header-rows: 1
   :widths: 16 24 20 20 20

   * - cell
     - corner
     - search at max_capacitance (ps)
     - search at 1 fF (ps)
     - published (ps)
   * - DOM_OR2
     - typ_1p20V_25C
     - 63.0
     - 131.0
     - 134.3
   * - DOM_OR2
     - slow_1p08V_125C
     - 88.5
     - 179.0
     - 182.8
   * - DOM_OR2
     - fast_1p32V_m40C
     - 46.0
     - 94.5
     - 97.4
   * - SDOM_OR2
     - typ_1p20V_25C
     - 79.0
     - 78.5
     - 81.8
   * - SDOM_OR2
     - slow_1p08V_125C
     - 111.0
     - 110.0
     - 114.1
   * - SDOM_OR2
     - fast_1p32V_m40C
     - 56.5
     - 56.0
     - 59.1

At the slow clock slew every CLK-low width is the ramp, 2.105 ns before the
guard, at both loads. Between the two ends DOM_OR2's margin is not
monotonic in the load. The second simulation's deck at the published widths,
at loads from 1 fF to 10 fF in 1 fF steps and at the loads of the dense grid
up to max_capacitance, met the criterion at every corner. Its least margin was
0.33 % of VDD at 5 fF and 6 fF at typ_1p20V_25C and 0.09 % at 7 fF at
fast_1p32V_m40C, on the working copy of commit 6e353c9. The characteriser
searches the two ends only.

A published value lies 2 ps and 1 % of its size past the last passing trial.
The second simulation below, at the value itself, first missed its criterion
by up to 0.5 % of VDD on SDOM_OR2's CLK-high width and 1 % on DOM_OR2's setup
where the search's own trial had just passed, a difference of up to 7 ps on a
slow output edge. Those were ``signoff sim`` runs of the two benches at
typ_1p20V_25C on a working copy before commit 522b2ba.

A and B of one cell share A's tables only where a one-point search of B at the
fast slews agrees with A's within 2 ps, which ``make lib`` prints. DOM_OR2's
pins agreed within 1 ps at every corner. On SDOM_OR2, B differed from A by
4.9 ps to 11.8 ps in the setup from a held 0 at every corner, and by 3.9 ps
and 6.9 ps in the hold at typ_1p20V_25C and slow_1p08V_125C, so B has its own
tables there.

Restarts and integration
------------------------

tests/test_char_session.py runs each search kind once on the schematic
SDOM_OR2 and DOM_OR2 at typ_1p20V_25C, 2 ps past the grid point that a cold
search found, both restarted from the search's prefix and as a full run in a
process of its own, and compares every 50 % crossing of Y and N_DYN after the
restart and the margins. Twelve of the fourteen kinds agree within 0.1 ps and
0.1 % of VDD. SDOM_OR2's setup from a held 1 and its hold_rising moved a slow
edge of Y by 0.89 ps and 0.14 ps, so those two kinds keep the full sequence,
and their comparisons stay in the test as listed misses. DOM_OR2's
hold_rising passed, and keeps the full sequence with SDOM_OR2's, since the
kind is one. With trapezoidal trials at ``reltol=1e-3`` three kinds had
failed, by 0.10 ps to 0.22 ps, and at ``reltol=1e-4`` all twelve kinds of that time passed, but
those trials moved constraint values by up to 2.5 ps, as below.

The same test runs every arc of SDOM_OR2, DOM_OR2 and the three kit cells (of
the OR4, input A for all four) at one slew and two loads, restarted 1 ns after
the last set-up step and as a full run, and holds every crossing of the
outputs within 0.1 ps. A run of the same comparison on a working copy
before commit a205ce5, with the same restart for every arc that has set-up
steps, gave 0.061 ps at most, on SDOM_OR2's CLK fall. Restarted 1 ns before the edge
instead, seven of 21 arcs differed by more than 0.1 ps, by up to 0.41 ps. A
further test holds DOM_OR2's reset energy at slow_1p08V_125C and 0.3 pF within
0.5 % of a full run. An arc with no set-up step, such as the kit inverter's,
has no prefix and runs its whole sequence, since a quiet start costs as
little to simulate as to restart.

tests/test_char_method.py runs a fixed sample twice, trapezoidal and gear at
``reltol=1e-3``: DOM_OR2's CLK rise, SDOM_OR2's CLK fall and INV_X1's fall at
slews of 0.0186 ns and 1.263 ns and loads of 1 fF and 0.108 pF, DOM_OR2's pin
and leakage runs, and searches of SDOM_OR2's setup from a held 0, its
hold_falling and its CLK-low width at typ_1p20V_25C and its CLK-high width
from a held 1 at slow_1p08V_125C, at the fast slews. Its comparisons of
delays and slews within 1 ps, energy and leakage within 1 % and constraint
values within 1 ps all fail, and stay in the test as listed misses, so every
run keeps gear. In a run of that test on a working copy before commit
13ec781 the delays and slews differed by up to 1.05 ps. A probe of the
extracted SDOM_OR2 in review found its CLK-high width from a held 1 at
slow_1p08V_125C 2.5 ps apart with both methods at ``reltol=1e-4``, and a
probe of the extracted DOM_OR2 at typ_1p20V_25C, with both at
``reltol=1e-3``, the pin energies 32 % and the leakage a factor of 29 apart.

Against the earlier method
--------------------------

``python -m warden.char.compare OLD NEW`` lists every entry of two Liberty
files of the same cells that differs by more than 2 ps and 1 %, and fails on
an entry that only one of them holds. The Liberty that ``make lib`` wrote at
commit 1f195b4, committed in 6cd64ac, against that of commit a3fc6f9 on the
same extracted netlists, gave at each corner:

.. list-table:: Liberty of the kept-circuit method against the earlier one
   :header-rows: 1
   :widths: 40 30 30

   * - corner
     - entries
     - past 2 ps and 1 %
   * - typ_1p20V_25C
     - 1,602
     - none
   * - slow_1p08V_125C
     - 1,602
     - none
   * - fast_1p32V_m40C
     - 1,602
     - none

The earlier method run again at commit a3fc6f9 on the same netlists matched
its committed Liberty with no entry past the bounds. At commit 040fde3, with
trapezoidal trials at ``reltol=1e-4``, ``make lib`` put four constraint
entries past them, by 2.07 ps to 2.47 ps: the hold_falling of SDOM_OR2's A and
B at slow_1p08V_125C and the slow data slew, and the setup_rising of DOM_OR2's
A and B at fast_1p32V_m40C and the slow data slew. The same DOM_OR2 search on
the grid gave 45.9 ps with gear at ``reltol=1e-3`` and 43.9 ps with the
trapezoidal trials, against the earlier 46.4 ps, so the integration made the
difference. At commit 361b8c9, whose delay runs restarted 1 ns before the
edge, DOM_OR2's CLK fall energy at slow_1p08V_125C and 0.3 pF came out 3.2 %
to 3.6 % low.

Verilog
-------

``python -m warden.char.verilog`` adds a ``specify`` block to the behaviour
of ``warden/char/behaviour/NAME.v`` and writes ``build/verilog``, which
``make views`` copies to ``verilog/``. Each delay is a min:typ:max triplet
from the fast, typical and slow Liberty at a slew of 0.0966 ns and a load of
0.0234 pF, the kit's second index points, which every grid holds, and the
larger of two timing groups of one pin pair. A table without that point
stops the writer. The behaviour keeps N_DYN as state in DOM_OR2 and SDOM_OR2.

The constraints become ``$setuphold`` checks of the falling data at the rise
of CLK and of the rising data at its fall, and ``$width`` checks of both CLK
phases, each a min:typ:max triplet at the smallest data and clock slews.
Icarus Verilog reads these checks and does not apply them, with one warning a
check, so the Verilog test of the models does not exercise them.

Kit reference
-------------

signoff/kitref.toml runs the same characteriser on sg13g2_inv_1, sg13g2_or4_1
and sg13g2_dfrbpq_1 as extracted by ``signoff extract signoff/kitref.toml``,
and signoff's reference check compares its delay and slew tables with the
kit's own Liberty. Its sequences follow the kit's arcs. The OR4 arcs hold the
other inputs low. The flip-flop's CLK arcs clock a 1 in from reset and a 0
over a stored 1, and its clear arc from RESET_B falls from a stored 1 in each
of the four side states of CLK and D.

On the kit's 7 by 7 grid the check between points failed up to 15 % on
interpolation in ``signoff run signoff/kitref.toml`` on a working copy before
commit 6442c1c, so the inverter's tables use the kit's points with one more in
each wide gap, 11 slews and 12 loads. Between-point errors of up to 8.6 %
remained at 6.6 fF on the inverter with 11 loads, and the twelfth load,
6.6 fF, removed them.

OR4 and the flip-flop keep fewer of those points, since each run of the
flip-flop holds a copy of its 32 devices for every load. The dense tables
committed at commit 3e0c359 gave the points kept. From the others, each table
was interpolated bilinearly at every point left out and compared with its
own value there, at all three corners.

.. list-table:: Grids of the kit reference
   :header-rows: 1
   :widths: 22 26 26 26

   * - cell
     - slews
     - loads
     - largest interpolation error at the points left out
   * - sg13g2_inv_1
     - 11, the dense grid
     - 12, the dense grid
     - none left out
   * - sg13g2_or4_1
     - 8, the kit's and 0.0576 ns
     - 9, the kit's, 6.6 fF and 12.2 fF
     - 1.95 %, cell_rise at fast_1p32V_m40C
   * - sg13g2_dfrbpq_1
     - 7, the kit's
     - 8, the kit's and 6.6 fF
     - 1.33 %, cell_fall at slow_1p08V_125C

With the kit's slews alone, OR4's rise_transition at fast_1p32V_m40C came
5.92 % off at 0.0576 ns, and with the kit's loads alone the flip-flop's
rise_transition came 6.09 % off at 6.6 fF.

signoff checks each table between points at the middle of two neighbouring
grid points, which the points above are not. In the design review of the
change, the characteriser ran at every such middle point of both grids, every
arc and side state, at all three corners, and each table was interpolated
there. OR4 came at most 3.59 % off (B rise_transition at typ_1p20V_25C,
1.885 ns and 3.8 fF), the flip-flop 1.99 %, against the 5 % of the check. The
dense grid came 2.75 % off at the same points. So the margin left for the
check's own simulation is about 1.4 points, and the reviewer's runs differed
from signoff's ngspice by up to 1.31 % where both ran the same point. At the points kept, the tables
that ``make kitref`` wrote with these grids agree with the dense tables of
commit 3e0c359 at all three corners within 0.39 ps of delay, 0.52 % of slew
and 1.15 % of energy. A run holds fewer copies than before, so its time steps
differ, and the flip-flop's clear arc leaves out one side state at the slews
between its outer two. ``make kitref`` writes the three corners into lib/kitref, and CI runs
``make kitref-typ``, whose typical corner the rebuilt check compares with the
committed file.

.. list-table:: Reference check, ``signoff run signoff/kitref.toml`` in
   ``.ci/run`` at commit 0d0a2be
   :header-rows: 1
   :widths: 30 20 20 30

   * - corner
     - median error
     - limit
     - furthest cell
   * - typ_1p20V_25C
     - 2.15 %
     - 10 %
     - sg13g2_inv_1, 6.08 %
   * - slow_1p08V_125C
     - 1.93 %
     - 10 %
     - sg13g2_inv_1, 5.11 %
   * - fast_1p32V_m40C
     - 2.13 %
     - 10 %
     - sg13g2_inv_1, 5.46 %

Each median is over 2,016 table entries, read from the check's
models/reference.CORNER.csv. With the dense grids of every cell, at commit
2bc3582, the medians were 1.45 %, 1.34 % and 1.52 % over 3,432 entries. The
inverter's entries, which have the largest errors and the same median of
their own as before, are now 26 % of the entries against 15 %, and that
raised the medians. At typ_1p20V_25C OR4's own median is 1.78 % and the
flip-flop's 0.90 %. In the same run the arcs check passed all 231 items,
logic and liberty passed, and liberty noted that the flip-flop's
setup and hold of D are left out. They come with the constraints.

Checks
------

signoff's models checks simulate the Liberty again. In
``signoff run signoff/warden.toml --only liberty,logic,arcs,rebuilt`` on the
Liberty of ``make lib`` at commit 522b2ba, logic passed for every cell at the
three corners with the configured precharge, and arcs passed all 163 items:
delay and slew tables, pin capacitance, energy, leakage, and the setup and
hold of A and B on SDOM_OR2 at both CLK edges, which signoff simulated at one
grid point, working at the value and disturbed 30 % short of it. rebuilt
passed for lib/ and verilog/.

The liberty check fails in one place, which stands on signoff/pending as a
``tool:`` row. OpenSTA gives Warning 1113 for SDOM_OR2, that a setup_rising
check is inconsistent with the latch's rising enable. The check is the domino
setup of a falling input at the opening edge of the latch, which no
transparent latch has. OpenSTA still applies it, as the closing check of a
negative latch with time borrowing.

tests/test_violations.py times tests/cases/constraints/violations.v with
OpenSTA and the Liberty of each corner. Every input breaks one constraint by
50 ps, and each check must show a slack of −50 ps.

.. list-table:: OpenSTA on the violation netlist, the same at each corner
   :header-rows: 1
   :widths: 40 30 30

   * - check
     - SDOM_OR2
     - DOM_OR2
   * - setup_rising, falling A
     - −0.0500 ns
     - −0.0500 ns
   * - hold_rising, falling A
     - −0.0500 ns
     - −0.0500 ns
   * - setup_falling, rising A
     - −0.0500 ns
     - none in the cell
   * - hold_falling, rising A
     - −0.0500 ns
     - none in the cell
   * - min_pulse_width, CLK high and low
     - −0.0500 ns each
     - not checked by OpenSTA

OpenSTA checks pulse widths on sequential cells only, so the CLK pin of the
combinational DOM_OR2 gets none. A ``tool:`` row stands for it, and the block's
timing script is to compute it.

signoff notes the constraints it did not simulate: the setup and hold of
DOM_OR2, which no allowed input sequence shows, and the pulse widths, whose
definition differs from signoff's and is stated in ``[models] differs``. The
benches dom_or2_constraints and sdom_or2_constraints run
``python -m warden.char.second`` at every corner on the netlist that signoff
simulates. It reads the first table entry of each such constraint from the
Liberty, runs its own deck at that value and at a value 30 % and at least
10 ps short of it, and prints the margin of the architecture's criterion.
Each deck runs at the load of the search, and the CLK-low widths at both of
their loads. Specification rows require a margin of at least 0 at the value
at each load, and a miss of at least 1 % of VDD short of it at the load that
misses most.

.. list-table:: Second simulation in ``.ci/run`` at commit 6e353c9, worst
   corner of each row
   :header-rows: 1
   :widths: 34 22 22 22

   * - constraint
     - published at tt
     - least margin at the value
     - least miss short of it
   * - DOM_OR2 setup_rising of A
     - −26.7 ps
     - 1.02 % of VDD
     - 8.05 % of VDD
   * - DOM_OR2 hold_rising of A
     - 118.2 ps
     - 5.67 % of VDD
     - 90 % of VDD
   * - DOM_OR2 CLK high
     - 2179 ps
     - 0.44 % of VDD
     - 16.7 % of VDD
   * - DOM_OR2 CLK low
     - 134.3 ps
     - 13.2 % of VDD at 0.3 pF, 0.52 % at 1 fF
     - 0.81 % of VDD
   * - SDOM_OR2 CLK high
     - 1796 ps
     - 0.02 % of VDD
     - 26.8 % of VDD
   * - SDOM_OR2 CLK low
     - 81.8 ps
     - 2.76 % of VDD at 0.108 pF, 2.84 % at 1 fF
     - 26.8 % of VDD

The CLK-high widths are long because they are taken at the largest load. At
slow_1p08V_125C they are 3.35 ns for DOM_OR2 at 0.3 pF and 2.96 ns for
SDOM_OR2 at 0.108 pF. The trial 30 % short of DOM_OR2's CLK-low width misses
by 0.81 % of VDD at slow_1p08V_125C and 1 fF, under the 1 % of its row, and
the row stands on signoff/pending. There N_DYN's peak stays between 88.6 %
and 89.4 % of VDD for pulses from 110 ps to 170 ps while Y falls, in a sweep
of the same deck on the working copy of commit 6e353c9.

The project's own tests cover what signoff does not re-simulate.

.. list-table:: Tests of the characteriser
   :header-rows: 1
   :widths: 30 70

   * - file
     - covers
   * - tests/test_char_measure.py
     - the waveform reader on good, missing, empty and garbled files, delay
       and slew on small synthetic edges of both directions, no crossing,
       the held and settled bounds just inside and just past, integrals, the
       charge meter, supply energy with C·VDD² taken off a rising output
       only, and the worst side state in both orders
   * - tests/test_char_decks.py
     - ramps and set-up steps, port order, an unconnected port, one supply
       and load per copy, and a deck for every sequence of both libraries
   * - tests/test_char_runs.py
     - a deck that errors, an output that never switches and an output away
       from its held level when the edge starts stop the run with the deck's
       path, a missing run of any kind writes no Liberty, the leakage of
       two states against a separate ``.op`` deck, and the rise and fall
       energy at 0.108 pF against a separate deck at a 1 ps step
   * - tests/test_char_liberty.py
     - the written Liberty read back: latch and function forms, table
       orientation, pin capacitance and leakage states
   * - tests/test_char_parse.py, tests/test_char_verilog.py
     - the Liberty reader on the project's and the kit's files and on
       garbled input, and the specify triplets of the Verilog writer
   * - tests/test_char_constraints.py
     - the review's sequences as trials, the grid search on a synthetic
       margin from a cold bracket and from warm ones near the answer and
       1.2 ns and 3.7 ns away on either side, the same value from either,
       searches that never or always pass, pulse widths whose low end
       passes at and above the ramp, the guard taken off a committed value,
       the committed value of each table entry, every margin just inside and
       just past its limit, the shared-table check and the larger of two
       searches in both orders, the CLK-low width searched at both ends of
       the load range, a missing point, and four real searches on the
       schematic SDOM_OR2 that fail 10 ps short
   * - tests/test_char_session.py
     - reading a deck, where two decks part, the end of the prefix just
       inside and just past the quiet time, restarted runs of every arc and
       every search kind against full runs, the energy of restarted runs, a
       kept-circuit search against one with every trial a separate process,
       and a trial that errors, stops early or cannot be read, which fails
       the search with its deck
   * - tests/test_char_method.py
     - trapezoidal integration against gear on a fixed sample of delays,
       slews and constraint values
   * - tests/test_char_compare.py
     - the Liberty comparison just past the 2 ps and the 1 % bounds, both
       orders, an entry in one library only, and a garbled file
   * - tests/test_char_between.py
     - the points between a grid's index points, the highest index just
       inside and just past 0.33 ns and 23.4 fF, a lookup just inside and
       just past 5 % and 2 ps on either side, the furthest lookup in both
       orders, the bilinear lookup in the library's units, the delay and
       transition of an ideal inverter through a resistor against the closed
       form within 0.2 % at both edges, a missing table, a table on another
       grid, an output that
       never switches, a time before the input, and garbled and failed runs
   * - tests/test_char_second.py
     - the second simulation's margins on a stand-in cell just past and just
       inside 90 %, the deepest miss and least margin in both orders, the
       CLK-low width at both loads with the deeper miss short of it in both
       orders, garbled and failed runs
   * - tests/test_violations.py
     - the violation netlist in OpenSTA at three corners, and its report
       reader on garbled input

Cost model
----------

The figures of this section come from ``.ci/run`` at commit 0d0a2be on a
clean clone, with an empty HOME, pinned to 2 cores of the machine with
``taskset -c 6,7``. ``make lib`` runs the delay runs and the searches in one
pool of two processes, so the run time of each kind below is the sum over its
runs of the time inside their processes, and a step's wall time is about half
its run time. Every search started from its own committed value.

.. list-table:: Steps of ``.ci/run`` at commit 0d0a2be against the architecture's budget
   :header-rows: 1
   :widths: 46 18 18 18

   * - step
     - wall time (s)
     - budget, central cells
     - budget, second stage
   * - install, layouts, LEF, spacing rule, extraction
     - 17
     - 2 min
     - 3 min
   * - pytest
     - 100
     - 1 min
     - 2 min
   * - characterisation, tables and constraints, three corners
     - 354
     - 3 + 3 min
     - 10 + 10 min
   * - kit reference, typ_1p20V_25C
     - 143
     - 2 min
     - 2 min
   * - block place and route, and its timing
     - 56
     - 1 min
     - 4 min
   * - ``signoff run`` of both configurations
     - 578
     - 9 min
     - 22 min
   * - whole run
     - 1,248
     - 21 min
     - 53 min

The whole run took 20.8 minutes, and the characterisation 354 s against the
6 minutes of the issue that set this method. The tables alone took about
235 s of it against 3 minutes, half their 470 s of run time. pytest, the kit
reference and the sign-off are over their budgets, and signoff/pending holds
each.

The machine's speed varies from run to run. The same delay runs of SDOM_OR2
took 2.19 s each at commit eba654e and 2.86 s here, and the searches took
15 % longer here. At commit eba654e the whole run took 1,305 s and at commit
19fa2bb, with the same runs as eba654e, 1,611 s.

.. list-table:: Characterisation of the central cells, three corners
   :header-rows: 1
   :widths: 30 30 20 20

   * - cell
     - kind of run
     - runs or searches
     - run time (s)
   * - INV_X1
     - delay runs, pin runs, leakage
     - 42, 6, 3
     - 6.7, 1.3, 0.7
   * - TIEHI, TIELO
     - leakage
     - 3 each
     - 0.7, 0.7
   * - DOM_OR2
     - delay runs, pin runs, leakage
     - 133 of 168, 18, 3
     - 101.5, 5.4, 3.6
   * - DOM_OR2
     - setup from a held 0, hold_rising
     - 15 of 30 trials each
     - 10.0, 8.4
   * - DOM_OR2
     - CLK-high and CLK-low widths
     - 6 of 11 and 6 of 9 trials
     - 4.3, 3.7
   * - SDOM_OR2
     - delay runs, pin runs, leakage
     - 111 of 126, 18, 3
     - 317.4, 10.0, 21.5
   * - SDOM_OR2
     - setup from a held 0 and from a held 1, hold_rising, setup_falling,
       hold_falling
     - 27 of 54 trials each
     - 35.4, 33.9, 43.6, 32.5, 31.0
   * - SDOM_OR2
     - CLK-high widths from a rise and a fall, CLK-low width
     - 6 of 10, 11 and 9 trials
     - 8.5, 8.1, 6.2
   * - all
     - ``make lib`` on 2 processes
     - 343 runs, 195 searches of 380 trials
     - 354 s of wall time

The side-state selection left out 35 of DOM_OR2's 168 delay runs and 15 of
SDOM_OR2's 126. A delay run of SDOM_OR2 takes 2.86 s and one of DOM_OR2
0.76 s, each with seven copies of the cell. A search from its own value takes
0.6 s to 1.6 s for its two trials, with the process, the circuit and, for the
kinds that restart, the prefix. The delay runs of SDOM_OR2 are 46 % of the
695 s of run time.

.. list-table:: Kit reference, typ_1p20V_25C
   :header-rows: 1
   :widths: 30 40 30

   * - cell
     - delay runs, pin runs, leakage
     - run time (s)
   * - sg13g2_inv_1
     - 22, 2, 1
     - 5.3, 0.4, 0.3
   * - sg13g2_or4_1
     - 64, 8, 1
     - 62.2, 2.6, 1.6
   * - sg13g2_dfrbpq_1
     - 37 of 42, 6, 1
     - 188.6, 3.7, 13.8
   * - all, on 2 processes
     - 142
     - 143 s of wall time

The kit reference took 143 s against its 2 minutes, from 297 s at commit
eba654e. The smaller grids of OR4 and the flip-flop cut its runs from 195 to
142 and the flip-flop's copies from 12 to 8. The flip-flop's runs take 5.1 s
each, 68 % of the step, and its clear arc is one item of 23 runs and four
prefixes that runs on one worker. The same step run alone outside CI, on the
same code before commit 0d0a2be, on cores 6 and 7 while other work ran on
other cores, took 109 s of wall time and 215 s of run time.

Projection of the second stage
------------------------------

The projection scales the measured run times of SDOM_OR2 and of the kit
flip-flop above to the second-stage cells at three corners. It assumes:

* A run or search of an SDOM cell costs SDOM_OR2's of its kind times the
  ratio of device counts: 20 for SDOM_OR4, 24 for SDOM_OR8, 19 for SDOM_AO21
  and 21 for SDOM_MAJ3, against 18.
* The CLK-rise arc has one side state for each input and one with every input
  high on the OR cells, three on SDOM_AO21 (A·B, C, all) and four on
  SDOM_MAJ3 (each pair, all); the CLK fall one; each input's rise one; seven
  slews each. Every side state runs at the outer two slews and two of them at
  the five between, as on SDOM_OR2, where a single input sets the delay and
  every input high the energy. Each further side state kept adds five runs a
  corner. The leakage run holds no more states than SDOM_OR2's twelve.
* Pin groups: all inputs of an OR cell form one group; the inputs of
  SDOM_AO21 and SDOM_MAJ3 sit in different places of the network, one group
  each. The first pin of a group searches five data kinds at four points, and
  every other pin a one-point search of each kind, plus tables of its own
  for two kinds of five, as SDOM_OR2's B needed. Each cell has three pulse
  widths at two points. Every search starts from its own committed value.
  A search costs 1.145 times its cost at commit eba654e, the ratio of the
  central searches' run time in the two runs.
* CLKBUF_X4 has two arcs, a run costing three of INV_X1's. DFFR_X1 has the
  kit flip-flop's six arc sequences at seven slews with seven loads, its
  clear arc keeping three side states of four as the kit flip-flop does, a
  run costing 7/8 of the kit flip-flop's, and six constraints (setup and hold
  of D at both edges, recovery and removal of RESET_B) at four points, a
  search costing SDOM_OR2's hold_falling search times 32/18.

.. list-table:: Projected run time of the second-stage cells, three corners
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - cell
     - delay runs
     - tables (s)
     - searches
     - constraints (s)
   * - SDOM_OR4
     - 165 of 210
     - 567
     - 177
     - 259
   * - SDOM_OR8
     - 273 of 378
     - 1,110
     - 309
     - 544
   * - SDOM_AO21
     - 132 of 147
     - 435
     - 198
     - 275
   * - SDOM_MAJ3
     - 138 of 168
     - 501
     - 198
     - 305
   * - CLKBUF_X4
     - 42
     - 26
     -
     -
   * - DFFR_X1
     - 111 of 126
     - 546
     - 72
     - 139
   * - all six
     - 861 of 1,071
     - 3,185
     - 954
     - 1,522

With the central cells' 470 s of table runs and 226 s of searches, the
library's characterisation comes to 30.5 minutes of tables and 14.6 minutes
of constraints on 2 cores, against the architecture's 10 and 10. It does not
fit, by 25.1 minutes. The side-state selection saves 746 s of run time, about
6 minutes. The delay runs of the SDOM cells are most of what is left. If the
pins of an OR cell also shared their delay tables after a one-point check at
two slews, the tables would take 26.0 minutes, still 16 minutes over. The
lever left is the SDOM cells' loads and settling: they state a
max_capacitance of 0.108 pF, yet their tables keep the kit's loads of 0.18 pF
and 0.3 pF, which set 7.5 ns between set-up steps and 11 ns of settling after
each edge, and two of seven copies in every run.

Sign-off and the whole run
--------------------------

The sign-off's spec check runs the project's benches, each at the corners and
temperatures of its rows. Their run time in the same ``.ci/run``, from the
times of the files in each run's folder:

.. list-table:: Benches in ``signoff run signoff/warden.toml``
   :header-rows: 1
   :widths: 30 20 25 25

   * - bench
     - runs
     - run time (s)
     - per run (s)
   * - cascade
     - 9
     - 476
     - 52.9
   * - domino_parked
     - 9
     - 210
     - 23.4
   * - domino_holding
     - 9
     - 102
     - 11.3
   * - dom_or2_constraints
     - 3
     - 88
     - 29.2
   * - sdom_or2_constraints
     - 3
     - 49
     - 16.4
   * - domino_cost, domino_delay, domino_keeper
     - 3, 3, 9
     - 12, 6, 5
     - 4.0, 2.1, 0.5

The parked, delay and cost decks now save only the vectors that their
measures read, parked at ``reltol=1e-3``, delay at the default ``trtol`` and a
100 ps largest step, cost at a 10 ps largest step. Every figure of old and new
decks agreed within 0.1 % of VDD, 0.5 ps or 0.1 % of its value, at every corner
and temperature of ``signoff sim`` runs of both on a working copy before
commit 6c66a4c. The cascade deck saves only its measured vectors too and
gained 2.5 % to 4.5 %. Its largest step of 5 ps stays: a 50 ps step cut a run
to about 18 s with every level within 0.006 % of VDD, but moved the printed
time of each dip's lowest point by up to 2.4 ps. The holding deck is
unchanged, since every lever moved a held-0 level by about 0.15 % of VDD.

The second stage adds holding, parked-current and keeper rows for its SDOM
cells, a second simulation of each domino cell's constraints, and more arcs
and cells to the arcs and logic checks. The checks of ``signoff run
signoff/warden.toml`` in this run took 991 s together, on 2 cores in 506 s.
Scaled by device count as above, the holding and parked rows of SDOM_OR8 add
about 416 s, the second simulations of four SDOM cells about 196 s, and the
arcs and logic checks, at three times today's cells, about 630 s. With the
kit reference's 72 s, the sign-off of both configurations would then take
about 20 minutes on 2 cores against 22. With the characterisation projected
above, the kit reference as now and the other steps at their budgets, the
whole run would take about 76 minutes, past the 60 minutes that CI may take.
The second stage needs the levers named above before its cells are drawn.

Later runs
----------

Ten later runs of ``.ci/run``, set up the same way, passed. Commit 624b1aa
differs from 0d0a2be in a message, tests and documents. Commit d4922b6 adds
the hardening benches of doc/hardening.rst to the sign-off, 41595ad only
documents, 1f85cab a sixth copy to the holding bench, and fe8c4ce only
documents. Commit 5fecfb3 adds the fingers of the SDOM generator, the sizing
study with its tests, and the bench that reads the Liberty targets of
SDOM_OR2, whose two rows stand open on signoff/pending. Commit bae8ea8 adds
documents and the study's sixth candidate. During the runs at 624b1aa, 41595ad
and 5fecfb3 other work ran on other cores of the machine, at 5fecfb3 a sizing
run and a review on four of them. The runs at 1f85cab, fe8c4ce and bae8ea8 had
the machine to themselves, and still differ by 21 % in the whole run. Commit
6e353c9 adds the search of each domino cell's CLK-low width at 1 fF, 12
searches at the three corners that took 5.5 s of run time, and the second
simulation of that width at 1 fF. Its run had the machine to itself and took
620 s, about half of every earlier run, with the same verdicts but for the
short trial of DOM_OR2's CLK-low width, whose row stands on signoff/pending.
Its delay runs of SDOM_OR2 took 1.36 s each against 2.04 s at commit 1f85cab,
so the machine itself ran faster. Commit 0fcbfaf gives INV_X1 11 slews and 13
loads, 66 delay runs at the three corners that took 6.2 s of run time against
3.0 s at commit 6e353c9, and adds the bench inv_x1_between, 39 s of run time
over its three runs, to the sign-off. The projection of the second stage moves
by less than its rounding. Commit 0dc0ade differs from 0fcbfaf in the bench's
runner, a check that the arc's tables share one grid, and documents.

.. list-table:: Steps of the later runs, wall time in s
   :header-rows: 1
   :widths: 19 7 7 7 7 7 7 7 7 7 7 9

   * - step
     - 624b1aa
     - d4922b6
     - 41595ad
     - 1f85cab
     - fe8c4ce
     - 5fecfb3
     - bae8ea8
     - 6e353c9
     - 0fcbfaf
     - 0dc0ade
     - budget, central cells
   * - install, layouts, LEF, spacing rule, extraction
     - 17
     - 16
     - 15
     - 15
     - 18
     - 17
     - 17
     - 10
     - 8
     - 8
     - 2 min
   * - pytest
     - 92
     - 93
     - 111
     - 84
     - 101
     - 106
     - 100
     - 57
     - 47
     - 47
     - 1 min
   * - characterisation, three corners
     - 311
     - 333
     - 366
     - 267
     - 314
     - 365
     - 323
     - 172
     - 151
     - 167
     - 3 + 3 min
   * - kit reference, typ_1p20V_25C
     - 122
     - 128
     - 148
     - 96
     - 140
     - 146
     - 128
     - 59
     - 66
     - 68
     - 2 min
   * - block place and route, and its timing
     - 55
     - 54
     - 57
     - 57
     - 58
     - 63
     - 54
     - 24
     - 32
     - 37
     - 1 min
   * - ``signoff run`` of both configurations
     - 626
     - 600
     - 597
     - 582
     - 700
     - 870
     - 742
     - 299
     - 324
     - 386
     - 9 min
   * - whole run
     - 1,223
     - 1,224
     - 1,294
     - 1,101
     - 1,331
     - 1,567
     - 1,364
     - 620
     - 628
     - 714
     - 21 min

At commit 1f85cab the kit reference took 96 s, within its 2 minutes, and the
characterisation 267 s. SDOM_OR2's 111 delay runs took 2.04 s each there,
against 2.86 s at commit 0d0a2be.

The hardening benches ran at typ_1p20V_25C only, as stretch rows. In the run
at commit 1f85cab dom_or2_charge took 20.6 s, sdom_or2_charge 37.9 s,
dom_or2_noise 4.9 s and sdom_or2_noise 10.1 s, 74 s of run time together.
The holding bench with its sixth copy took 152.8 s over its nine runs, 17.0 s
a run, against 12.2 s with five copies at commit d4922b6, and the cascade
bench 443 s.
