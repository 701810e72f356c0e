OTA cell dsm_ota1
=================

dsm_ota1 is the OTA of the first integrator. It is a single-stage, fully
differential folded cascode with no common-mode feedback of its own. The
switched-capacitor CMFB sits in the integrator cell and drives the CMFB pin.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.2 V supply and the body of every PMOS device.
   * - VSS
     - supply
     - Ground and the body of every NMOS device.
   * - INP, INN
     - input
     - Differential input, common mode about VDD/4. A rise of INP raises OUTP.
   * - OUTP, OUTN
     - output
     - Differential output, common mode VDD/2 when the CMFB pin is driven.
   * - CMFB
     - input
     - Gate of the NMOS folding current sources. A higher voltage pulls both
       outputs down. The SC CMFB of the integrator cell drives it, and its
       nominal value is the voltage at IBIAS.
   * - IBIAS
     - input
     - Bias current of 2 uA sunk into the cell through a diode-connected
       nfet_01v8_lvt, from which the other biases are mirrored. Its voltage is the
       nominal CMFB level, because the folding sources are drawn as whole
       multiples of that diode's finger at the same length.

Topology
--------

The pfet_01v8_lvt input pair and its PMOS tail drive the two folding nodes,
where NMOS current sources with their gate on the CMFB pin sink the branch
current. NMOS cascodes carry the signal from the folding nodes to the outputs,
which are loaded by cascoded PMOS current sources. Every bias is mirrored from
IBIAS through units of 2 uA. The tail has a diode of its own at 1 um, because
it needs no matching and the loads' length would make it the largest device.
The cascode gates are biased by series stacks whose top device is a replica of
its cascode, so that the cascode's VGS tracks over temperature, while the
triode devices below it set the drain voltage of the current source.

The device sizes are set by ``arrtune size``, which writes them to
build/size/dsm.tcl, and ``arrtune netlist`` fills them into
build/netlist/dsm_ota1.spice.

Sizing
------

``arrtune size`` sizes OTA1 from its offset first and its speed second. The
input-referred offset sigma must stay under about 1.7 mV, or the trim can't
hold a part to 1 mV when the supply moves ("Design review of the plan",
DR11 and DR14). The budget is split into shares of 1.1 mV for the input pair,
0.75 mV for the folding sources and 0.7 mV for the loads (1.5 mV together),
each from the kit's threshold mismatch coefficient:

- The pair's gate area follows from its share. Its length is the one that
  settles fastest at tt, 27 C.
- The folding sources and the loads are whole 2 uA units of their mirror
  diode. The unit with the smallest group area that holds its share wins,
  among units at a gm/ID of at least 14 at lengths of 0.5 to 2 um. Both end up
  in weak inversion, where the group's area grows faster than its gm.
- The cascode lengths are the smallest that give 55 dB of gain and 60 degrees
  of phase margin at the three 125 C points.
- The tail current is the least that settles the largest plate step to
  0.05 % at all nine process and temperature points, with a switch resistance
  of 1.5 kOhm in series with Cs1, in the window that the clock generator
  leaves: 45 % of the 125 ns period less three times the fast corner's 2 ns
  non-overlap and 1 ns early edge, 47.25 ns.

Every finger is drawn 2 um wide, the width of the gm/ID tables, because the
kit's models are binned in finger width and a 1 um finger still sits about
10 mV off a 2 um one in threshold. For the same reason a unit of a mirror is a
whole number of fingers, and the lower devices of a bias stack keep one finger
and take their length from the voltage they must drop.

A device in weak inversion is held to a saturation voltage of at least 0.13 V
(five kT/q at 27 C). 2/(gm/ID) is smaller there, but the folding source's
drain capacitance from the tables is still rising steeply below that, and it
sets the folding node's pole. The phase margin is predicted from that pole,
with each drain taken as its capacitance from the tables plus a junction per
um of finger width from the kit's model cards.

In the CI run of commit e4bb791 the sizing gives a 36 uA tail, an input pair
of 264 um by 0.75 um, folding sources of 396 um by 2 um and loads of
270 um by 1.5 um, and the layout is 91.1 um by 114.5 um (10428 um2). The
predicted figures of ``arrtune size`` at the nine points in that run:

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 14 16 18

   * - Point
     - Tail (uA)
     - gm (uS)
     - Gain (dB)
     - Phase (deg)
     - Settling (%)
     - Offset sigma (mV)
   * - tt, -40 C
     - 34.1
     - 327
     - 55.7
     - 62.7
     - 0.0066
     - 1.48
   * - tt, 27 C
     - 38.0
     - 325
     - 56.5
     - 64.7
     - 0.0083
     - 1.44
   * - tt, 125 C
     - 42.7
     - 316
     - 56.0
     - 66.9
     - 0.0167
     - 1.41
   * - ss, -40 C
     - 29.8
     - 288
     - 55.0
     - 64.1
     - 0.0201
     - 1.52
   * - ss, 27 C
     - 34.5
     - 301
     - 56.0
     - 65.2
     - 0.0160
     - 1.45
   * - ss, 125 C
     - 39.2
     - 294
     - 55.5
     - 66.9
     - 0.0271
     - 1.42
   * - ff, -40 C
     - 38.0
     - 360
     - 56.3
     - 62.3
     - 0.0026
     - 1.45
   * - ff, 27 C
     - 41.6
     - 351
     - 56.9
     - 64.7
     - 0.0046
     - 1.42
   * - ff, 125 C
     - 47.4
     - 344
     - 56.1
     - 66.9
     - 0.0091
     - 1.40

