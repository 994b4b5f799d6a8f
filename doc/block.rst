Central-stage block
===================

The block ``warden_central`` is a four-input domino OR, y = a + b + c + d,
with a signal that marks each evaluation. It uses every central row cell, is
placed and routed by OpenROAD-flow-scripts with the platform overlay of
``block/``, goes to signoff as ``[routed]``, and is timed at the three corners
by the project's own OpenSTA script.

Design
------

The netlist ``block/designs/src/warden_central/warden_central.v`` is
structural, with central cells only, and the flow places it as written without
synthesis.

.. list-table:: Instances
   :header-rows: 1
   :widths: 16 14 70

   * - instance
     - cell
     - connections
   * - u_clock
     - INV_X1
     - A = clk, Y = clock_domino
   * - u_or_ab
     - DOM_OR2
     - A = a, B = b, CLK = clock_domino, Y = or_ab
   * - u_or_cd
     - DOM_OR2
     - A = c, B = d, CLK = clock_domino, Y = or_cd
   * - u_or_abcd
     - SDOM_OR2
     - A = or_ab, B = or_cd, CLK = clock_domino, Y = y
   * - u_tie_high
     - TIEHI
     - Y = high
   * - u_tie_low
     - TIELO
     - Y = low
   * - u_ready
     - DOM_OR2
     - A = high, B = low, CLK = clock_domino, Y = ready

.. list-table:: Ports
   :header-rows: 1
   :widths: 12 12 76

   * - port
     - direction
     - function
   * - clk
     - input
     - Clock. While clk is high the domino clock is low and every stage
       precharges. While clk is low the stages evaluate.
   * - a, b, c, d
     - input
     - Data. They change only while clk is high, after the domino clock has
       fallen.
   * - y
     - output
     - a + b + c + d, valid from the evaluation and held by SDOM_OR2 through
       the next precharge.
   * - ready
     - output
     - High one DOM_OR2 delay after each evaluation starts, low in precharge.

DOM_OR2 feeding SDOM_OR2 on the same clock is a legal cascade. SDOM_OR2 is a
latch that is open while the domino clock is high, and the DOM outputs are its
late data. TIELO ties the unused input of u_ready, and TIEHI holds its other
input at 1, so u_ready follows the domino clock through one evaluation delay.

Constraints
-----------

``block/designs/warden_sg13g2/warden_central/constraint.sdc`` sets a clock of
8 ns with a duty cycle of one half on clk. The data inputs are launched by the
rise of clk with an input delay of 0.6 ns to 2.0 ns, so they fall and rise in
precharge. The outputs have an output delay of 1.0 ns at most and 0 at least,
and a load of 10 fF. Inputs have a transition of 0.1 ns and clk one of
0.05 ns.

Platform overlay
----------------

``make block`` runs the flow's own Makefile in ``$FLOW_HOME`` with
``PLATFORM_HOME`` and ``DESIGN_HOME`` pointing into ``block/`` and its work in
``build/block``. The overlay takes the kit's technology LEF and KLayout layer
map from ``$PDK_ROOT`` and the library's views as just built.

.. list-table:: Platform block/platforms/warden_sg13g2
   :header-rows: 1
   :widths: 20 80

   * - file
     - sets
   * - config.mk
     - The kit's technology LEF, the LEF of WardenSite and of every cell from
       ``build/lef``, their GDS from ``build/gds``, and the committed Liberty
       of ``lib/`` at the typical, slow and fast corners. FILL_X1, FILL_X2 and
       FILL_X4 are the fillers, TAP the tap cell, TIEHI and TIELO the tie
       cells, WardenSite the placement site, Metal2 to Metal5 the routing
       layers. The kit's KLayout technology and layer map write the GDS, and
       the stock IHP platform's OpenRCX rules write the parasitics.
   * - make_tracks.tcl
     - Tracks on Metal1 to Metal5 at the row template's grid, y = 0.42·k and
       x = 0.24 + 0.48·k.
   * - pdn.tcl
     - Metal1 follow-pins 0.44 µm wide on every rail at the 5.04 µm row pitch,
       Metal4 straps 1.2 µm wide at a 9.6 µm pitch, and a ring on Metal4 and
       Metal5 whose Metal5 sides are the block's VDD and VSS pins.
   * - tapcell.tcl
     - TAP at both ends of every row. Every cell ties its own wells, so no
       tap is needed inside a row.
   * - fastroute.tcl
     - A layer adjustment of 0.3 on Metal2 to Metal5.
   * - setRC.tcl
     - The stock IHP platform's per-layer values, for estimates before
       extraction.

The design's ``config.mk`` gives the netlist as ``SYNTH_NETLIST_FILES``, so
Yosys does not map it again, and fixes the die at 34.56 µm by 40.32 µm with a
core of four rows of 40 sites, 19.2 µm by 20.16 µm. The core's corner lies on
the site and track grid, since the floorplan snaps it to the row height.

