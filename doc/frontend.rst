First integrator dsm_frontend
=============================

dsm_frontend is the first integrator of the modulator. It samples the input
differentially on Cs1 in p1, integrates the input less the DAC reference into
Cf1 in p2, and holds its output x1 for the second integrator and the comparator.
The trim array of the offset calibration is not in the cell yet.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.2 V supply and ground. They are also the DAC references.
   * - INP, INN
     - input
     - Differential input, common mode VDD/2. Full scale is plus and minus VDD
       differential, but the modulator is specified for inputs up to -6 dBFS
       (0.6 V differential peak at 1.2 V). The settling row's largest plate
       step (0.9 V per side, section "Settling" below) and the swing of x1
       ("Loop model", section "Swing of the integrators") are taken there. A
       full-scale input against the DAC steps a plate by 1.2 V per side. No
       bench here runs that step, so above -6 dBFS no row is held.
   * - P1, P1B, P1E, P1EB
     - input
     - Phase 1, its early version and their complements. Input switches and the
       CMFB refresh work in p1, the top-plate switches to VCMI in p1e. P1E must
       fall at least 1 ns before P1.
   * - P2, P2B, P2E, P2EB
     - input
     - Phase 2, its early version and their complements. DAC switches work in
       p2, the switches from the top plates to the OTA's inputs in p2e. P2E
       must fall at least 1 ns before P2. P2EB is not used inside the cell.
   * - VCM, VCMI
     - input
     - VDD/2, the reference of the output common mode, and VDD/4, the OTA's
       input common mode.
   * - IBIAS
     - input
     - 2 uA sunk into the cell. Its voltage is also the CMFB's refresh level.
   * - CAL
     - input
     - High: the input switches stay open and both input plates are tied to
       VCM in p1, so the cell integrates a zero input. The plates were at
       opposite rails after p2, so VCM gives up no net charge.
   * - D, DB
     - input
     - The decision and its complement, valid from the end of p1 to the end of
       the next p2. D high pulls the plate of INP to VDD and the plate of INN
       to VSS in p2.
   * - OUTP, OUTN
     - output
     - x1, the integrator output. OUTP - OUTN follows INP - INN. The SC CMFB
       holds the common mode near VCM but not at it. A classic SC CMFB of the
       same kind left it 19 mV above VDD/2 on the OTA alone, in the run of "OTA
       cell dsm_ota1", section "Clocked CMFB against the AC testbench"
       (schematic of commit 46ea18b, tt, 27 C). No bench here measures the
       cell's running common mode: each clocked bench starts from an operating
       point in which the bench holds the common mode at VDD/2, and runs for at
       most 4.05 us (32.4 periods) from it.

Circuit
-------

Each half has Cs1 (5 units of cap_mim_m3_1, 5 um by 5 um) with its input plate
on the switch side and its top plate on the OTA side, and Cf1 (40 units) from
the OTA's input to its output, so a1 = b1 = 1/8. The input plate is sampled in
p1 through a bootstrapped NMOS switch. Its gate rides VDD above the input while
CKIN is high. The bootstrap capacitor (6 units) is charged to VDD in the other
phase. The charging PMOS and the gate PMOS sit in an n-well of their own on the
boosted node T, and their guard ring is tied to T.

The bootstrap is sequenced so that no device sees more than 1.32 V between two
of its terminals. CKINB follows P1E and releases the capacitor's bottom plate B
after CKIN has pulled X down to it. At the end of p1, CKINB rises first and a
wide NMOS pulls B near ground while the gate still holds the input device on,
so the boosted gate comes down to VDD. Only then does CKIN fall and discharge
the gate into its own inverter.

The top plates go to VCMI in p1e and to the OTA's inputs in p2e, which is
bottom-plate sampling. The DAC switches connect each input plate to a rail in
p2, a PMOS to VDD and an NMOS to VSS, chosen by D. Their gates are driven by
inverters from pass-gate multiplexers instead of NAND and NOR gates, because
the inner node of a stack floats and a clock edge kicks it past the rail. The
pass gates and the pull devices of the multiplexers are small (1 um and
0.5 um), because their channel charge lands on an inverter's input. In
calibration each input plate has a transmission gate of its own to VCM, so
no device sits between two plates that can be at opposite rails.

Between p2 and p1 an input plate and its top plate both float, held only by
junctions. The charge of an opening DAC switch, or the gate edge of a
top-plate switch, would then lift the plate well past the rail. Eight units
from each input plate to VSS keep these kicks to some tens of millivolts. The
node X of each bootstrap carries one unit for the same reason.

