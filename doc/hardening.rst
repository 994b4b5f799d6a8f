Hardening studies
=================

Three studies measure how much disturbance DOM_OR2 and SDOM_OR2 tolerate:
the critical charge of each node that can flip Y, the unity noise gain of the
inputs together, and the noise-immunity curve of one input. Each is a command
bench of signoff/warden.toml, written in ``warden/hardening/``, that builds its
own decks around the extracted cell that signoff hands it, runs ngspice with
one thread a run, and prints its figures. A failure is always Y crossing 50 %
of VDD when it must not.

.. list-table:: Benches
   :header-rows: 1
   :widths: 24 40 36

   * - bench
     - command
     - figures
   * - dom_or2_charge, sdom_or2_charge
     - ``python3 -m warden.hardening.charge CELL``
     - critical charge of each node and state, in fC
   * - dom_or2_noise, sdom_or2_noise
     - ``python3 -m warden.hardening.noise CELL --width 100``
     - UNG, Y's peak under 30 ps pulses, the 100 ps point of the curve
   * - dom_or2_noise_curve, sdom_or2_noise_curve
     - ``python3 -m warden.hardening.noise CELL``
     - UNG, the 30 ps peak, the whole curve and ANTE

CI prints the rows of the first two pairs at typ_1p20V_25C as stretch rows,
which gate nothing, so that every later sizing shows its figures beside its
delays. No row uses the curve benches, so signoff runs them only when asked.
``make hardening`` runs the charge and curve benches with ``signoff sim`` at
the three corners and at -40, 25 and 125 °C, and writes
doc/results/hardening.rst, whose first line names the commit that made it.

Critical charge
---------------

A double-exponential current strikes one node, with a rise time constant of
5 ps and a fall time constant of 50 ps. It is ngspice's ``exp()`` source of
amplitude Q / 45 ps, whose integral is the charge Q. A bisection on Q from 0 to
200 fC in twelve halvings, 0.05 fC apart, finds the least charge after which Y
crosses 50 % of VDD within 2 ns. Each trial first checks that Y is within 10 %
of VDD of its held level at the strike. The top of 200 fC flips every node at
every corner, and a node that it does not flip stops the bench.

.. list-table:: Nodes and states
   :header-rows: 1
   :widths: 26 44 30

   * - node
     - state
     - cells
   * - N_DYN, pulled down
     - evaluation with every input low, Y at 0
     - both
   * - N_FOOT, pulled down
     - evaluation with every input low, Y at 0
     - both
   * - Y held at 0, pulled up
     - evaluation with every input low
     - both
   * - Y held at 1, pulled down
     - evaluation with A high
     - both
   * - Y held at 0 and at 1
     - precharge, 2 ns after CLK falls
     - SDOM_OR2
   * - Y held at 0 and at 1
     - CLK parked low for 297 ns
     - SDOM_OR2

N_FOOT is struck downward. Below VSS it opens the pull-down network, whose
gates are low, onto N_DYN. Pushed up, it only reverse-biases that network and,
on SDOM_OR2, lifts a held 0 through MNO and MN5 against the footers. Both
directions were run in probes on a working copy before commit 98cb440:
DOM_OR2's N_FOOT held at 200 fC pushed up at all three corners, and
SDOM_OR2's flipped at 172 fC against 92 fC pulled down at typ_1p20V_25C.

ngspice places no time point at the start of an ``exp()`` source and at first
stepped over the strike. A quiet pwl source with a corner every 5 ps for the
300 ps after the strike now bounds the step there. In the same probes at
typ_1p20V_25C this matched a 1 ps step within 0.05 fC on all twelve nodes and
states. The parked strikes come 297 ns after CLK falls, and at typ_1p20V_25C
and 125 °C a park of 10 µs gave the same verdicts 0.4 fC on either side of the
300 ns figures.

Magic's extraction holds no substrate network, and signoff takes the taps as
wires. Critical charge is therefore a circuit figure of the node's
capacitance and of the keeper's and the driver's restoring current. The guard
rings' effect on charge collection is not simulated. The report gives, beside
each dynamic node, its largest distance to the opposite tap from the spacing
rule's report, and Y is not a dynamic net of that rule.

Unity noise gain
----------------