The phase margin here is that of the integration phase, with Cs1, Cf1, the
OTA's input capacitance and a load of 0.62 pF. The settling error is the
sizing's estimate of slewing followed by a single-pole exponential. The
settling row itself is held on the RC netlist of dsm_frontend, whose figures
are given in the notes on the first integrator.

The OTA draws its tail, twice its branch current and 10 uA of bias, about
86 uA at tt, 27 C. That is over the 65 uA that "arrtune architecture" budgets
for OTA1, because the pair that the offset needs loads the summing node with
0.4 pF and lowers the feedback factor.

Predicted against simulated figures
-----------------------------------

tests/agreement.test runs the AC testbench on the schematic netlist at tt,
27 C and at the slowest point (ss, 125 C) and holds the predicted gm and gain
to ngspice within 15 %, with gain judged in V/V. In the CI run of commit
e4bb791:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Point
     - gm, predicted / ngspice
     - Error
     - Gain, predicted / ngspice
     - Error in V/V
   * - tt, 27 C
     - 325.4 / 324.7 uS
     - 0.2 %
     - 56.49 / 55.75 dB
     - 8.9 %
   * - ss, 125 C
     - 293.8 / 293.8 uS
     - 0.0 %
     - 55.55 / 54.94 dB
     - 7.3 %

The first sizing, before commit 46ea18b, predicted the gain 20 % low in V/V at
tt, 27 C and 17 % low at ss, 125 C. Two causes were found by comparing each
device's operating point with ngspice. The NMOS cascode bias, a stack of six
devices, had been taken as one device of six times the length, which leaves
out the body effect of the upper devices, so the folding node sat 25 mV low in
the prediction and the source's conductance was overstated by 45 %. The PMOS
load was a single 17.7 um finger, in another width bin of the models than the
tables' 2 um finger, and carried 39 % less current per um at the same bias.
Both are mended: the stacks are solved device by device at their own VSB, and
every finger is 2 um wide.

``signoff sim signoff/dsm.toml ota1_ac --schematic --corner tt`` read 65.3
degrees of phase margin at 27 C into 1.1 pF with unity feedback on commit
46ea18b, where the sizing's folding-node pole gave 64.0 degrees for the same
load. The extracted cell has less, as the next section shows.

Extracted figures
-----------------

``signoff run signoff/dsm.toml`` in the CI run of commit e4bb791 held
ota1_gain (at least 45 dB) on the RC-extracted dsm_ota1 (wire capacitance and
wire resistance, the reduced netlist of the notes on RC extraction) with the
AC testbench below. The figures are from that run's sign-off logs
(build/signoff/dsm/spec/ota1_ac):

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 54.89 dB, 34.1 MHz, 58.0 deg
     - 55.75 dB, 34.2 MHz, 57.2 deg
     - 55.53 dB, 33.1 MHz, 55.9 deg
   * - ss
     - 54.08 dB, 30.2 MHz, 58.9 deg
     - 55.13 dB, 31.2 MHz, 57.4 deg
     - 54.94 dB, 30.6 MHz, 55.9 deg
   * - ff
     - 55.56 dB, 37.8 MHz, 57.6 deg
     - 56.28 dB, 37.1 MHz, 57.1 deg
     - 55.83 dB, 36.4 MHz, 56.0 deg

The figures of the first RC netlist, from the sign-off on commit 8dacace that
brought in the RC netlists, differed from these by at most 0.05 dB, 0.3 MHz
and 0.1 degree.

Each entry gives the DC gain, the unity-gain frequency and the phase margin
into 1.1 pF with unity feedback. The phase margin is 6 to 9 degrees below the
schematic's, because the wiring of the 396 um folding sources and the 264 um
pair adds to the folding node, which the sizing does not model. It is a listed
miss against the sizing's 60 degree aim (arrtune:ota1:phase_margin in
signoff/pending). In the integration phase the feedback factor is about 0.77,
which lowers the loop's crossing frequency, but that case has not been
simulated on the extracted cell.

Offset
------

tests/offset.test puts 200 copies of the AC testbench, each with its own
mismatch draw, into one ngspice deck at tt, 27 C with the kit's tt_mm models
and a fixed seed, and reads the input-referred offset of each copy with the
output fed back to the input at DC. In the CI run of commit e4bb791 the sigma
is 1.233 mV against the 1.438 mV that the sizing predicts, 14 % less. The test
holds the two within 25 %, and the sigma found to the sizing's bound of
1.7 mV.