The SC CMFB of OTA1 is in this cell. Four units per side (Cc) tie each output
to the CMFB gate. One unit per side (Cr) is refreshed between VCM and IBIAS in
p1 and placed across the output and the CMFB gate in p2. Every switch of the
CMFB is a transmission gate, because VCM, IBIAS and the CMFB gate sit near
mid-rail.

Every transistor is an nfet_01v8_lvt or a pfet_01v8_lvt with L of at least
0.35 um. Logic PMOS devices, the DAC PMOS and the bootstrap's charging PMOS
have L = 0.5 um, because an off pfet_01v8_lvt at L = 0.35 um leaks 0.41 uA
per um at ff, 125 C ("Design review of the plan", DR6).

Sizing
------

``arrtune size`` sizes the switches after OTA1, with the one settling budget
of OTA1 and the switches in series with Cs1. The DAC and summing-node switches
start from 400 ohm (NMOS DAC), 1500 ohm (PMOS DAC) and 700 ohm (summing node)
at the worst of the nine points, read from the gm/ID tables at 25 mV across
the switch. The settling model then adds their resistance times Cs1 to OTA1's
time constant, with the CMFB capacitors and 0.15 pF of wiring as the load in
p2. The second integrator samples x1 in p1 only, so it does not load p2. The
shares shrink until every point settles within 0.05 %.
The bootstrap capacitor is the least number of units that keeps the boosted
gate at 85 % of VDD against the gates it drives. The sizing writes its choices
and the predicted settling error, time constant, slewing time and switch
resistances at each point to build/size/dsm.tcl under dsm_frontend.

Testbenches
-----------

Every testbench of the cell is a plain ngspice deck that signoff runs on the
reduced RC netlist at its corners, and that the project's own checks run
through ``arrtune::check::bench_deck``. The summing nodes and the CMFB gate
connect to capacitors alone, so each deck first finds its operating point with
both loops of OTA1 closed through bench resistors and behavioural sources,
which reach the inner nets as xdut.sump, xdut.sumn and xdut.cmfb, and then
starts the transient from that point with the loops open.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Bench
     - Prints
     - Run by
   * - settling
     - error_pct and step_v
     - signoff at tt, ss and ff, each at -40, 27 and 125 C (settling row),
       ``arrtune stress``, tests/frontend.test
   * - noise
     - input_noise_uv and its white and flicker parts
     - signoff at tt, ss and ff (input_noise stretch row), ``arrtune noise``
   * - leak
     - leak, the loss of the held state per period
     - tests/frontend.test on the schematic at tt, 27 C
   * - clocked
     - x1 at the end of every period and its drift per period
     - tests/clocked.test on the RC netlist at tt, 27 C (three periods)

Like every bench of the project, each also prints ``periods``, the 8 MHz
periods that its transients simulated (0 for the noise bench, which has
none), and ``cpu_s``, the user and system CPU of the whole ngspice process.

Settling
~~~~~~~~

The settling bench opens in p2, which the operating point holds, samples
INP = VDD/4 and INN = 3 VDD/4 in p1, and integrates with D high, so that the
plate of INP steps from VDD/4 to VDD and the plate of INN from 3 VDD/4 to VSS.
That is the largest plate step of the loop at -6 dBFS, 0.9 V per side at
1.2 V. The integration window runs from the rise of p2 to the fall of p2e and
is 47.25 ns long: the short half of a clock at 45 % duty less three times the
fast corner's non-overlap and early edge. The phases are ideal sources with
0.5 ns edges. The output is read 20 ns after p2e falls, in the next p1, when
the summing nodes are open. A second run repeats the step with a 250 ns window,
and error_pct is the difference of the two outputs as a share of the step.
Reading the output 55 ns after p2e instead, at the end of the next p1, moved
the figure at ss, -40 C on the schematic from 0.0775 % to 0.0792 %, so the
error is held in the charge and is not a transient of the read.

The bench runs at reltol = 1e-4 with a maximum step of 0.5 ns and the default
solver. Against
a run at reltol = 1e-5 and 0.1 ns on the schematic, the figure moved by
0.0004 % at tt, 27 C and by 0.0003 % at ss, -40 C, far inside a tenth of the
row's limit (0.01 %).

Leak
~~~~

With CAL high the input plates sample VCM, and D alternates every period, so
the integrator adds plus and minus a1 in turn and its held state decays only
through OTA1's finite gain. The bench starts from a held state of +0.2 V and
of -0.2 V and takes the difference of the two runs, in which offsets and
charge injection cancel, over 24 periods. In the CI run of commit e4bb791 it
measured 2.26e-4 a period on the schematic at tt, 27 C. The model's pole,
1 - Cs1/(A Cf1), gives 2.04e-4 with the AC bench's gain of 55.75 dB, which the
measured leak exceeds by 11 %, and 1.87e-4 with the sizing's predicted
56.49 dB, which it exceeds by 21 %.

