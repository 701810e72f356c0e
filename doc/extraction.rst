RC extraction
=============

Every sign-off cell, dsm_ota1, dsm_comparator and dsm_frontend, is signed off
on an RC netlist that arrtune makes from its layout (``parasitics = "rc"`` and
``extracted = "build/rc/CELL.spice"`` in the sign-off configuration). This
page says how the netlists are made, how far they agree with Magic's whole
resistor network and with signoff's own full RC netlist, and what they cost.
Every figure names the run that made it. The runs of 2026-12-23 were made on
the layouts of commit 9ee4042, which the change to the device form left
unchanged (a KLayout XOR of every layer and label of the three streams,
flattened, found no difference), at one thread per ngspice run.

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
netlist with tile capacitors gave a kickback of 3.78 mV at tt, 27 C (commit
8dacace) against 2.29 mV on signoff's netlist (also in the CI run of commit
e4bb791), because signoff takes the capacitance from the extraction without
resistance. arrtune does the same: each capacitor between two nets of
cap.spice is split into four equal parts between the four nodes of each net
that hold the most tile capacitance. All of Magic's wire capacitance is kept
(2768.0 fF in dsm_ota1, 83.1 fF in dsm_comparator and 3998.1 fF in
dsm_frontend, the figures that signoff's pex check reports and that
``arrtune rc`` printed in the CI run of commit e4bb791).

The reduction keeps every port, every device terminal and every node that
carries a capacitor as a node of its own, and then:

- merges resistors in parallel (exact);
- joins the two ends of a resistor under 1 ohm unless both ends are kept
  nodes, and the two ends of a resistor under the cell's join setting
  (``join_ohm``) even when both are kept nodes; the resistance between two
  kept nodes falls by at most the sum of the joined resistors on the path
  between them;
- eliminates every other node with at most 20 resistors, fewest first, by the
  star-mesh transform, which is exact for a network of resistors;
- removes a resistor that an elimination makes or grows when a path of two
  other resistors between its ends is under 1 % of its value;
- merges the fingers of each transistor that end on the same nodes
  (``merge``);
- refuses a resistor network that joins two ports.

A network that joins two ports is refused before any join, so two ports are
never joined, and a port that is joined to other nodes keeps its name. The
capacitors of joined nodes move onto the node that remains, and capacitors
that then lie in parallel are merged.

Finger merge. Magic writes each finger of a transistor as a device of its own.
With ``merge`` on, fingers with the same model, l, width per finger and other
parameters, and with the same drain, gate, source and bulk nodes (drain and
source in either order), become one instance in the project's device form
(section The device form): one finger's width with ``m=N mult=N``, and ad,
as, pd and ps the mean over its fingers, where a finger with drain and source
swapped brings its ad to as and its pd to ps. The instance takes the name and
orientation of the finger whose name sorts first. MIM capacitors and every
other device of other than four pins are left as they are. Fingers of unequal
width, length or model stay apart. A finger that already carries m= or mult=,
or a w, l, nf, ad, as, pd or ps that is not a number, stops the reduction.
Fingers merge only where a join has brought their terminals onto shared nodes,
so at ``join_ohm`` 0 no finger merges.

Plain names. The written netlist names Magic's node NET.tN as NET__tN. The
node of a labelled net that holds the most capacitance is written with the
net's plain name instead, so that a testbench can reach it as xdut.NET (for
example ``.ic v(xdut.cmfb)=0.45``). Ports keep their names, and a plain name
that another node already has stops the writing. dsm_frontend labels its
inner nets SUMP, SUMN, CMFB, AP, AN, SP, SN, BP, BN, TP, TN, XP and XN, which
its benches probe.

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
   * - keep_nets
     - none
     - nets whose resistors are joined only under short_ohm, whatever the
       join

A cell can have settings of its own over the defaults, in the ``cells``
variable of lib/arrtune/rc.tcl, which ``arrtune rc`` reads. A cell not listed
there takes the defaults.