The central stage has no buffer and no diode. The flow's resizer stops on
"no buffers found" (RSZ-0022) and its clock tree builder on "no clock buffer
candidates" (RSZ-0110). The design therefore sets ``DONT_BUFFER_PORTS``,
``REMOVE_ABC_BUFFERS`` and the flow's skips of tie repair, incremental repair,
repair after the clock tree, last-gasp repair and antenna repair.
``fixed_netlist.tcl``, sourced before resizing and before the clock tree,
replaces ``repair_design``, ``repair_clock_inverters`` and
``clock_tree_synthesis`` by a message. The domino clock is one INV_X1 on four
CLK pins and needs no tree. The antenna check after detailed routing
found no violation in ``make block`` in CI at commit f4614ae.

Results
-------

The figures below come from ``.ci/run`` at commit f4614ae on 2 cores.
``make block`` took 61 s there, against the architecture's 6 minutes for place
and route, and the flow's own log gives 10 s to its steps.

.. list-table:: Cells of the routed block
   :header-rows: 1
   :widths: 30 20 50

   * - cell
     - count
     - placed by
   * - DOM_OR2
     - 3
     - the netlist
   * - SDOM_OR2
     - 1
     - the netlist
   * - INV_X1, TIEHI, TIELO
     - 1 each
     - the netlist
   * - TAP
     - 8
     - tapcell, at both ends of four rows
   * - FILL_X4, FILL_X2, FILL_X1
     - 20, 4, 4
     - the filler step

The 43 instances cover 165 µm² of the 387 µm² core, 43 %. The detailed router
left no violation, with 150 µm of signal wire and 40 vias. ``signoff run
signoff/warden.toml`` passed routed with its 11 items: each of the nine row
cells used as now drawn, the kit's KLayout DRC with no violation, and LVS with
45 devices matching.

Timing
------

``make block-timing`` runs ``python3 -m warden.timing``. For each corner it
runs ``block/timing.tcl`` in OpenSTA with that corner's Liberty, the routed
netlist ``6_final.v``, the SDC and the flow's ``6_final.spef``, with
propagated clocks. The flow writes one parasitics file, at the RC values of
the stock rules, and all three corners read it. The script prints every check
path, OpenSTA's pulse-width report, the clock arrivals and slews at every
domino CLK pin, and the falling arrivals at every domino input.
``warden/timing.py`` reads that output strictly, adds the checks that OpenSTA
does not make, and writes ``build/block_timing/report.txt``.

.. list-table:: Checks
   :header-rows: 1
   :widths: 30 18 52

   * - check
     - made by
     - where
   * - setup_rising and hold_rising of a falling input
     - OpenSTA
     - DOM_OR2 A and B
   * - setup_rising, hold_rising, setup_falling and hold_falling
     - OpenSTA, as latch checks and holds
     - SDOM_OR2 A and B
   * - min_pulse_width, high and low
     - OpenSTA
     - SDOM_OR2 CLK
   * - min_pulse_width, high and low
     - warden/timing.py
     - DOM_OR2 and SDOM_OR2 CLK, from the clock arrivals, with the table
       read at the greater slew of either edge
   * - output setup and hold
     - OpenSTA
     - y and ready
   * - domino rule
     - warden/timing.py
     - every DOM_OR2 and SDOM_OR2 input

The domino rule asks that the earliest falling arrival at an input come no
earlier than the latest fall of the domino clock at the cell's CLK, and the
latest falling arrival no later than the earliest next rise less the pin's
setup_rising. The setup is taken at the greatest value of its table over the
slews at the pin and at CLK. An input driven by TIEHI or TIELO is listed as
constant. Any other input without a falling arrival is an error.

The run fails on a negative slack of any check at any corner. A missing
corner, Liberty file, netlist, SDC or parasitics file, a net without
parasitics, an OpenSTA warning other than the known Warning 1113, a line of
OpenSTA's output that it does not read, and a report that ends early are
errors. Where OpenSTA gives a pulse width too, the computed width must agree
with it within 1 ps.

.. list-table:: Worst slack of each check kind in ns, make block-timing in .ci/run at commit f4614ae
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - check kind
     - where
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - setup at the rise of CLK, data falling
     - u_or_cd/A
     - 2.115
     - 2.168
     - 2.078
   * - hold at the rise of CLK, data falling
     - u_or_abcd/B
     - 3.890
     - 3.825
     - 3.925
   * - hold at the fall of CLK, data rising
     - u_or_abcd/A
     - 0.689
     - 0.730
     - 0.663
   * - latch setup, data falling and rising
     - u_or_abcd/B
     - 0.000
     - 0.000
     - 0.000
   * - min_pulse_width high, OpenSTA
     - u_or_abcd/CLK
     - 2.168
     - 0.979
     - 2.712
   * - min_pulse_width high, computed
     - u_or_ab/CLK
     - 1.792
     - 0.602
     - 2.548
   * - min_pulse_width low, OpenSTA and computed
     - u_or_abcd/CLK
     - 3.817
     - 3.721
     - 3.876
   * - output setup, y rising
     - y
     - 2.494
     - 2.225
     - 2.655
   * - output hold, ready falling
     - ready
     - 0.196
     - 0.302
     - 0.139
   * - domino rule
     - u_or_abcd/A
     - 0.104
     - 0.166
     - 0.070

