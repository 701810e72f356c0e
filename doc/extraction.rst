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
  nodes, and the two ends of a resistor under the cell's join setting
  (``join_ohm``) even when both are kept nodes; the resistance between two
  kept nodes falls by at most the sum of the joined resistors on the path
  between them;
- eliminates every other node with at most 20 resistors, fewest first, by the
  star-mesh transform, which is exact for a network of resistors: a dangling
  resistor goes, a chain merges to its sum, a star of three becomes a
  triangle;
- removes a resistor that an elimination makes or grows when a path of two
  other resistors between its ends is under 1 % of its value;
- merges the fingers of each transistor that end on the same nodes
  (``merge``);
- refuses a resistor network that joins two ports.

A network that joins two ports is refused before any join, so two ports are
never joined, and a port that is joined to other nodes keeps its name. The
capacitors of joined nodes move onto the node that remains, and capacitors
that then lie in parallel are merged. At ``join_ohm`` 0 no capacitor moves,
because every node with a capacitor is kept.

Finger merge. Magic writes each finger of a transistor as a device of its own
with no nf. With ``merge`` on, fingers with the same model, l, width per
finger and other parameters, and with the same drain, gate, source and bulk
nodes (drain and source in either order), become one instance. It takes the
name and orientation of the finger whose name sorts first, and w, nf, ad, as,
pd and ps are the sums over its fingers. The ad and pd of a finger with drain
and source swapped count to as and ps. MIM capacitors and every other device
of other than four pins are left as they are. Fingers of unequal width stay
apart, because the kit chooses its model bin by the width of one finger. A
finger with m= or mult=, or with a w, l, nf, ad, as, pd or ps that is not a
number, stops the reduction, and the merge never writes m= or mult= (section
Finger merge and the kit's models). Fingers merge only where a join has
brought their terminals onto shared nodes, so at ``join_ohm`` 0 no finger of
either cell merges.

Plain names. The written netlist names Magic's node NET.tN as NET__tN. The
node of a labelled net (one whose name in the plain extraction does not end
in #) that holds the most capacitance is written with the net's plain name
instead, so that a testbench can reach it as xdut.NET (for example
``.ic v(xdut.cmfb)=0.45``). Ports keep their names. A plain name that another
node already has stops the writing. Note that neither cell has a labelled net
that is not a port. The extraction script, layout/extract_rc.tcl, makes every
label a port of the flattened cell (``port makeall``), and ``arrtune rc``
refuses an extracted port that the schematic does not have, so a cell with a
labelled internal net stops there before any plain name is given.

The settings and their defaults:

.. list-table::
   :header-rows: 1

   * - Setting
     - Default
     - Meaning
   * - short_ohm
     - 1
     - resistors under it are joined unless both ends are kept nodes
   * - join_ohm
     - 0
     - resistors under it are joined even when both ends are kept nodes
   * - degree_max
     - 20
     - the most resistors on a node that is eliminated
   * - path_fraction
     - 0.01
     - share of a resistor's value under which a path of two shadows it
   * - merge
     - on
     - fingers on the same nodes are merged

A cell can have settings of its own over the defaults, in the ``cells``
variable of lib/arrtune/rc.tcl, which ``arrtune rc`` reads. A cell not listed
there takes the defaults.

.. list-table::
   :header-rows: 1

   * - Cell
     - Settings
     - Reason
   * - dsm_ota1
     - join_ohm 100
     - the largest join tried that keeps ota1_ac inside the tolerances at
       tt, 27 C and at ss, 125 C (section Choosing the join)
   * - dsm_frontend
     - join_ohm 100
     - contains dsm_ota1 flattened. Its own benches have not been compared.
   * - dsm_comparator
     - defaults
     - joins of 300 and 1000 ohm moved the delay by 3.7 % and more, and the
       bench did not finish at 100 ohm

tests/rc.test holds the cases: a chain of three resistors merges to their
sum, a node with a capacitor or a device terminal is kept, two parallel
resistors merge to their parallel value, a star of three gives the triangle of
the hand calculation, the reduced 3 x 3 mesh keeps the resistance between its
four corners against a second calculation by Gaussian elimination, a resistor
just under and just over 1 ohm, a shadowed resistor just past and just inside
the path fraction, a network that joins two ports is refused, a garbled line
and a missing file fail, and the capacitance is placed on the anchors with the
most tile capacitance in both orders. For the join, the merge and the names it
holds: two fingers on the same nodes merge with summed w, nf, ad, as, pd and
ps, a finger with drain and source swapped merges with its ad counted to as,
fingers of another l, model, gate node or width and MIM capacitors stay apart,
three fingers give the same instance in either order, a garbled w and an m=
fail, ``join_ohm`` just above a resistor joins its kept ends and merges the
fingers and just below leaves both, no ``join_ohm`` joins two ports, a garbled
``join_ohm`` fails, the plain name goes to the node with the most capacitance
in both orders, and a plain name that another node has fails.

Finger merge and the kit's models
---------------------------------

The kit's subcircuits sky130_fd_pr__nfet_01v8_lvt and
sky130_fd_pr__pfet_01v8_lvt take w as the total width and nf as the number of
fingers and pass both to the BSIM4 device, which works on the width of one
finger, w/nf. ngspice chooses the model bin by w/nf as well. This holds for
the continuous models of libs.tech/combined, which arrtune's decks read, and
for the older models of libs.tech/ngspice. In the continuous models the
default drain and source squares, 0.14/w, and the sheet resistance,
361 nf/w + 1489 ohm for the pfet and 89.1 nf/w + 443.5 ohm for the nfet, give
a merged instance the resistance of its fingers in parallel. In both
libraries the subcircuit's mult parameter is not passed to the device. It
enters only the mismatch terms, which are divided by sqrt(l w mult), so mult=
on an instance would change the mismatch and not the current. m= was not
tried.

Two things differ between a merged instance and its fingers:

- In the continuous models the threshold carries, at every corner but tt, the
  corner shift times the factors (0.017 x 7/w + 0.983)(0.0007 x 56/(w l) +
  0.9993) for the nfet and (0.008 x 7/w + 0.992)(0.0006 x 56/(w l) + 0.9994)
  for the pfet, in the instance's total w. A merged instance takes the shift
  of a wide device and its fingers that of a 2 um device. At tt the shift is
  zero. The schematic writes multi-finger devices with their total w and nf,
  as the merge does. The models of libs.tech/ngspice have a model set of
  their own for each corner and no such factors. They were not run.
- The mismatch of the threshold has a sigma of the kit's figure over
  sqrt(l w). Each finger draws its own offset, and the mean of N such draws
  has a sigma of the kit's figure over sqrt(l N w), the same as the single
  draw of a merged instance of width N w. The two agree to first order.

The runs below compare single fingers with one merged instance of the same
total width, each in its own operating point, in one deck per corner (tt, ss,
ff, sf and fs at 27 C, run of 2026-12-22 in build/cmp/fingers).

.. list-table:: Drain current of the merged instance against its fingers
   :header-rows: 1

   * - Device, bias
     - tt
     - ss
     - ff
     - sf
     - fs
   * - pfet, 2 fingers of 2 um, L 0.75 um, VGS -0.55 V, VDS -0.6 V
     - 0.00 %
     - +3.13 %
     - -1.54 %
     - +6.14 %
     - -2.09 %
   * - pfet, 132 fingers of 2 um, L 0.75 um, same bias
     - 0.00 %
     - +6.24 %
     - -3.03 %
     - +12.42 %
     - -4.11 %
   * - pfet, 86 fingers of 2 um, L 1 um, VGS -0.5 V, VDS -0.3 V
     - 0.00 %
     - +6.65 %
     - -3.39 %
     - +12.57 %
     - -4.40 %
   * - nfet, 198 fingers of 2 um, L 2 um, VGS 0.5 V, VDS 0.3 V
     - 0.00 %
     - +2.91 %
     - -2.40 %
     - -3.27 %
     - +4.28 %
   * - nfet, 11 fingers of 2 um, L 1.5 um, VGS 0.6 V, VDS 0.5 V
     - 0.00 %
     - +1.90 %
     - -1.53 %
     - -2.08 %
     - +2.83 %
   * - nfet, 2 fingers of 1.19 um, L 0.5 um, VGS 0.6 V, VDS 0.6 V
     - 0.00 %
     - +3.87 %
     - -2.98 %
     - -3.96 %
     - +5.82 %

At tt the drain current, gm and gds of every case agree to six digits and the
gate capacitance at 100 MHz to within 2e-5 of its value. The transcapacitance from gate to drain
at 100 MHz is 0.6 to 1.7 % lower on the merged instance in the three cases
run, for a reason that was not found.

Mismatch. 400 copies of four fingers of 2 um and 400 copies of one merged
instance, each with its own drain source, at tt_mm, 27 C with seed 7 and one
operating point (run of 2026-12-22 in build/cmp/fingers), gave a relative
sigma of the drain current of 5.33 % on the fingers and 5.30 % merged for the
nfet (L 0.5 um, VGS 0.55 V, VDS 0.6 V), and 3.92 % and 4.10 % for the pfet
(L 0.75 um, VGS -0.55 V, VDS -0.6 V). The standard error of each figure is
about 0.19 % and 0.14 %, so both pairs agree within the sampling error.

On dsm_ota1 the merge alone, with every resistor joined (``join_ohm`` 3000
with merge on and off, so the two netlists differ only in the fingers), moved
ota1_ac as follows. The tt point is at 1.2 V, the ss and ff points at
signoff's supply of 1.14 V and 1.26 V.

.. list-table:: ota1_ac, merged against fingers, join_ohm 3000
   :header-rows: 1

   * - Point
     - Gain
     - Unity-gain frequency
     - Phase margin
   * - tt, 27 C
     - +0.002 dB
     - -0.03 %
     - +0.02 %
   * - ss, -40 C
     - +0.209 dB
     - +1.29 %
     - -0.11 %
   * - ss, 27 C
     - +0.163 dB
     - +0.95 %
     - -0.07 %
   * - ss, 125 C
     - +0.114 dB
     - +0.79 %
     - -0.07 %
   * - ff, -40 C
     - -0.183 dB
     - -1.18 %
     - +0.12 %
   * - ff, 27 C
     - -0.144 dB
     - -0.95 %
     - +0.11 %
   * - ff, 125 C
     - -0.082 dB
     - -0.93 %
     - +0.10 %

So a merged netlist is not the extracted circuit at the corners: it moves the
gain past the 0.1 dB tolerance at five of the six points and the unity-gain
frequency past 1 % at both -40 C points. It behaves there like the schematic,
which writes the same total widths. Only m= together with mult= on an
instance of one finger's width would keep both the corner shift and the
mismatch of the fingers, and the project writes neither.

Choosing the join
-----------------

ota1_ac on dsm_ota1 at each join with merge on, against Magic's unreduced
netlist, at tt, 27 C and at ss, 125 C (both at 1.2 V). The tolerances are
those of tests/extraction.test: 0.1 dB of gain, 1 % of unity-gain frequency
and of phase margin.

.. list-table::
   :header-rows: 1

   * - join_ohm
     - Devices
     - Gain, tt
     - UGF, tt
     - PM, tt
     - Gain, ss 125 C
     - UGF, ss 125 C
     - PM, ss 125 C
   * - 0 (merge on or off)
     - 1,337
     - +0.014 dB
     - +0.21 %
     - +0.01 %
     - +0.012 dB
     - +0.18 %
     - +0.01 %
   * - 30
     - 1,337
     - +0.008 dB
     - +0.81 %
     - +0.10 %
     - +0.004 dB
     - +0.69 %
     - +0.09 %
   * - 100
     - 1,337
     - +0.005 dB
     - +0.80 %
     - +0.10 %
     - +0.004 dB
     - +0.68 %
     - +0.09 %
   * - 300
     - 103
     - -0.002 dB
     - +0.75 %
     - +0.02 %
     - +0.097 dB
     - +1.39 % (miss)
     - +0.08 %
   * - 1000 and 3000
     - 27
     - -0.025 dB
     - +0.75 %
     - +0.02 %
     - +0.107 dB (miss)
     - +1.47 % (miss)
     - -0.05 %
   * - 3000, merge off
     - 1,337
     - -0.027 dB
     - +0.78 %
     - -0.00 %
     - -0.015 dB
     - +0.69 %
     - +0.02 %

The unreduced netlist read 55.778 dB, 33.891 MHz and 57.174 degrees at tt and
55.692 dB, 30.971 MHz and 55.790 degrees at ss, 125 C. Every join passes at tt.
At ss, 125 C the joins that merge fingers (300 and above) miss, because the
merged devices take the corner shift of their total width on top of the 0.7 %
that the join itself adds to the unity-gain frequency. dsm_ota1 therefore
takes ``join_ohm`` 100, the largest value tried at which no finger merges.
The values 1000 and 3000 give the same netlist, in which every resistor is
joined. Note that every join of 30 ohm or more moves the unity-gain
frequency at tt by 0.75 to 0.81 %, against 0.21 % at 0, which leaves some
0.2 % of the 1 % tolerance.

dsm_comparator at tt, 27 C against its unreduced netlist (5.9947 ns,
2.2916 mV, offset -0.25 mV):

.. list-table::
   :header-rows: 1

   * - join_ohm
     - Devices
     - Nodes
     - Resistors
     - Offset
     - Delay
     - Kickback
   * - 0, merge on (its setting) or off
     - 35
     - 183
     - 492
     - -0.25 mV
     - -0.007 %
     - +0.013 %
   * - 100
     - 35
     - 97
     - 88
     - not finished
     - not finished
     - -0.25 %
   * - 300
     - 28
     - 51
     - 41
     - -0.25 mV
     - -3.73 %
     - -0.31 %
   * - 1000
     - 28
     - 18
     - 0
     - -0.25 mV
     - -4.23 %
     - +0.12 %

At 100 ohm the comparator bench slowed to time steps of about 0.3 ps and was
stopped after 0.58 us of its 13.5 us. The comparator keeps the defaults, at
which nothing merges and its netlist is the one of the section Comparison.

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

The reduced RC figures of dsm_ota1 in this section are of its netlist at
``join_ohm`` 0, before it took its join setting. Section Choosing the join
gives it at 100 ohm against Magic's unreduced netlist.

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
0.007 % and 0.013 %. With dsm_ota1 at ``join_ohm`` 100 they agreed to
0.005 dB, 0.80 %, 0.10 %, 0 mV, 0.007 % and 0.013 % (run of 2026-12-22 with
``ARRTUNE_JOBS=4``, 13 passed).

Solver and tolerances
---------------------

At ``join_ohm`` 0 the reduced netlist keeps each device terminal as a node,
4,681 nodes in dsm_ota1, and ngspice's default solver spends most of a run on
them. KLU (``.option klu``, now in the three decks) was tried against it on
the reduced netlists at tt, 27 C:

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

The CPU figures on this page are ngspice's total analysis time, as the benches
printed it then. ngspice restarts that time at every ``reset``, so for the
comparator bench, which runs two transients, it counts the second alone. The
benches now print ``cpu_s``, the CPU of the whole ngspice process, and
``periods`` (see the README).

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
   * - dsm_ota1, reduced RC at join_ohm 0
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

The table above is of the first version of this page. The transient cost was
then measured on each join setting (runs of 2026-12-22 in build/cmp, one
ngspice thread and one folder a run). Each netlist was written by
``arrtune::rc::reduce`` from build/rc/dsm_ota1/full.spice and cap.spice with
the setting given, for example::

   lappend auto_path lib
   package require arrtune
   set placed [arrtune::rc::place [arrtune::rc::read build/rc/dsm_ota1/full.spice] \
       [arrtune::rc::read build/rc/dsm_ota1/cap.spice]]
   set netlist [arrtune::rc::reduce $placed join_ohm 300]
   arrtune::rc::write $netlist build/cmp/dsm_ota1.j300.spice dsm_ota1 \
       {VDD VSS INP INN OUTP OUTN CMFB IBIAS} build/rc/dsm_ota1

ota1_ac ran on each netlist from a deck of ``arrtune::check::bench_deck``
(tt, 27 C, 1.2 V), which also writes the .spiceinit of sign-off, by
``OMP_NUM_THREADS=1 ngspice -b ota1_ac.sp`` in the deck's folder, four runs at
a time. The transient is benches/ota1_cmfb_tran.sp with the corner lines of
``arrtune::check::corner_lines``, the netlist included in place of the
schematic, ``.option klu``, and the control section cut to
``tran 1n 1u 0 1n`` and ``rusage time``: eight cycles of 8 MHz at a 1 ns
maximum step. The transients ran one at a time, three times each where they
took under a second (the median is given), while other work shared the
machine. The CPU is ngspice's total analysis time, which includes the
operating point.

.. list-table:: dsm_ota1 at tt, 27 C
   :header-rows: 1

   * - Netlist
     - Devices
     - Nodes
     - Resistors
     - ota1_ac CPU (s)
     - Transient CPU per cycle (s)
   * - Magic unreduced
     - 1,337
     - 76,085
     - 124,015
     - 113.0
     - not run
   * - join_ohm 0, merge off or on (the earlier netlist)
     - 1,337
     - 4,681
     - 20,349
     - 13.9
     - KLU failed at the first time point, 46.5 with the default solver
   * - join_ohm 100 (dsm_ota1's setting)
     - 1,337
     - 2,362
     - 2,339
     - 1.8
     - 2.22
   * - join_ohm 300
     - 103
     - 111
     - 88
     - 0.12
     - 0.099
   * - join_ohm 1000 and 3000
     - 27
     - 23
     - 0
     - 0.02
     - 0.034
   * - join_ohm 3000, merge off
     - 1,337
     - 23
     - 0
     - 2.5
     - 1.68
   * - schematic
     - 26
     -
     -
     - 0.01
     - 0.030

The transient on the netlist at ``join_ohm`` 0 stops with KLU at the first
time point ("Timestep too small; initial timepoint", on a node of VSS). The
same happened in the run behind the first version of this page, whose log
ends with that message, so its 105.9 s (13.2 s per cycle) was the operating
point and the failed start, not eight cycles. Three other tries with KLU
(``method=gear``, ``itl4=100``) stopped the same way, and ngspice's default
solver ran the eight cycles in 372.3 s. The schematic's 0.030 s per cycle is
also lower than the 0.078 s of the first version, which ran next to other
simulations.

dsm_comparator at its setting (``join_ohm`` 0, where nothing merges, 35
devices, 183 nodes, 492 resistors) took 7.8 s for the 108 cycles of the
comparator bench, 0.072 s per cycle, and 3.6 s for the eight cycles of
comparator_kickback at its 0.1 ns step, two runs each one at a time.

So the cost per cycle comes from the fingers first and the nodes second. The
1,337 fingers on 23 nodes cost 1.68 s per cycle and 27 merged devices on the
same 23 nodes 0.034 s. At ``join_ohm`` 100, the setting that keeps ota1_ac
inside the tolerances at ss, 125 C, OTA1 alone costs 2.2 s per cycle, some
110 times the front end's target of 0.02 s. Only a netlist with merged
fingers comes near the target, and the merge moves the corner figures as the
section Finger merge and the kit's models shows. Even the schematic of OTA1
alone takes 0.030 s per cycle in this bench, above the target. The front
end's own benches were not run, since the cell is not built yet.

CI time. ``.ci/run`` on a clean clone with an empty home took 668 s on 8 cores
on the commit that brought in the RC netlists (build 113 s, sign-off and tests
554 s), and 1,399 s held to two cores with ``taskset -c 0,1`` on the commit
after it, which changed only notes (build 148 s, signoff's spec check 924 s,
the six runs of tests/extraction.test 192 s). Before the RC netlists it took 567 s held to two
cores. Both runs ended with 237 passed, 0 failed.
