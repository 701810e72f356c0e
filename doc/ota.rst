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
       nominal CMFB level, because the folding sources are drawn 16 times the
       width of that diode at the same length.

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
``ngbehavior=hsa``, which a .spiceinit file in the run folder sets. The PDK's
own ngspice setup selects this mode for its handling of W and nf. Without it the
same deck gave a CMFB level of 0.5712 V and a gain of 48.74 dB. The transient
was run with::

   mkdir -p /work/cmfb-run && cd /work/cmfb-run
   printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit
   ngspice -b /work/main/benches/ota1_cmfb_tran.sp

Both runs are at tt, 27 C and VDD = 1.2 V on the schematic netlist:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ota1_ac (signoff sim)
     - ota1_cmfb_tran (ngspice)
   * - Differential gain
     - 56.20 dB
     - 48.80 dB
   * - CMFB level
     - 0.58141 V
     - 0.58140 V
   * - Output common mode
     - 0.6001 V
     - 0.6057 V

The transient gain is 7.40 dB below dc_gain_db of the AC testbench.

The two testbenches bias the OTA alike. The SC CMFB settles the gate of the
folding sources within 0.02 mV of the level that the ideal loop sets. It holds
the output common mode 5.6 mV above VDD/2. Of this, 2.5 mV is expected from the
classic circuit, which holds the output common mode at VCM plus the difference
between the CMFB level and IBIAS (0.57888 V). The remaining 3.2 mV was not
broken down further.

The gain differs because the SC CMFB loads the outputs in this testbench. The
output holds its differential voltage for several microseconds, and in every
period each Cs, charged to VCM minus IBIAS, takes from its output a charge of
Cs times half the differential output. At 8 MHz and 53 fF this is a resistance
of 2.36 MOhm from each output to AC ground, close to the output resistance of
the OTA. A copy of the ota1_ac run deck at tt, 27 C, with 2.36 MOhm from each
output to a VDD/2 source added, read 48.85 dB, 0.05 dB above the transient.

The transient figure is stable against the run settings. A copy with a 0.5 ns
maximum step and reltol = 1e-4 read 48.79 dB, a copy with half the input step
read 48.80 dB, and the averages of the differential output 5 us and 9 us after
each step differ by less than 0.1 uV. The run covers 28 us (224 clock periods) with a 1 ns
maximum step on one thread. In two runs it took 4.8 and 4.9 s of analysis
time, and 8.0 and 8.4 s of user CPU time in all with the model library loaded.

In the integrator the OTA works in closed loop and settles within each phase,
so the CMFB capacitors are expected to act there as a load that settles rather
than as a resistance, and the static gain that sets the leak of the integrator
is the one ota1_ac reads. This was not simulated here. The settling row on the
extracted dsm_frontend, not built yet, will include the SC CMFB as drawn. When
you size Cs of the integrator's CMFB, keep in mind that any open-loop reading
of the gain with the CMFB in place includes its 1/(fs Cs) load.