Clocked
~~~~~~~

The clocked bench runs the cell as the calibration and modulator benches will
use it, for many periods in a row. CAL is high and D alternates every period,
so the input plates sample VCM and x1 falls by Cs1/Cf1 times VDD (0.15 V) in
each period with D high and rises by as much with D low. The phases are ideal
sources with p1 first in each period. The bench starts from an operating point
with both loops closed, as the settling bench does, and reads x1 at the end of
each fall of p2, 1 ns after p2e has opened the summing nodes.

It prints x1_0 (the start) to x1_N for N periods, and drift_uv, the change per
period of the mean of two neighbouring periods, one with each decision. With a
zero input the drift is b1 times the input-referred offset of the integrator.
You set the run in .param lines, and the tolerance in the one .option line:

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - Setting
     - Default
     - Meaning
   * - periods
     - 32
     - periods simulated
   * - period, duty
     - 125n, 0.5
     - clock period and the share of it given to p1
   * - gap, edge, early
     - 2n, 0.5n, 1n
     - non-overlap, edge time, and how far p1e and p2e fall before p1 and p2
   * - tstep, maxstep
     - 0.1n, 5n
     - tstep and maximum step of the transient
   * - reltol
     - 1e-4
     - in ``.option reltol``

The step is given explicitly because without it ngspice caps the step at the
smaller of tstep and a fiftieth of the run. The bench does without KLU for the
reason given under Results.

The defaults were chosen from the runs below (2026-12-23, tt, 27 C, one thread
a run and two runs at a time, with three to five other simulations on the
machine's eight cores). They ran on the RC netlist of ``make rc`` (202
transistors, 243 nodes, 381 resistors, section Choosing the join of the RC
extraction notes). The CPU per period is cpu_s over the periods of a run of 32,
so it holds the models, the operating point and the reset, which took 1.0 to
1.1 s in a run of one period. x1 is compared at the end of each period with
the tight run, which is reltol 1e-5 with a maximum step of 0.1 ns and Gear
integration. On the netlist with every resistor joined, the same run with
trapezoidal integration stopped with "Timestep too small" at the fall of p1e
in period 19, with KLU and with the default solver; over the 18 periods that
it ran it agreed with the Gear run within 3.2 uV, and a run at 0.2 ns within
5.8 uV over all 32.

.. list-table:: Clocked bench on the RC netlist
   :header-rows: 1
   :widths: 22 16 18 24 20

   * - Settings
     - CPU per period
     - Largest difference of x1
     - Growth of the difference
     - Time points per period, accepted and rejected
   * - reltol 1e-5, 0.1 ns, Gear, KLU (reference)
     - 1.92 s
     -
     -
     - 1439 and 85
   * - reltol 1e-4, 0.5 ns
     - 0.72 s
     - 0.027 mV
     - 0.010 mV in the first 8 periods, 0.027 mV in the last 8
     - 364 and 35
   * - reltol 1e-4, 5 ns (default)
     - 0.43 s (0.47 s over 64 periods)
     - 0.042 mV
     - 0.035 mV in the first 8 periods, 0.042 mV in the last 8
     - 183 and 33
   * - reltol 1e-3, 5 ns
     - 0.26 s (0.24 s over 64 periods)
     - 0.082 mV
     - 0.052 mV in the first 8 periods, 0.082 mV in the last 8
     - 114 and 12
   * - reltol 1e-3, 5 ns, KLU
     - 0.22 s
     - 0.082 mV
     - the same as without KLU
     - 114 and 12
   * - reltol 1e-3, 80 ns
     - 0.25 s
     - 1.14 mV
     - 0.72 mV in the first 8 periods
     - 107 and 12

The CPU of one deck moved by up to half between runs with the load of the
machine, while x1 and the time points stayed the same, so the CPU figures
hold to some 30 %. The time points a period agree with those of the review of
the cost (1378, 362, 187, 114 and 107 accepted). The drift is 71.3 uV a
period in the reference. At reltol 1e-4 and 5 ns the difference stays under
0.05 mV over 32 periods for about 1.7 times the CPU of reltol 1e-3, which is
why the bench takes these defaults; it grows with the run, so a longer bench
must show its own figure against a tight run. KLU costs no more than the
default solver on this netlist. The schematic at reltol 1e-3 and 5 ns took
0.15 s a period (run on the same day at a lighter load).

Device stress
~~~~~~~~~~~~~

