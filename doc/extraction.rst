RC extraction
=============

Both sign-off cells, dsm_ota1 and dsm_comparator, are signed off on RC
netlists that arrtune makes from their layouts (``parasitics = "rc"`` and
``extracted = "build/rc/CELL.spice"`` in the sign-off configuration). This
page says how the netlists are made, how far they agree with signoff's own
full RC netlist, and what they cost. Every figure names the run that made it;
all runs were made on 2026-12-22 on the layouts of the commit that added this
page, at one thread per ngspice run.

How the netlist is made
-----------------------

``make`` (or ``make rc``) runs two steps for each cell:

1. ``layout/extract_rc.tcl`` reads build/layout/CELL.gds into Magic, flattens
   it and extracts it twice: once without resistance, which gives the wire
   capacitance between nets (build/rc/CELL/cap.spice), and once with Magic's
   resistance extraction (``extresist`` with no simplification, threshold 0,
   tolerance 1e-6), which gives each net's resistor network
   (build/rc/CELL/full.spice).
2. ``bin/arrtune rc CELL`` (lib/arrtune/rc.tcl) joins and reduces them into
   build/rc/CELL.spice, and writes the same network unreduced into
   build/rc/CELL/unreduced.spice for the comparison test.

The capacitance. Magic's resistance extraction gives each tile of a net a
capacitance to the substrate only, so a netlist that keeps those tile
capacitors loses the coupling between nets. On dsm_comparator, Magic's own RC
netlist with tile capacitors gave a kickback of 3.78 mV at tt, 27 C against
2.29 mV on signoff's netlist (``signoff sim`` of comparator_kickback with
``extracted`` set to Magic's file), because signoff takes the capacitance from
the extraction without resistance. arrtune does the same: each capacitor
between two nets of cap.spice is split into four equal parts between the four
nodes of each net that hold the most tile capacitance. All of Magic's wire
capacitance is kept: 2768.0 fF in dsm_ota1 and 83.1 fF in dsm_comparator, the
figures that signoff's pex check reports for both its netlist and arrtune's.

The reduction keeps every port, every device terminal and every node that
carries a capacitor as a node of its own, and then:

- merges resistors in parallel (exact);
- joins the two ends of a resistor under 1 ohm unless both ends are kept
  nodes; the resistance between two kept nodes falls by at most the sum of
  the joined resistors on the path between them;
- eliminates every other node with at most 20 resistors, fewest first, by the
  star-mesh transform, which is exact for a network of resistors: a dangling
  resistor goes, a chain merges to its sum, a star of three becomes a
  triangle;
- removes a resistor that an elimination makes or grows when a path of two
  other resistors between its ends is under 1 % of its value;
- refuses a resistor network that joins two ports.

No capacitor moves in the reduction, because every node with a capacitor is
kept. tests/rc.test holds the cases: a chain of three resistors merges to their
sum, a node with a capacitor or a device terminal is kept, two parallel
resistors merge to their parallel value, a star of three gives the triangle of
the hand calculation, the reduced 3 x 3 mesh keeps the resistance between its
four corners against a second calculation by Gaussian elimination, a resistor
just under and just over 1 ohm, a shadowed resistor just past and just inside
the path fraction, a network that joins two ports is refused, a garbled line
and a missing file fail, and the capacitance is placed on the anchors with the
most tile capacitance in both orders.

Magic's own controls
--------------------