.. list-table::
   :header-rows: 1

   * - Cell
     - Settings
     - Netlist
     - Reason
   * - dsm_ota1
     - join_ohm 1000
     - 27 transistors, 23 nodes, no resistor, 151 capacitors
     - every resistor joined keeps ota1_ac inside the tolerances at tt, 27 C
       and at ss, 125 C (section Choosing the join)
   * - dsm_frontend
     - join_ohm 1000, keep_nets INP INN AP AN SP SN VCMI
     - 202 transistors, 213 MIM units, 243 nodes, 381 resistors, 1178
       capacitors
     - keeps the settling and noise benches inside the tolerances at tt,
       27 C and at ss, -40 C and 125 C; with the sampling path's wiring joined
       too, the noise bench read 7 % less white noise in p1
   * - dsm_comparator
     - defaults
     - 35 transistors, 183 nodes, 492 resistors, 410 capacitors
     - a join of 300 ohm moved the delay at tt, 27 C by 3.7 %

The counts of nodes, resistors and devices are those that ``arrtune rc``
printed in the CI run of commit e4bb791, which counts the transistors and MIM
units of dsm_frontend together (415).

tests/rc.test holds the reduction to its cases: a chain of three resistors
merges to their sum, a node with a capacitor or a device terminal is kept, two
parallel resistors merge to their parallel value, a star of three gives the
triangle of the hand calculation, the reduced 3 x 3 mesh keeps the resistance
between its four corners against a second calculation by Gaussian
elimination, a resistor just under and just over 1 ohm, a shadowed resistor
just past and just inside the path fraction, a network that joins two ports is
refused, a garbled line and a missing file fail, and the capacitance is placed
on the anchors with the most tile capacitance in both orders. For the join,
the merge and the names: two fingers on the same nodes merge to one finger's
width with m=2 mult=2 and their mean areas, a finger with drain and source
swapped merges with its ad counted to as, fingers of another l, model, gate
node or width and MIM capacitors stay apart, three fingers give the same
instance in either order, a garbled w and an m= fail, ``join_ohm`` just above
a resistor joins its kept ends and merges the fingers and just below leaves
both, a net of ``keep_nets`` keeps its resistor under a join that takes the
others, ``keep_nets`` that names no net changes nothing and a garbled one
fails, no ``join_ohm`` joins two ports, a garbled ``join_ohm`` fails, and the
plain name goes to the node with the most capacitance in both orders.

The device form
---------------

Every transistor of N fingers, in the schematic and in the RC netlists, is one
instance of the kit's device at one finger's width with ``m=N mult=N``:

::

   XM1 FN INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.75 m=132 mult=132

ngspice puts m on the BSIM4 device inside the kit's subcircuit, so the
instance draws N times one finger's current, and the kit's subcircuit uses
mult only in its mismatch terms, which it divides by sqrt(l w mult). The
templates write each such device with ``W=@WF_NAME@ m=@NF_NAME@
mult=@NF_NAME@``, where the sizing gives WF_NAME as one finger's width beside
the total W_NAME. The netlist writer refuses a kit transistor with nf above 1,
with m and mult unequal or given alone, or with a count that is not a whole
number of one or more, and it refuses m= or mult= on any other instance, such
as a cell of the project's own or a MIM unit, because ngspice can drop m= on a
subcircuit without a word. MIM units stay as repeated instances: merging the
213 units of dsm_frontend into 17 instances changed neither the equations nor
the CPU.

The earlier form, one instance of the total width with nf, is not the drawn
circuit at the corners. In the kit's continuous models the threshold carries,
at every corner but tt, the corner shift times factors in the instance's total
w, (0.017 x 7/w + 0.983)(0.0007 x 56/(w l) + 0.9993) for the nfet and
(0.008 x 7/w + 0.992)(0.0006 x 56/(w l) + 0.9994) for the pfet. An instance of
the total width takes the shift of a wide device and its fingers that of a
2 um device. With L 0.5 um, VGS 0.6 V and VDS 0.6 V at ss, -40 C (run of
2026-12-23), the total-width form drew 3.90, 4.04 and 4.41 % more current than
the m form for 11, 15 and 198 nfet fingers, and 7.49, 7.73 and 8.34 % more for
the pfet. On dsm_ota1 with every resistor joined, the total-width merge had
moved ota1_ac by up to 0.209 dB of gain and 1.29 % of unity-gain frequency at
ss, -40 C against the fingers left apart (run of 2026-12-22).

tests/fingers.test holds the form to the kit (lib/arrtune/fingers.tcl, runs
of 2026-12-23). The CI run of commit e4bb791 printed the same figures:

- Current. A single finger of 2 um and instances of 2 um with m=N mult=N for
  N of 11, 15 and 198, each with its own drain source, at a gate-source
  voltage of 0.6 V and a drain-source voltage of 0.6 V with L 0.5 um. Every m
  instance drew N times the finger's
  current within 3.2e-12 at ss, -40 C and within 3.2e-13 at ff, 125 C, for
  both devices, against a limit of 1e-9.
- Mismatch. 400 copies of four separate fingers of 2 um against 400 copies of
  one instance with m=4 mult=4, at tt_mm, 27 C with seed 7. For the nfet the
  fingers gave 20.401 uA with a relative sigma of 4.16 % and the m form
  20.318 uA and 4.33 %, 1.36 and 0.82 standard errors of the difference
  apart, against a limit of 3.
- Planted forms (tests/cases/fingers). With m= dropped the current is 0.09 of
  N fingers' (0.005 at 198) and the check fails, and so does the mismatch
  check, 349 standard errors off on the mean. With mult= dropped the current
  passes and the mismatch check fails, with a relative sigma of 8.15 %, 12.3
  standard errors off.

A study run of the pfet mismatch, not kept in the test for its cost, gave
22.183 and 22.139 uA and 3.41 and 3.46 %, 0.82 and 0.30 standard errors apart.

The schematic now takes the same corner shift as the drawn fingers. The
agreement tests of the sizing against ngspice on the schematic
(tests/agreement.test) gave, before the change and after it (the figures
after it are also those of the CI run of commit e4bb791):

.. list-table::
   :header-rows: 1

   * - Point and figure
     - Predicted
     - ngspice, total width with nf
     - ngspice, m=N mult=N
   * - tt, 27 C, input pair gm
     - 325.40 uS
     - 324.67 uS (0.2 %)
     - 324.67 uS (0.2 %)
   * - tt, 27 C, OTA1 gain
     - 56.49 dB
     - 55.75 dB (8.9 % in V/V)
     - 55.75 dB (8.9 %)
   * - ss, 125 C, input pair gm
     - 293.80 uS
     - 296.38 uS (0.9 %)
     - 293.76 uS (0.0 %)
   * - ss, 125 C, OTA1 gain
     - 55.55 dB
     - 55.05 dB (5.9 %)
     - 54.94 dB (7.3 %)

The leak of the first integrator on the schematic at tt, 27 C stayed at
2.261e-4 a period (as in the CI run), since the corner shift is zero at tt.

LVS (signoff run of 2026-12-23) matches the m form of every cell against its
layout, since netgen counts m as parallel devices and drops mult, and the
guard-ring rule takes W times m as the width of a schematic device and refuses
m and mult unequal (tests/test_guard_ring.py: a 1 um drawn device passes
against W=0.5 m=2 mult=2 and fails against mult alone). ``arrtune stress``
on the new RC netlist of dsm_frontend found the largest device voltage at
1.309 V (ff, -40 C), under its 1.32 V limit.

Choosing the join
-----------------