``arrtune stress`` runs the short window of the settling bench at all nine
points, writes every terminal of every transistor of the cell with wrdata, and
fails when any device sees more than 1.32 V between gate and source, gate and
drain or drain and source. Three parts of the circuit exist for this check:
the sequenced bootstrap discharge, the pass-gate drive of the DAC and
bootstrap gates, and the capacitors on the input plates and on X. Before
commit 4807726 brought them in, the bootstrap's gate discharge device saw
1.55 V, the calibration short between the two input plates 1.50 V, and the
inner nodes of the NAND and NOR stacks and the input plates overshot the rails
by 0.1 to 0.24 V at ff.

The check also fails when a waveform table ends more than one output step
(0.1 ns) before the stop time of the short window's tran line (144.25 ns), or
when it lacks the column of a node that a device needs.

Fault
~~~~~

tail_current_cut (tests/faults/tail_current_cut.patch) writes OTA1's tail
device at a third of the width that the sizing chose, with as many fingers as
before, so the layouts keep their floorplan. Its build remakes the sizing, the
netlists, the layouts and the RC netlists, and signoff holds the settling row
to fail. On the RC netlist of the patched copy the bench gave 0.73 % at tt,
27 C (``arrtune::check::bench_figures`` on a scratch copy, 2026-12-23), seven
times the limit. A first version cut the finger count instead, and the layout
of dsm_frontend then failed to find OTA1's IBIAS trunk, because OTA1 took
another floorplan.

Results
-------

The figures below come from the CI run of commit e4bb791, unless another run
is named. Its ``signoff run signoff/dsm.toml`` ran the benches on the reduced
RC netlist at ``join_ohm`` 1000 with the sampling path's wiring kept
(build/rc/dsm_frontend.spice), with the kit's resistor and capacitor corners,
and wrote the figure of every point to build/signoff/dsm/spec/values.csv.
The predictions are from build/size/dsm.tcl of the same build.

.. list-table:: Settling error at the largest plate step in 47.25 ns
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Point
     - Bench, %
     - Predicted, %
     - Predicted tau, ns
     - Row
   * - tt, -40 C
     - 0.0067
     - 0.0007
     - 3.94
     - met
   * - tt, 27 C
     - 0.0067
     - 0.0011
     - 4.11
     - met
   * - tt, 125 C
     - 0.0029
     - 0.0031
     - 4.55
     - met
   * - ss, -40 C
     - 0.0554
     - 0.0036
     - 4.57
     - met
   * - ss, 27 C
     - 0.0007
     - 0.0031
     - 4.53
     - met
   * - ss, 125 C
     - 0.0553
     - 0.0066
     - 4.91
     - met
   * - ff, -40 C
     - 0.0080
     - 0.0002
     - 3.53
     - met
   * - ff, 27 C
     - 0.0065
     - 0.0004
     - 3.81
     - met
   * - ff, 125 C
     - 0.0062
     - 0.0013
     - 4.20
     - met

Every point meets the settling row (at most 0.1 %), the worst with 45 % of the
limit to spare. The prediction misses the bench by more than a factor of 1.6
at every point but tt, 125 C. tests/frontend.test, which runs the bench with
the kit's resistors and capacitors at nominal, lists 5.1 (tt, 27 C) and 5.2
(ss, 125 C) as known misses and 5.4, at ss, -40 C with sign-off's high
resistors and capacitors, where the bench gives 0.0554 %. At ss, -40 C with
nominal capacitors the bench gives 0.0036 % against 0.0036 % predicted, which
test 5.3 holds. On the schematic the bench gave 0.00049 % at tt, 27 C
(0.0013 % with its transistors at their total width) in the study runs of
2026-12-23, so most of the gap is OTA1's wiring. At ss the error is dominated
by a common-mode recovery of some 40 ns after the plate step. The CMFB gate
carries about 13 pF of the folding sources against 0.21 pF of Cc per side, so
the continuous part of the common-mode loop is slow, and the outputs' common
mode drags the differential output while it recovers. The sizing's model has
no such term.

tests/frontend.test runs the settling bench on the RC netlist at the nine
points with sign-off's resistor and capacitor corners and holds each figure to
the sizing's aim of 0.05 %. The points at ss, -40 C (0.0554 %) and ss, 125 C
(0.0553 %) miss the aim and are listed as known misses (frontend-2.1, CI run
of commit edaadd8). Both
meet the sign-off row of 0.1 %. Note that ss, 27 C settles to 0.0007 % between
them, so the common-mode recovery does not follow temperature in order.