Every check passed at the three corners. The latch setups read 0 because
OpenSTA lets u_or_abcd borrow, its inputs arriving while the latch it models
is open. The closest check is
the domino rule at u_or_abcd/A at the fast corner, where or_ab falls 70 ps
after the domino clock. The tightest pulse width is DOM_OR2's evaluation at
the slow corner, 3.99 ns against 3.38 ns required at 0.3 pF. The report in
``build/block_timing/report.txt`` also gives the window of every domino
input, and lists u_ready's inputs as constant.

OpenSTA does not check min_pulse_width on DOM_OR2, which Liberty describes as
a combinational cell, so the row ``library:check:dom_or2_pulse_width`` of
signoff/pending stays open with a reason that starts with ``tool:``. It times
SDOM_OR2's setup_rising of a falling input as a latch setup that reads 0 while
the latch borrows and goes negative once the fall comes too late. It also
times a rise of DOM_OR2's Y from a rise of A while CLK is low, which the cell
cannot make, as a hold at SDOM_OR2's input. That path only makes the hold
slack at u_or_abcd smaller.

Cascade bench
-------------

``benches/domino/cascade.sp`` is signoff's bench ``cascade``. It holds the
block's cascade on the extracted cells, INV_X1 making the domino clock for
u_or_ab, u_or_cd, u_or_abcd and u_ready, with an INV_X1 fanout and 1 fF on Y,
in three copies. In two, a or c rises in precharge and stays high, so Y
rises in one evaluation and is held through the next, where SDOM_OR2 sees both
DOM outputs low until they evaluate. In the third every input stays low. A
fourth copy drives one SDOM_OR2 from another on the same clock, the first
holding 1 with its input staying 1.

.. list-table:: Cascade rows, % of VDD, signoff run in .ci/run at commit f4614ae
   :header-rows: 1
   :widths: 26 14 30 30

   * - row
     - limit
     - worst
     - greatest
   * - cascade_dip
     - at least 50
     - 58.17 at typ_1p20V_25C, 25 °C
     - 61.34 at fast_1p32V_m40C, 125 °C
   * - cascade_held0
     - at most 10
     - 5.88 at fast_1p32V_m40C, 125 °C
     - 4.21 at slow_1p08V_125C, −40 °C (least)
   * - cascade_first_eval
     - at least 90
     - 99.996 at slow_1p08V_125C, 125 °C
     - 99.999 at fast_1p32V_m40C, −40 °C
   * - sdom_cascade_dip
     - at least 50
     - 93.03 at fast_1p32V_m40C, 25 °C
     - 93.33 at fast_1p32V_m40C, 125 °C
   * - cascade_fanout_rise
     - printed
     - 4.35 at fast_1p32V_m40C, 125 °C (greatest)
     - 1.67 at slow_1p08V_125C, 125 °C (least)

Each row is judged at every corner at −40 °C, 25 °C and 125 °C. The lowest
point of the dip lies 239 ps after the domino clock's rise at typ, while the
DOM outputs are still rising, and Y stays above 99.5 % of VDD through the
precharge before it (a run on the work tree before commit e515f57, with the
waveforms written out). On the schematic netlists the same bench dips to
48.25 % of VDD at tt and 48.98 % at ss (``signoff sim ... --schematic`` on
the work tree before commit e515f57). The extracted SDOM_OR2 holds 4.34 fF of
wiring capacitance on the pieces of Y, which the schematic lacks (the netlist
of ``make extract`` at commit f3c3137, whose layouts this change leaves as
they are). That capacitance is the likely reason, so the margin rests on the
layout, and a change that trims Y's capacitance must run this bench again. At
slow_1p08V_125C at −40 °C ngspice finds the operating point only by its
transient fallback, which signoff notes. The bench runs two evaluations with
the function at 0 before the rise, so the state left by that point is gone
before anything is measured.

The routed wires of the block are not in the bench. A trial with 2 fF on
or_ab, or_cd and y and 4 fF on the domino clock, on the work tree before
commit e515f57, raised the lowest dip at tt −40 °C from 58.33 % to 58.78 % of
VDD. The capacitance on y, which slows its fall, is the likely reason. The
wires were not tried one at a time.

Tests
-----

``tests/test_block_timing.py`` runs OpenSTA on the small netlists of
``tests/cases/block_timing``, with parasitics that ``tests/spef_cases.py``
writes when the tests run. A setup of DOM_OR2, a hold and a late fall
of SDOM_OR2, and the four pulse widths each fail 1 ps past their limit and pass
1 ps inside it, and a fall 1 ps inside evaluation breaks the domino rule
alone. On crafted reports a slack of exactly 0 passes and one 1 fs below
fails, and the worst of two unequal figures is taken in both orders. A
missing corner, a missing parasitics file, a truncated run and six garbled
reports fail. The computed pulse widths equal OpenSTA's on SDOM_OR2 within
1 ps with clk high for 3 ns of 8, where a swapped edge would be 2 ns off.
``tests/test_bench_decks.py`` runs the cascade deck with its cells replaced
by sources, so that each figure is checked against known waveforms.
