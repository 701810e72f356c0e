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
which are loaded by cascoded PMOS current sources. The cascode gate biases come
from series diode stacks fed from IBIAS, six nfet_01v8_lvt devices for the NMOS
cascodes and two pfet_01v8_lvt devices for the PMOS cascodes.

The device sizes are set by ``arrtune size``, which writes them to
build/size/dsm.tcl, and ``arrtune netlist`` fills them into
build/netlist/dsm_ota1.spice.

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

Both runs below are at tt, 27 C and VDD = 1.2 V on the schematic netlist that
``arrtune netlist`` wrote from the sizing with a 28 uA tail. The AC figures come
from ``signoff sim signoff/dsm.toml ota1_ac --schematic --corner tt``.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ota1_ac
     - ota1_cmfb_tran
   * - Differential gain
     - 58.90 dB
     - 49.16 dB
   * - CMFB level
     - 0.56023 V
     - 0.56021 V
   * - Output common mode
     - 0.6001 V
     - 0.6059 V

The two testbenches bias the OTA alike: the clocked CMFB settles the gate of the
folding sources within 0.02 mV of the level that the ideal loop sets.

The gain differs by 9.7 dB because the SC CMFB loads the outputs in this
open-loop testbench. In every period each Cs, charged to VCM minus IBIAS, takes
from its output a charge of Cs times the output's deviation, which at 8 MHz and
53 fF is a resistance of 2.36 MOhm from each output to AC ground, below the
output resistance of the OTA. A copy of the ota1_ac deck at tt, 27 C with
2.36 MOhm from each output to a VDD/2 source read 49.24 dB, 0.08 dB from the
transient, so the load accounts for the whole difference.

In the integrator the OTA works in closed loop and settles within each phase,
so the CMFB capacitors act there as a load that settles rather than as a
resistance, and the static gain that sets the leak of the integrator is the one
that ota1_ac reads. This was not simulated. The settling row on the extracted
dsm_frontend, not built yet, will include the SC CMFB as drawn. When you size the
Cs of the integrator's CMFB, keep in mind that any open-loop reading of the gain
with the CMFB in place includes its 1/(fs Cs) load.

The transient covers 28 us (224 clock periods) with a 1 ns maximum step on one
thread and took 8.7 s of CPU time in all, model loading included.