The gate of each bootstrapped input switch is measured in the settling bench's
first p1, from its midpoint to the fall of p1e, against both channel terminals
of every finger, with INP at VDD/4 and INN at 3 VDD/4 (frontend-2.2). On the
RC netlist the INN switch stays under the sizing's 85 % of VDD at every point,
from 0.765 VDD (0.964 V) at ff, 125 C to 0.844 VDD at ss, -40 C, and the INP
switch misses at ff, 125 C (0.846 VDD). All nine points are listed as known
misses. On the schematic both switches reach 0.90 VDD at tt, 27 C, so the loss
comes from the layout. The top plates of the two bootstrap capacitors couple by
13.8 fF and their bottom plates by 12.6 fF, and removing those two capacitors
from a copy of the RC netlist at tt, 27 C raised the INN gate from 0.984 to
1.002 V only, so the coupling explains part of the loss. These figures are
from the CI run of commit edaadd8, except the run without the coupling, which
was a study run on a copy of the same RC netlist.

The same test file holds the DAC switch resistance from the gm/ID tables to a
one-device ngspice deck within 5 % at ss, 125 C, with VGS = 1.14 V and
VSB = 0.1 V between table nodes (frontend-3.1 and 3.2). In the CI run of
commit edaadd8 the tables give
381.96 ohm for the NMOS against 382.28 ohm in ngspice and 1278.07 ohm for the
PMOS against 1273.85 ohm.

The reduced netlist was compared once with signoff's full RC netlist of the
same layout (``signoff extract``, 183,410 resistors) in the settling bench at
tt, 27 C (run of 2026-12-23). With KLU, whose operating point on the full
netlist agreed with the default solver's within 0.1 uV at every node, the full
netlist gave 0.00549 % and the reduced one 0.00669 % (as in the CI run), which
differ by 0.0012 %, inside a tenth of the row's limit. The RC extraction notes
give the comparison of every join with Magic's unreduced network at tt and at
ss.

.. list-table:: Input noise (noise bench on the RC netlist)
   :header-rows: 1
   :widths: 16 16 16 16 16 20

   * - Corner
     - White p1, uV a sample
     - White p2, uV a sample
     - White in band, uV
     - Flicker in band, uV
     - input_noise_uv
   * - tt
     - 157.7
     - 169.1
     - 20.4
     - 6.3
     - 21.4
   * - ss
     - 129.3
     - 145.0
     - 17.2
     - 6.2
     - 18.3
   * - ff
     - 191.7
     - 202.0
     - 24.6
     - 6.6
     - 25.5

By hand, 2kT/Cs1 for both sides at 27 C is 2 x 1.380649e-23 x 300.15 /
265.2 fF, 3.13e-8 V2 or 176.8 uV a sample. The p1 figure at tt is 0.89 of it,
because the switches' junctions sit across Cs1 and the bench integrates to ten
times the bandwidth only. On the earlier netlist at ``join_ohm`` 100, which
joined the plate wiring, it was 0.83 of it (146.7 uV). The noise notes give the method and the hand check
of tests/noise.test.

The leak of the held state is 2.261e-4 a period on the schematic at tt, 27 C,
against 2.04e-4 from the model's pole with the AC bench's gain and 1.87e-4
with the sizing's gain (see Leak above).

``arrtune stress`` on the RC netlist found the largest device voltage at
1.309 V (gate to source, at ff, -40 C), under the 1.32 V limit at all nine
points (1.318 V on the earlier netlist at ``join_ohm`` 100, in a run of
2026-12-23). The margin is some 10 mV at ff, where VDD is 1.26 V.

The cell is 90.94 um by 279.68 um (commit ee50cd7), 25,434 um2 (signoff's
dsm_frontend.area_um2), of which dsm_ota1 takes 10,411 um2. The architecture's
area budget gives 24,300 um2 to the whole modulator, so this cell alone is
over it, and the specification's 40,000 um2 for dsm_top leaves 14,566 um2 for
the second integrator, the comparator, the clock generator, the trim arrays
and the reference ladder.

Every bench prints the CPU of its whole run (cpu_s) and the periods that it
simulated. In the sign-off of the CI run of commit 161ce55 on six cores
(2026-12-23, six runs at a time) the settling bench on the RC netlist took 3.4
to 4.1 s for its 3.93 periods at the nine points, 0.87 to 1.03 s a period, and
the noise bench 2.8 to 3.7 s at the three corners. On the earlier netlist at
``join_ohm`` 100, with every finger apart, the settling bench had taken 8 to
11 s of analysis time a period, and 31 s a period of whole-run CPU in a study
run of the same day. On the schematic it took 2.4 s, 0.60 s a period, in the
study runs of that day. The RC extraction notes give the cost of every netlist
and of the clocked bench. KLU found an operating point with an inverter's
output 80 mV under VDD on the netlist at ``join_ohm`` 100, so the benches of
this cell do without it.

Layout
------