Before the reduction was written, Magic's controls of the resistance
extraction were tried on dsm_ota1 (one Magic run each of the flattened
layout, counted in Magic's netlist before any processing):

.. list-table::
   :header-rows: 1

   * - extresist settings
     - Resistors
   * - simplify off, tolerance 1e-6, threshold 0 (signoff's)
     - 124,007
   * - simplify on, tolerance 1, 10 or 100, threshold 0
     - 124,007
   * - simplify on, tolerance 1e-6, threshold 1
     - 100,499
   * - simplify on, tolerance 1, threshold 10
     - 92,798

Neither control brings the network near the few thousand nodes that the
device terminals need, so the reduction does the work and Magic runs with
signoff's settings. Magic's network is a sparse mesh of 124,015 resistors on
76,085 nodes; signoff's full netlist holds the same network with its bare
nodes eliminated, 178,175 resistors on 6,447 nodes in dense cliques.

Comparison
----------

Each bench of both cells at tt, 27 C and at the slowest of the nine points
(ss at 125 C for the OTA, whose unity-gain frequency is lowest there; ss at
-40 C for the comparator, whose delay is longest there), on three netlists:

- capacitance only: signoff's extraction with ``parasitics = "c"``, run by
  ``signoff sim`` with a copy of the configuration that has no
  ``parasitics`` and no ``extracted`` key;
- full RC: signoff's own RC netlist, run by ``signoff sim`` with
  ``parasitics = "rc"`` and no ``extracted`` key (the netlist of
  ``signoff extract``);
- reduced RC: arrtune's build/rc/CELL.spice, run by ``signoff sim`` with the
  configuration as committed.

Each was ``signoff sim CONFIG BENCH --corner C --at temp=T --samples 0``, so
the comparator runs carry no mismatch. The capacitance-only and the reduced
runs used the decks with ``.option klu``; the full runs used the decks before
it (ngspice's default solver), whose figures agree with KLU's to five digits
on the reduced netlist (section Solver and tolerances).

.. list-table:: ota1_ac
   :header-rows: 1

   * - Point
     - Netlist
     - Gain (dB)
     - Unity-gain frequency (MHz)
     - Phase margin (degrees)
   * - tt, 27 C
     - capacitance only
     - 55.751
     - 34.154
     - 57.173
   * - tt, 27 C
     - full RC
     - 55.778
     - 33.892
     - 57.185
   * - tt, 27 C
     - reduced RC
     - 55.792
     - 33.961
     - 57.181
   * - ss, 125 C
     - capacitance only
     - 54.935
     - 30.578
     - 55.932
   * - ss, 125 C
     - full RC
     - 54.946
     - 30.368
     - 55.930
   * - ss, 125 C
     - reduced RC
     - 54.958
     - 30.422
     - 55.926

.. list-table:: comparator and comparator_kickback
   :header-rows: 1

   * - Point
     - Netlist
     - Offset (mV)
     - Delay (ns)
     - Kickback (mV)
   * - tt, 27 C
     - capacitance only
     - -0.25
     - 5.741
     - 2.295
   * - tt, 27 C
     - full RC
     - -0.25
     - 5.994
     - 2.293
   * - tt, 27 C
     - reduced RC
     - -0.25
     - 5.994
     - 2.292
   * - ss, -40 C
     - capacitance only
     - 0.25
     - 28.255
     - 1.921
   * - ss, -40 C
     - full RC
     - 0.25
     - 28.681
     - 1.913
   * - ss, -40 C
     - reduced RC
     - 0.25
     - 28.681
     - 1.916

The reduced netlist against the full one, with the project's tolerances:

.. list-table::
   :header-rows: 1

   * - Figure
     - Tolerance
     - tt, 27 C
     - slowest point
   * - OTA gain
     - 0.1 dB (1.16 % in V/V)
     - +0.014 dB (0.16 %)
     - +0.012 dB (0.14 %)
   * - Unity-gain frequency
     - 1 %
     - +0.21 %
     - +0.18 %
   * - Phase margin
     - 1 %
     - -0.01 %
     - -0.01 %
   * - Comparator offset
     - 0.25 mV, the bench's resolution
     - 0
     - 0
   * - Delay
     - 2 %
     - +0.005 %
     - 0.000 %
   * - Kickback
     - 5 %
     - -0.03 %
     - +0.14 %

All figures are inside the tolerances. The full RC run of ota1_ac at tt,
27 C was stopped by signoff at 30 minutes; its figures come from the same
deck rerun by ngspice alone in signoff's run folder, with no time-out, which
took 2,022 s of analysis. The reduced comparator figures at ss,
-40 C come from a run with the default solver (the KLU run was made at tt
only); at tt the two solvers gave the same figures.

The test that stays in CI, tests/extraction.test, runs every bench of both
cells at tt, 27 C on the reduced netlist and on build/rc/CELL/unreduced.spice
(Magic's whole resistor network with the same capacitors, before the
reduction) and holds them to the same tolerances. It cannot run signoff's full
netlist: one ota1_ac run on it took 1,287 s of analysis at ss, 125 C and
2,022 s at tt, 27 C. In its first run (on the working tree before the
commit) the
reduced and unreduced netlists agreed to 0.014 dB, 0.21 %, 0.01 %, 0 mV,
0.007 % and 0.013 %.

Solver and tolerances
---------------------

The reduced netlist keeps each device terminal as a node, 4,681 nodes in
dsm_ota1, and ngspice's default solver spends most of a run on them. KLU
(``.option klu``, now in the three decks) was tried against it on the reduced
netlists at tt, 27 C:

.. list-table::
   :header-rows: 1

   * - Bench, reduced netlist
     - Default solver (s)
     - KLU (s)
     - Figures
   * - ota1_ac
     - 48.5
     - 10.9
     - the same to five digits
   * - comparator, 108 cycles
     - 15.5
     - 6.7
     - the same to five digits
   * - comparator_kickback, 8 cycles
     - 7.0
     - 3.7
     - the same to five digits

The times are ngspice's total analysis time from the run logs of
``signoff sim`` (runs red3 and klu3 of 2026-12-22, while up to eight other
runs shared the machine). KLU did not finish on signoff's full netlist in an
earlier review, whose dense cliques fill its factors; on the sparse reduced
netlist it is two to four times faster.

The comparator deck keeps reltol = 1e-5: at 1e-4 it took 6.4 s instead of
6.7 s (run klu4, tt, 27 C) and moved the delay by 0.07 %, a saving too small
to keep a looser figure. ota1_ac is a small-signal analysis with no time step.

Cost
----

.. list-table::
   :header-rows: 1

   * - Cell, netlist
     - Resistors
     - Nodes
     - Analysis CPU per run at tt, 27 C (s)
     - Per cycle (s)
   * - dsm_ota1, capacitance only
     - 0
     - 23
     - 1.5 (ota1_ac, KLU)
     -
   * - dsm_ota1, full RC (signoff)
     - 178,175
     - 6,447
     - 2,022 (1,287 at ss, 125 C), default solver
     -
   * - dsm_ota1, Magic unreduced
     - 124,015
     - 76,085
     - 113 (KLU)
     -
   * - dsm_ota1, reduced RC
     - 20,349
     - 4,681
     - 10.9 (KLU)
     -
   * - dsm_comparator, capacitance only
     - 0
     - 18
     - 3.4 (comparator, KLU)
     - 0.031
   * - dsm_comparator, full RC (signoff)
     - 1,282
     - 210
     - 30.3, default solver
     - 0.28
   * - dsm_comparator, Magic unreduced
     - 3,260
     - 2,099
     - 31.6 (KLU)
     - 0.29
   * - dsm_comparator, reduced RC
     - 492
     - 183
     - 6.7 (KLU)
     - 0.062

The unreduced figures come from the first run of tests/extraction.test, with
six runs in parallel.

Estimate for the front end and the modulator. A transient of OTA1 in its
clocked SC CMFB bench (benches/ota1_cmfb_tran.sp cut to 1 us, eight cycles of
8 MHz at a 1 ns maximum step, KLU) took 0.62 s of analysis on the schematic,
0.078 s per cycle, and 105.9 s on the reduced RC netlist, 13.2 s per cycle
(run of 2026-12-22 in a scratch folder, next to the signoff runs above). The
front end is OTA1 with its switches and capacitor arrays, so its bench will
cost at least OTA1's 13 s per cycle at RC, some 660 times the target of
0.02 s; the modulator
adds OTA2, the comparator (0.062 s per cycle alone at RC) and the clock
generator, against the target of 0.10 s, so at least 13 s per cycle, some 130 times that
target. Both targets are missed by this estimate. The same bench on
signoff's netlist with wire capacitance alone, which has the 1,337 fingers
as devices on 23 nets, took 16.5 s, 2.06 s per cycle. So the gap has two
parts: the fingers, each a BSIM4 device of its own where the schematic has
26, cost some 26 times the schematic, and the 4,681 nodes that keep each
finger's terminals apart cost some 6 times more. It is listed
in signoff/pending as arrtune:extraction:cpu_per_cycle. Joining every
resistor under 100 ohm, terminals too, still leaves 2,134 nodes in dsm_ota1,
because each finger's gate hangs on some hundreds of ohms of poly; the front
end's benches need a netlist with fewer devices as well as fewer nodes, and a
comparison like the one above that shows it changes no figure.

CI time. ``.ci/run`` on a clean clone with an empty home took 668 s on 8 cores
on the commit that brought in the RC netlists (build 113 s, sign-off and tests
554 s), and 1,399 s held to two cores with ``taskset -c 0,1`` on the commit
after it, which changed only notes (build 148 s, signoff's spec check 924 s,
the six runs of tests/extraction.test 192 s). Before the RC netlists it took 567 s held to two
cores. Both runs ended with 237 passed, 0 failed.