Each cell's join was chosen by every bench of the cell at tt, 27 C and at its
slowest point, against Magic's unreduced network with the same capacitors
(build/rc/CELL/unreduced.spice, every finger apart), with the tolerances of
tests/extraction.test: 0.1 dB of gain (1.158 % in V/V either way, which is
0.1012 dB below the full netlist's gain), 1 % of unity-gain
frequency and of phase margin, 0.25 mV of offset (the bench's resolution),
2 % of delay, 5 % of kickback, 0.01 % of settling error (absolute) and 2 % of
every noise figure. The join of a cell is the largest at which every figure
stays inside them. The candidates were written by ``arrtune::rc::reduce`` with
the join given and merge on, and run by ``arrtune::check::bench_deck`` decks
(runs of 2026-12-23). The ss points at 1.14 V and the ff points at 1.26 V are
sign-off's supplies. The CPU is that of the whole run as ``/usr/bin/time``
gave it, with up to ten runs sharing the machine's eight cores.

.. list-table:: dsm_ota1, ota1_ac against the unreduced network
   :header-rows: 1

   * - join_ohm
     - Transistors, nodes, resistors
     - tt, 27 C: gain, UGF, PM
     - ss, 125 C: gain, UGF, PM
     - CPU a run at tt
   * - unreduced
     - 1,337, 76,085, 124,015
     - 55.778 dB, 33.891 MHz, 57.174 deg
     - 54.946 dB, 30.368 MHz, 55.921 deg
     - 196 s
   * - 0
     - 1,337, 4,681, 20,349
     - +0.014 dB, +0.21 %, +0.01 %
     - +0.012 dB, +0.18 %, +0.01 %
     - 21 s
   * - 100
     - 1,337, 2,362, 2,339
     - +0.005 dB, +0.80 %, +0.10 %
     - +0.004 dB, +0.69 %, +0.09 %
     - 8.0 s
   * - 300
     - 103, 111, 88
     - -0.004 dB, +0.78 %, +0.00 %
     - +0.009 dB, +0.69 %, +0.03 %
     - 4.1 s
   * - 1000 (its setting)
     - 27, 23, 0
     - -0.027 dB, +0.78 %, -0.00 %
     - -0.011 dB, +0.69 %, +0.02 %
     - 3.9 s

Every join passes. With the fingers merged in the m form, the netlist with
every resistor joined gives the same figures as signoff's capacitance-only
extraction (55.751 dB, 34.154 MHz and 57.173 degrees at tt, 27 C).
tests/extraction.test in the CI run of commit e4bb791 printed the same
figures at tt, 27 C for the unreduced network and for ``join_ohm`` 1000, and
for the comparator's unreduced network and its setting. Note that
every join of 30 ohm or more moves the unity-gain frequency by 0.69 to
0.81 %, which leaves some 0.2 % of the 1 % tolerance.

On dsm_ota1 with every resistor joined, the netlist with its fingers merged
in the m form gave the same ota1_ac figures as the one with every finger
apart (``join_ohm`` 3000 with merge on and off, runs of 2026-12-23) to within
0.0002 dB of gain and 0.001 % of unity-gain frequency and phase margin, at tt,
27 C and at ss and ff at -40, 27 and 125 C. The total-width merge of the
earlier notes had moved the gain by up to 0.209 dB and the unity-gain
frequency by up to 1.29 % at the same points.

.. list-table:: dsm_comparator, comparator and comparator_kickback against the unreduced network
   :header-rows: 1

   * - join_ohm
     - Transistors, nodes, resistors
     - tt, 27 C: offset, delay, kickback
     - ss, -40 C: offset, delay, kickback
     - CPU of the comparator bench at tt
   * - unreduced
     - 35, 2,099, 3,260
     - -0.25 mV, 5.9947 ns, 2.2916 mV
     - 0.25 mV, 28.682 ns, 1.9162 mV
     - 250 s
   * - 0 (its setting)
     - 35, 183, 492
     - 0 mV, -0.01 %, +0.01 %
     - 0 mV, -0.00 %, -0.02 %
     - 50 s
   * - 300
     - 28, 51, 41
     - 0 mV, -3.73 % (miss), -0.29 %
     - 0 mV, -1.36 %, +0.24 %
     - 16 s
   * - 1000
     - 28, 18, 0
     - 0 mV, -4.23 % (miss), +0.16 %
     - 0 mV, -1.49 %, +0.13 %
     - 18 s

The comparator keeps the defaults, at which no finger merges. Its delay
depends on the resistance of its latch wiring, which a join of 300 ohm
already removes. At 100 ohm an earlier run slowed to time steps of about
0.3 ps and was stopped. The comparator costs little either way.

dsm_frontend was run with the settling and noise benches. Its slowest point
for settling is ss, where the figure is highest, at both -40 C and 125 C. The
ss points were run twice: with the kit's resistors and capacitors at nominal,
as the kit's ss section gives them and the project's own tests run, and at
sign-off's ss corner, where they are high (``arrtune::check::corner_lines``
with rescap high). The unreduced network ran with KLU, whose operating point
agreed with the default solver's within 1 uV at every node, at tt, 27 C and at
both ss points with nominal and with high resistors and capacitors (the
default solver took 4 to 33 CPU minutes for one operating point of the 88,334
nodes, KLU 1 to 4). The candidates ran with the benches as they are, without KLU.

.. list-table:: dsm_frontend, settling error_pct against the unreduced network
   :header-rows: 1

   * - join_ohm
     - Transistors, nodes, resistors
     - tt, 27 C
     - ss, -40 C
     - ss, 125 C
     - ss, -40 C, high
     - ss, 125 C, high
     - CPU a run at tt
   * - unreduced
     - 1,523, 83,741, 135,405
     - 0.00603 %
     - 0.00062 %
     - 0.0269 %
     - 0.0585 %
     - 0.0563 %
     - 797 s
   * - 0
     - 1,523, 5,983, 22,441
     - -0.0004
     - -0.0005
     - -0.0004
     - not run
     - not run
     - 1,434 s
   * - 100 (the earlier setting)
     - 1,523, 2,750, 2,685
     - -0.0004
     - +0.0028
     - -0.0020
     - -0.0032
     - -0.0019
     - 122 s
   * - 300
     - 283, 297, 229
     - +0.0005
     - +0.0023
     - -0.0007
     - -0.0034
     - -0.0011
     - 20 s
   * - 1000
     - 106, 68, 0
     - +0.0005
     - +0.0029
     - -0.0017
     - -0.0036
     - -0.0019
     - 7.0 s
   * - 1000, sampling path kept (its setting)
     - 202, 243, 381
     - +0.0007
     - +0.0030
     - -0.0010
     - -0.0032
     - -0.0010
     - 3.6 s

The noise bench could not run on the unreduced network: ngspice-45 has no
``.noise`` analysis with KLU, and the default solver, which took 4 to 33
minutes for one operating point of its 88,334 nodes, would need hours for the
bench's five sweeps. The AC parts of the bench did run there with KLU, and
for the noise figures the reference is the netlist at ``join_ohm`` 0, which
keeps every resistor and differs from the unreduced network only by exact
eliminations, parallel merges, joins under 1 ohm and resistors shadowed below
1 %. Its AC figures agree with the unreduced network's within 0.1 %.

.. list-table:: dsm_frontend, noise bench at tt, 27 C, against join_ohm 0
   :header-rows: 1

   * - join_ohm
     - input_noise_uv
     - white_p1_uv
     - white_p2_uv
     - flicker_uv
     - p1 bandwidth against the unreduced network
     - CPU a run
   * - unreduced, KLU
     - (no .noise)
     -
     -
     -
     - 447.2 MHz
     - 1,454 s
   * - 0 (reference)
     - 21.470
     - 157.75
     - 170.37
     - 6.3048
     - +0.07 %
     - 1,165 s
   * - 100
     - -3.28 % (miss)
     - -6.83 % (miss)
     - -0.89 %
     - -0.01 %
     - +17.0 %
     - 97 s
   * - 300
     - -3.43 % (miss)
     - -7.01 % (miss)
     - -1.04 %
     - -0.06 %
     - +18.8 %
     - 12 s
   * - 1000
     - -3.45 % (miss)
     - -7.03 % (miss)
     - -1.07 %
     - -0.08 %
     - +18.9 %
     - 7.4 s
   * - 1000, sampling path kept (its setting)
     - -0.36 %
     - -0.00 %
     - -0.73 %
     - -0.08 %
     - +0.16 %
     - 3.4 s

.. list-table:: dsm_frontend, noise bench at ss, -40 C with high resistors and capacitors, against join_ohm 0
   :header-rows: 1

   * - join_ohm
     - input_noise_uv
     - white_p1_uv
     - white_p2_uv
     - flicker_uv
     - p1 bandwidth against the unreduced network
   * - unreduced, KLU
     - (no .noise)
     -
     -
     -
     - 367.9 MHz
   * - 0 (reference)
     - 18.323
     - 129.32
     - 145.88
     - 6.2309
     - not run
   * - 100
     - -2.88 % (miss)
     - -6.52 % (miss)
     - -0.77 %
     - -0.01 %
     - +15.7 %
   * - 300
     - -2.99 % (miss)
     - -6.69 % (miss)
     - -0.86 %
     - -0.05 %
     - +17.3 %
   * - 1000
     - -3.01 % (miss)
     - -6.70 % (miss)
     - -0.89 %
     - -0.07 %
     - +17.3 %
   * - 1000, sampling path kept (its setting)
     - -0.31 %
     - -0.01 %
     - -0.60 %
     - -0.07 %
     - +0.14 %

Every join of 100 ohm or more lost some 17 % of the resistance in series
with Cs1 in p1, which is in the plate wiring between the input switches and
the arrays, and with it 7 % of the white noise held in p1 and 3 % of the
input noise, while the settling figures, set in p2, stayed inside their
tolerance. The earlier setting of 100 ohm had the same fault. Keeping the
wiring of the nets of the sampling path (INP, INN, AP, AN, SP, SN and VCMI)
under the join brings every noise figure within 0.8 % of the reference and
the p1 bandwidth within 0.2 % of the unreduced network, for 3.4 s a run.


dsm_frontend therefore takes ``join_ohm`` 1000 with the wiring of its sampling
path kept (``keep_nets`` INP, INN, AP, AN, SP, SN and VCMI). Its fingers merge
but for those of the input, top-plate, DAC and calibration switches on the
kept nets, which stay apart. ``arrtune stress`` gave 1.309 V on it (also in
the CI run of commit e4bb791), as on the netlist with every resistor joined,
against 1.318 V on the earlier netlist at 100 ohm.

Magic's own controls
--------------------

Before the reduction was written (commit 8dacace), Magic's controls of the
resistance extraction were tried on dsm_ota1 (one Magic run each of the
flattened layout, counted in Magic's netlist before any processing):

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

Neither control brings the network near the few thousand nodes that the device
terminals need, so the reduction does the work and Magic runs with signoff's
settings. Magic's network is a sparse mesh of 124,015 resistors on 76,085
nodes (as in the CI run of commit e4bb791); signoff's full netlist holds the
same network with its bare nodes eliminated, 178,175 resistors on 6,447 nodes
in dense cliques.

Comparison with signoff's full netlist
--------------------------------------

Each cell was compared once with signoff's own RC netlist of the same layout,
the netlist of ``signoff extract`` with ``parasitics = "rc"`` and no
``extracted`` key, which holds Magic's network with its bare nodes eliminated
(178,175 resistors on 6,447 nodes for dsm_ota1). The runs of dsm_ota1 and
dsm_comparator were made with ``signoff sim`` on 2026-12-22, on the same
layouts; the full RC run of ota1_ac at tt, 27 C was stopped by signoff at 30
minutes, and its figures come from the same deck rerun by ngspice alone, with
no time-out. The reduced figures of dsm_ota1 below are of its netlist at
``join_ohm`` 1000 in the m form (runs of 2026-12-23). The CI run of commit
e4bb791 gave the same reduced figures of dsm_ota1, and the same reduced delays
and kickbacks of dsm_comparator.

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
     - reduced RC, join_ohm 1000
     - 55.751
     - 34.154
     - 57.173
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
     - reduced RC, join_ohm 1000
     - 54.935
     - 30.578
     - 55.932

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

.. list-table:: The reduced netlists against the full ones
   :header-rows: 1

   * - Figure
     - Tolerance
     - tt, 27 C
     - slowest point
   * - OTA gain
     - 0.1 dB (1.16 % in V/V)
     - -0.027 dB (0.31 %)
     - -0.011 dB (0.13 %)
   * - Unity-gain frequency
     - 1 %
     - +0.77 %
     - +0.69 %
   * - Phase margin
     - 1 %
     - -0.02 %
     - +0.00 %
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
   * - Settling error of dsm_frontend
     - 0.01 %
     - +0.0011 %
     - not run

dsm_frontend's full netlist (183,410 resistors, 1,736 devices) ran the
settling bench at tt, 27 C with KLU (run of 2026-12-23): 0.00549 % against
0.00656 % on the reduced netlist at ``join_ohm`` 1000, in 1,025 s of CPU
against 7 s. KLU's operating point on the full netlist agreed with the default
solver's within 0.1 uV at every one of its 12,596 nodes. An earlier run with
the default solver had reached 14 ns of the bench's 491 ns in 38 CPU minutes. The full netlists were not run at the slowest point of
dsm_frontend.

tests/extraction.test runs every bench of dsm_ota1 and dsm_comparator at tt,
27 C on the reduced netlist and on build/rc/CELL/unreduced.spice and holds
them to the same tolerances in every CI run. dsm_frontend's unreduced network
costs 13 CPU minutes a settling run, so it is compared in these notes and not
in CI.

Solver
------

KLU (``.option klu``) is in the decks of ota1_ac, comparator and
comparator_kickback, where it gave the same figures as the default solver to
five digits and two to four times less CPU on the reduced netlists. The decks
of dsm_frontend do without it: on its earlier RC netlist at ``join_ohm`` 100
it found an operating point with an inverter's output 80 mV under VDD, where
the default solver found VDD. On the netlist at ``join_ohm`` 1000 the two cost
the same (section Cost). KLU was used above only on netlists where its
operating point was checked against the default solver's.

Cost
----

Every bench prints ``cpu_s``, the CPU of its whole ngspice run, and
``periods``, the 8 MHz periods that its transients simulated. ngspice restarts
its own analysis time at every ``reset``, so the figures of earlier notes,
which took that time, undercount benches with several analyses: the
comparator bench printed 8.5 s of analysis time on dsm_comparator at tt,
27 C where its whole run took 50 s.

The runs below give the cost of each netlist (2026-12-23, one thread a run).
The study runs read the kit through ``.lib``, which added 5 to 8 s to each,
and shared the machine with up to ten other runs; the sign-off runs read the
same models as include lines. Their CPU holds to some 30 %.

.. list-table::
   :header-rows: 1

   * - Cell, netlist
     - Bench
     - CPU a run
     - Periods
     - CPU a period
   * - dsm_ota1, unreduced
     - ota1_ac
     - 196 s (study)
     - 0
     -
   * - dsm_ota1, join_ohm 100 (the earlier setting)
     - ota1_ac
     - 8.0 s (study)
     - 0
     -
   * - dsm_ota1, join_ohm 1000
     - ota1_ac
     - 0.19 to 0.37 s (sign-off, nine points)
     - 0
     -
   * - dsm_comparator, unreduced
     - comparator
     - 250 s (study)
     - 108
     - 2.3 s
   * - dsm_comparator, defaults
     - comparator
     - 27 to 36 s (sign-off, 9 points and 40 samples)
     - 108
     - 0.25 to 0.33 s
   * - dsm_frontend, unreduced, KLU
     - settling
     - 797 s (study)
     - 3.93
     - 203 s
   * - dsm_frontend, signoff's full RC netlist, KLU
     - settling
     - 1,025 s (study)
     - 3.93
     - 261 s
   * - dsm_frontend, join_ohm 100 (the earlier setting)
     - settling
     - 122 s (study)
     - 3.93
     - 31 s
   * - dsm_frontend, join_ohm 1000
     - settling
     - 2.0 to 3.1 s (sign-off, nine points)
     - 3.93
     - 0.50 to 0.78 s
   * - dsm_frontend, join_ohm 1000
     - clocked, reltol 1e-4, 5 ns
     - 10.8 s
     - 32
     - 0.34 s (0.32 s a period more)
   * - dsm_frontend, join_ohm 1000
     - noise
     - 1.9 to 2.4 s (sign-off, three corners)
     - 0
     -
   * - dsm_frontend, sampling path kept (its setting)
     - settling
     - 3.4 to 4.1 s (sign-off in CI of commit 161ce55, nine points)
     - 3.93
     - 0.87 to 1.03 s
   * - dsm_frontend, sampling path kept (its setting)
     - clocked, reltol 1e-4, 5 ns
     - 13.8 s
     - 32
     - 0.43 s
   * - dsm_frontend, sampling path kept (its setting)
     - noise
     - 2.8 to 3.7 s (sign-off in CI of commit 161ce55, three corners)
     - 0
     -
   * - dsm_frontend, schematic
     - settling
     - 2.4 s
     - 3.93
     - 0.60 s

So the fingers, not the resistors, set the cost. Merged in the m form, which
changes no figure, they bring the settling bench of dsm_frontend from 31 s to
well under a second a period and the clocked bench to about a third of a
second a period at its defaults. The front end in the clocked bench now costs
what the architecture's budget plans for it (about 0.15 s a period at
reltol 1e-3 and 5 ns, 0.13 to 0.24 s measured), within the spread of these
runs. On the schematic the settling bench now gives 0.00049 % at tt, 27 C
against 0.0013 % in the total-width form.

CI time
-------

``.ci/run`` on a clean clone of commit 161ce55 with an empty home and a copy
of the shared folder beside it (2026-12-23) took 1,208 s held to two cores
(``taskset -c 0,1``), of which the build took 135 s and the sign-off and the
tests 1,072 s, and 784 s held to six cores (``taskset -c 2-7``, at the same
time). On all eight cores, on commit 207935f, which changed only these notes,
it took 721 s (build 109 s, sign-off and tests 611 s). Every run ended with
435 passed, 0 failed and 6 known misses that still fail. Before this work
(commit 45bd8bc), the run held to two cores had taken 2,157 s. On a clean
clone of commit e4bb791, on eight cores, it took 696 s (build 108 s, sign-off
and tests 587 s) and ended with the same counts.