layout/dsm_frontend.tcl draws the cell in Magic from the netlist
build/netlist/dsm_frontend.spice and writes build/layout/dsm_frontend.gds. You
build it with ``make build/layout/dsm_frontend.gds``, which first builds
dsm_ota1, because the OTA is placed from its own stream as a subcell and is
not drawn again. The script takes about 5 s. Each capacitor array, the switch
rows, the two bootstrap wells and every device are cells of their own, saved
in build/layout/dsm_frontend.

The script stops when the arrays do not hold the capacitors of the netlist
or the rows do not hold each of its transistors once, so you change the grids
and row lists below together with the template.

Floorplan
~~~~~~~~~

The blocks are stacked bottom to top, each centred on the axis of the OTA.
Outside the capacitor arrays, the P side of every mirrored pair lies on the
left and the N side on the right, so that the routes of SUMP and SUMN, SP and
SN, AP and AN, and OUTP and OUTN mirror one another. The exception is where
SUMP and SUMN meet the OTA, whose INP and INN trunks lie side by side 0.7 um
apart, right of its axis.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Block
     - Contents
   * - dsm_ota1
     - The OTA as drawn. Its pins are reached on its metal4 trunks, which are
       run up to its top edge.
   * - Channel
     - Metal3 tracks that join the OTA to the bottom of the main array, and
       take VDD, VSS and IBIAS to a metal4 corridor on the left of the array.
   * - Main array
     - Cs1, Cf1, the CMFB output capacitors (XCCP, XCCN) and the input plate
       capacitors (XCAP, XCAN).
   * - Channel
     - SP, SN, AP, AN, SUMP, SUMN, CMFB, OUTP and OUTN from the top of the
       array, and the corridor, to the switch rows.
   * - Switch rows
     - Four rows of switches, bootstrap devices, logic and the SC CMFB
       switches.
   * - Channel
     - The bootstrap, refresh and X nodes up to the bootstrap array, and GP,
       GN, XP, XN and VDD to the bootstrap wells.
   * - Bootstrap array
     - The bootstrap capacitors (XCBP, XCBN), the CMFB refresh capacitors
       (XCRP, XCRN) and the X node capacitors (XCXP, XCXN). The two bootstrap
       wells sit on either side of it, 1 um away.

No clock, logic or bootstrap net enters the main array or the channels on
either side of it. In a channel, nets whose spans do not overlap can share
a track, and a mirrored pair shares one track or takes two.

Capacitor arrays
~~~~~~~~~~~~~~~~

Every capacitor is a unit cap_mim_m3_1 of 5 um by 5 um, and each array has a
ring of dummy units. The units sit at a pitch of 6.5 um across and 6.77 um up.
Bottom plates on different nets must stay 1.2 um apart (capm.2b), and a
metal3 tab that holds a via must stay 1.34 um from the next MIM plate
(capm.11).

Each column of units has its top plates joined on metal4 stripes in the gaps
on either side, so it reaches at most two top-plate nets. Where all bottom
plates of a column are on one net, they form one metal3 strip. Otherwise each
unit taps its bottom plate down to a metal2 track of its net under the column.
A dummy has its top plate shorted to its bottom plate, which is on VSS or on
the strip of its column. The top plate of each unit is contacted by a metal4
pad of 1.2 um in its middle. A pad over the whole plate would add 2.2 fF per
unit in Magic's extraction (commit 07266d8), which counts metal4 over metal3
as wiring capacitance even where the MIM plate lies between them.

The inner part of the main array is 11 columns by 11 rows. The P-side Cf1
columns lie at offsets -3, -2, +1 and +4 from the axis and the N-side columns
at -4, -1, +2 and +3, and the middle row holds the CMFB units in those
columns. Cs1 of both sides lies in the middle column about a dummy. The input
plate units of both sides share the two outer columns, which mirror each
other with the sides exchanged, and each outer column turns the stripe of its
own side towards the axis. Top row first:

.. code-block:: text

   D G F F G T F G G F D
   U G F F G S F G G F V
   V G F F G S F G G F U
   V G F F G T F G G F U
   U G F F G S F G G F V
   D K C C K D C K K C D
   U G F F G T F G G F V
   V G F F G T F G G F U
   V G F F G S F G G F U
   U G F F G T F G G F V
   D G F F G S F G G F D

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 44

   * - Unit
     - Top plate
     - Bottom plate
     - Devices
   * - F, G
     - SUMN, SUMP
     - OUTP, OUTN
     - XCFP, XCFN (Cf1)
   * - S, T
     - SP, SN
     - AP, AN
     - XCSP, XCSN (Cs1)
   * - C, K
     - CMFB
     - OUTP, OUTN
     - XCCP, XCCN
   * - U, V
     - AP, AN
     - VSS
     - XCAP, XCAN
   * - D
     - its bottom plate
     - VSS, or the strip of its column
     - dummy