The prediction is high because the kit's threshold shift reaches the gate of a
pfet_01v8_lvt at less than its full value. In a diode at constant current
(study runs of commit 46ea18b) the VSG of a 264 um by 0.75 um device moved by
0.89 times its threshold shift, and that of a single 2 um finger in strong
inversion by 0.72 times, while the nfet_01v8_lvt moved one for one. The drawn
shifts themselves had the kit's sigma (0.78 mV against 0.77 mV for the pair
device, over 150 draws). The sizing keeps the kit's coefficient, which leaves
its offset estimate on the safe side for the trim.

AC testbench
------------

Because the cell has no CMFB, the AC testbench benches/ota1_ac.sp closes the
common-mode loop with an ideal source. It sets the CMFB pin to the IBIAS voltage
plus 20 times the deviation of the output common mode from VDD/2. The inputs sit
at VDD/4, and the differential output is fed back to the inputs only through a
path with a time constant of 1e9 s, so the operating point is balanced and the
AC sweep reads the open-loop gain. You run it at the typical corner from the
project folder with::

   signoff sim signoff/dsm.toml ota1_ac --schematic --corner tt

It prints dc_gain_db at 10 Hz, the unity-gain frequency and the phase margin at
-40, 27 and 125 C.

Clocked CMFB against the AC testbench
-------------------------------------

The testbench benches/ota1_cmfb_tran.sp replaces the ideal loop by a classic SC
CMFB and reads the low-frequency gain in a transient. It uses the input
arrangement of ota1_ac and no load capacitors, since these do not change a DC
gain. The CMFB is built as follows:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Element
     - Value
   * - Cc, each output to the CMFB node
     - cap_mim_m3_1, 10 um by 10 um (0.21 pF)
   * - Cs, one for each output
     - cap_mim_m3_1, 5 um by 5 um (53 fF)
   * - Switches
     - nfet_01v8_lvt, W = 2 um, L = 0.35 um
   * - Clocks
     - 8 MHz, two ideal phases of 58 ns with 3.5 ns non-overlap

In phase 1 each Cs is charged between VCM (VDD/2) and IBIAS. In phase 2 it is
placed between its output and the CMFB node. The CMFB node has no DC path, so
the operating point leaves it near ground with both outputs at VDD, and the
clocked loop brings the output common mode to its final value within about
7 us. The differential input then steps to +200 uV at 8 us and to -200 uV at
18 us. The differential output is averaged over the last microsecond (eight
clock periods) before the second step and before the end of the run at 28 us,
and the gain is the change of the output over the change of the input.

The testbench reads the models with ``.lib`` from the PDK and includes the
schematic netlist by a path relative to itself. ngspice must run with
``ngbehavior=hsa``, which a .spiceinit file in the run folder sets, because the
PDK's models are written for that mode. You run it from an empty folder beside
the project with::

   printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit
   ngspice -b ../main/benches/ota1_cmfb_tran.sp

Both runs below are at tt, 27 C and VDD = 1.2 V on the schematic netlist of
commit 46ea18b (36 uA tail). The AC figures come from
``signoff sim signoff/dsm.toml ota1_ac --schematic --corner tt``. The CI run of
commit e4bb791 reads the same 55.75 dB on the schematic in
tests/agreement.test.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ota1_ac
     - ota1_cmfb_tran
   * - Differential gain
     - 55.75 dB
     - 49.54 dB
   * - CMFB level
     - 0.44557 V
     - 0.44675 V
   * - Output common mode
     - 0.6002 V
     - 0.6187 V

The two testbenches bias the OTA alike: the clocked CMFB settles the gate of the
folding sources within 1.2 mV of the level that the ideal loop sets. The
classic SC CMFB in this testbench holds its capacitors between VCM and IBIAS,
which leaves the output common mode 19 mV above VDD/2.

The gain differs by 6.2 dB because the SC CMFB loads the outputs in this
open-loop testbench. In every period each Cs, charged to VCM minus IBIAS, takes
from its output a charge of Cs times the output's deviation, which at 8 MHz and
53 fF is a resistance of 2.36 MOhm from each output to AC ground, below the
output resistance of the OTA. A copy of the ota1_ac deck at tt, 27 C with
2.36 MOhm from each output to a VDD/2 source read 50.38 dB, 0.84 dB from the
transient, so the load accounts for most of the difference.

In the integrator the OTA works in closed loop and settles within each phase,
so the CMFB capacitors act there as a load that settles rather than as a
resistance, and the static gain that sets the leak of the integrator is the one
that ota1_ac reads. This was not simulated. The settling row on the RC netlist
of dsm_frontend includes the SC CMFB as drawn. When you size the
Cs of the integrator's CMFB, keep in mind that any open-loop reading of the gain
with the CMFB in place includes its 1/(fs Cs) load.

The transient covers 28 us (224 clock periods) with a 1 ns maximum step on one
thread and took 10.8 s of CPU time in all, model loading included.