With CLK high after a precharge with every input low, A and B rise together
on one source from 0 to VDD over 2 µs, sampled at 600 points. UNG is the input
level where the gain from the inputs to Y first reaches 1, interpolated
between the two sampled gains around it. In probes on a working copy before
commit 98cb440, on DOM_OR2 at typ_1p20V_25C a 20 ns ramp read UNG 20 mV high,
and slowing the ramp from 1.28 µs to 5 µs moved it by 0.3 mV. The sweep
integrates with gear, since the trapezoidal rule rang on SDOM_OR2 at
fast_1p32V_m40C and -40 °C with Y starting 3 mV below 0. The ramp starts
at 20 ns, later than the pulses at 2 ns, because Y may still recover from the
rise of CLK at 2 ns. On SDOM_OR2 with MN4 in two fingers at
slow_1p08V_125C and 25 °C, Y stood 2.45 mV below VSS at 2 ns and the first
step of the sweep read a gain of 1.36. On today's SDOM_OR2 the later start moved
UNG by at most 0.1 mV, in ``make sizing-study`` at a working copy of commit
c694638, and ``.ci/run`` at commit 5fecfb3 printed DOM_OR2's UNG at
typ_1p20V_25C as 0.5793 V, against 0.579 V in the results.

The thesis's form, equal 30 ps pulses of VDD on every input, never reaches
unity gain on either cell, so it is reported as Y's peak.

Noise immunity
--------------

A pulse on A, with B low, in evaluation with Y at 0, has 10 ps edges, and its
width is taken at half its amplitude. For each width, a bisection in nine
halvings from 0 to 5 VDD, about 12 mV apart at typ_1p20V_25C, finds the least
amplitude after which Y crosses 50 % of VDD within 1 ns of the pulse's end.
The widths are 100, 150, 200, 300, 400, 700, 1000 and 2000 ps. A width whose
top does not flip Y stops the bench.

The curve starts at 100 ps, not at 50 ps. In the same probes, SDOM_OR2
flipped in 50 ps only at 4.0 VDD at typ_1p20V_25C, and at slow_1p08V_125C no
amplitude up to 6 VDD flipped either cell. The footer stack, not the
overdrive of A, limits how fast N_DYN falls. No coupled noise
reaches such levels, so any point above 2 VDD means that the width cannot
flip the cell in practice.

ANTE, the average noise threshold energy, is the mean over the K widths of the
curve of the amplitude squared times the width:

.. math::

   \mathrm{ANTE} = \frac{1}{K} \sum_{k=1}^{K} V_k^2 \, T_k

in V²·ns, with V_k the least amplitude that flips Y at width T_k.

Second calculations
-------------------

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - figure
     - second calculation
     - test
   * - critical charge
     - The same strike source, decks and bisection on a 20 fF capacitor
       held at a rail through 1 TΩ give 12.006 fC against C·VDD/2 = 12 fC,
       for a held 0 and a held 1. On a kit NMOS gate of 10 µm by 1 µm, the
       bench's charge matches the charge that a slow ramp takes to VDD/2.
     - test_plain_capacitor_flips_at_half_its_charge_at_vdd,
       test_kit_gate_flips_at_the_charge_a_slow_ramp_takes_to_half_of_vdd
   * - UNG
     - On DOM_OR2's schematic at tt, the swept UNG, 0.5790 V, against the
       unity-gain point of ngspice's DC transfer curve of the cell in the
       same state, 0.5788 V, within 3 %.
     - test_swept_unity_gain_matches_the_dc_transfer_curve
   * - ANTE
     - Three unequal points, in both orders, against the sum written out in
       the test.
     - test_ante_is_the_mean_of_amplitude_squared_times_width

A doubled source amplitude or a moved 50 % limit fails the capacitor and the
gate tests. The gain calculation's own test, on a square law whose gain
reaches 1 at exactly 0.5 V, would read 0.25 V with a doubled gain.

Results
-------

doc/results/hardening.rst holds every figure at the three corners and three
temperatures, as ``make hardening`` wrote it at commit 98cb440. The sign-off
in ``.ci/run`` at commit d4922b6 printed the same figures in its sixteen
stretch rows. At typ_1p20V_25C and 25 °C:

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - figure
     - DOM_OR2
     - SDOM_OR2
   * - critical charge of N_DYN in evaluation (fC)
     - 13.96
     - 15.62
   * - critical charge of Y held at 1 in precharge (fC)
     -
     - 13.72
   * - UNG (V)
     - 0.579
     - 0.599
   * - Y's peak under 30 ps pulses of VDD (V)
     - 0.027
     - 0.059
   * - least amplitude of a 100 ps pulse on A (V)
     - 1.066
     - 1.418
   * - ANTE (V²·ns)
     - 0.312
     - 0.357

The least critical charge of any node is that of SDOM_OR2's Y held at 1 in
precharge or parked, 10.60 fC at slow_1p08V_125C and 25 °C. N_DYN of DOM_OR2
follows at 11.62 fC at slow_1p08V_125C and 125 °C. N_FOOT takes five to eight
times N_DYN's charge, since the on footers restore it. At typ_1p20V_25C a
100 ps pulse on SDOM_OR2's A must swing 0.35 V further than on DOM_OR2's to
flip Y, and SDOM_OR2's UNG lies 18 mV to 28 mV above DOM_OR2's at every
corner and temperature.