Cf1, Cs1, the CMFB output capacitors and the input plate capacitors each have
both sides exactly on the centroid of the array. SUMP, SUMN, OUTP and OUTN
leave the top of the array from the column nearest the axis on the side of
their switches, so each of these pairs shares one track in the channel above.

The bootstrap array has two rows of 9 units inside its ring, which keeps it
low. Top row first:

.. code-block:: text

   N B N D Q Y B N B
   B N B X R D N B N

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 44

   * - Unit
     - Top plate
     - Bottom plate
     - Devices
   * - B, N
     - TP, TN
     - BP, BN
     - XCBP, XCBN
   * - R, Q
     - RGP, RGN
     - ROP, RON
     - XCRP, XCRN
   * - X, Y
     - XP, XN
     - VSS
     - XCXP, XCXN

Both bootstrap capacitors have their centroid on the centre of the array,
and their units in each row mirror one another with the sides exchanged. The
refresh units lie in the middle column, one in each row, and the two X node
units diagonally about the centre, so each of these pairs has its centroid on
the centre too.

Switch rows
~~~~~~~~~~~

Each row is mirrored about the axis: the P-side devices on the left, the
N-side devices in the same order on the right, and the logic shared by both
sides meets on the axis. The order of the devices within a side was picked
by trial, for the fewest tracks in the rows and the channels.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Row
     - Ring
     - Devices
   * - summing
     - p+, VSS
     - XSSP, XSCP, XSCN, XSSN
   * - inputs
     - p+, VSS
     - XSIP, XDNP, XLNP, the bootstrap NMOS XBP2, XBP4, XBP6, XBP9 and
       XBP10, the refresh switches XRAP1 and XRBP1, and the same on the N
       side
   * - pmos
     - n+, VDD
     - XDPP, XLPP, XBP8, the PMOS of the DAC gate drive (XGQA2, XGQA3,
       XGNA1, XGPA1), the PMOS of the CMFB switches (XRAP2 to XRDP2), the
       same on the N side, and the shared XGK2, XGK4, XGK7, XGK8, XGK9,
       XGL2, XGL3, XGL4, XGL6 and XGC1
   * - logic
     - p+, VSS
     - XGQA1, XGNA2, XGPA2, XRCP1, XRDP1, the same on the N side, and the
       shared XGK1, XGK3, XGK5, XGK6, XGK10, XGL1, XGL5, XGL7 and XGC2

The summing row lies next to the main array and the logic row furthest from
it. A net found in more than one row runs between them on a metal4 trunk. The
trunks of mirrored nets are placed symmetrically about the axis, and every
other trunk at the free place nearest the terminals of its net.

The metal3 tracks over each row are stacked in tiers, bottom to top, so that
the nets which must stay quiet lie next to supply or reference tracks rather
than next to clocks:

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Row
     - Tracks, bottom to top
   * - summing
     - SP, SN, SUMP and SUMN, then VSS, then P2E, VCMI and P1E
   * - inputs
     - the other nets, then VSS
   * - pmos
     - AP and AN, then VDD, then DNA, DNB, QNA and QNB, then VCM, then the
       other nets
   * - logic
     - the other nets, then VSS, then DNA, DNB, QNA and QNB

The input plates thus lie between the VSS track of the inputs row and VDD.
DNA, DNB, QNA and QNB are held by devices of 1 um. Before the tiers were
added, DNA ran beside the P2B track across the pmos row, and
``bin/arrtune stress`` on that layout (before commit 7801cf3) found 1.321 V
between the gate and the output of XGNA1 at ff, 125 C at the rise of p2, over
the limit of 1.32 V. On the schematic the same check finds at most 1.315 V, on
XGPA2 at ff, -40 C. The tiers of the inputs, pmos and logic rows make the
switch rows 2.1 um higher.

Guard rings and wells
~~~~~~~~~~~~~~~~~~~~~

Every NMOS row sits in a p+ ring tied to VSS and the PMOS row in an n+ ring
tied to VDD. The bootstrap PMOS devices have their bulk on the boosted node,
so XBP3 and XBP5 sit in an n-well of their own with their ring on TP, left of
the bootstrap array, and XBN3 and XBN5 in another on TN, right of it. Each
well is a one-row block whose trunks run down into the channel under the
bootstrap array.

When several closed rings of the right kind enclose a device, the guard-ring
rule checks the net of the innermost one.

Pins and inner nets
~~~~~~~~~~~~~~~~~~~

Every port is labelled on metal4. P2EB reaches no device, so its label sits
on a stub of its own to the left of the switch rows. The inner nets below
carry labels of dsm_frontend, which are not ports. The RC extraction keeps each
of them as a node of its name, so that a testbench reaches it as xdut.sump
and so on.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Nets
     - Label
   * - SUMP, SUMN, CMFB
     - on the OTA's pin, just above the top edge of dsm_ota1
   * - SP, SN, AP, AN
     - on the trunk, just below the bottom edge of the switch rows
   * - BP, BN, XP, XN
     - on the trunk, just above the top edge of the switch rows
   * - TP, TN
     - on the well's trunk, just below the well

The labels of the OTA are dropped inside dsm_frontend, because a net that
carries a label of the OTA and one of dsm_frontend stops Magic's resistance
extraction of the flattened cell. The drawn layers of the OTA are unchanged.

Area
~~~~

In the CI run of commit e4bb791, ``make build/layout/dsm_frontend.gds`` gives
the cell as 90.95 um by 279.69 um, and ``signoff run`` gives
dsm_frontend.area_um2 = 25,434. The width is set by dsm_ota1. The sizes of
the arrays, the switch rows and the channels below, and the area of dsm_ota1
(signoff's dsm_ota1.area_um2), are from the same run. The CI run prints
neither the outline of dsm_ota1 nor the size of the wells, which are from the
builds that brought in this table (commits d77661c to 3abf58f).

.. list-table::
   :header-rows: 1
   :widths: 40 30 15 15

   * - Part
     - Size (um)
     - um2
     - Share
   * - dsm_ota1
     - 90.94 by 114.48
     - 10,411
     - 41 %
   * - Main array, 13 by 13 units
     - 83.28 by 89.24
     - 7,432
     - 29 %
   * - Switch rows
     - 75.29 by 29.35
     - 2,210
     - 9 %
   * - Bootstrap array, 11 by 4 units
     - 70.28 by 28.31
     - 1,990
     - 8 %
   * - Bootstrap wells, two
     - 4.37 by 5.85
     - 51
     - 0.2 %
   * - Three channels across the cell
     - 6.10, 5.40 and 6.80 high
     - 1,664
     - 7 %
   * - Space beside the arrays and rows
     -
     - 1,676
     - 7 %

A unit with its spacing takes 44 um2 for 25 um2 of plate, so the main array
alone is larger than the 3,800 um2 planned for Cs1 and Cf1 with dummies. The
input plate units fill two more columns of the main array, which the width of
the OTA leaves room for, and so add no height. The height of the switch rows
is set by their tracks rather than their devices. The bootstrap array sits
above the switch rows rather than beside them, because beside them it would
move the switch rows off the axis of the summing nodes.

Checks
~~~~~~

To run DRC and LVS of the layout alone, you can use a scratch configuration,
build/cmp/frontend.toml, which includes signoff/dsm.limits.toml and lists
dsm_ota1, dsm_comparator and dsm_frontend with no extracted netlist and no
bench. Its entry for dsm_frontend is:

.. code-block:: toml

   [[cell]]
   name = "dsm_frontend"
   layout = "build/layout/dsm_frontend.gds"
   schematic = "build/netlist/dsm_frontend.spice"
   ports = "VDD VSS INP INN P1 P1B P1E P1EB P2 P2B P2E P2EB VCM VCMI IBIAS CAL D DB OUTP OUTN"
   parasitics = "rc"

The counts, the wiring capacitance, the guard-ring result and the largest
device voltage below are from the CI run of commit e4bb791. The DRC and LVS
result, the inner nets kept and the run times of the earlier netlist are from
the clean builds that brought in this section (commits 7af8c7c and 3abf58f).

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Command
     - Result
   * - ``signoff run build/cmp/frontend.toml --only drc,lvs``
     - DRC: no violation in the kit's deck or Magic's full rules. LVS: 235
       devices and 20 ports match.
   * - ``$PYTHON_EXE rules/guard_ring.py build/layout/dsm_frontend.gds --top dsm_frontend --netlist build/netlist/dsm_frontend.spice``
     - 97 NMOS and 85 PMOS devices in closed rings, 0 faults, the bootstrap
       PMOS rings on TP and TN.
   * - ``make build/rc/dsm_frontend.spice``
     - 135,405 resistors on 83,741 nodes reduced to 381 on 243, with
       3,998 fF of wiring capacitance and the 13 inner nets above kept by
       name. The reduction took 3.4 s (37 s for the whole target on commit
       3abf58f, at ``join_ohm`` 100).
   * - ``bin/arrtune stress build/rc/dsm_frontend.spice``
     - Largest device voltage 1.309 V, gate to source of xdut.x1678 of the
       RC netlist at ff, -40 C, and none over 1.32 V at the nine points
       (2 min 22 s on commit 3abf58f).
   * - ``make noise``
     - The noise bench runs at the three corners on the RC netlist, in 3.9 s
       (73 s on commit 3abf58f).
