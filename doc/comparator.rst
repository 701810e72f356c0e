Comparator cell dsm_comparator
==============================

dsm_comparator is the modulator's 1-bit quantizer. It is a StrongARM comparator
that is precharged while CLK is low (p2) and decides while CLK is high (p1),
followed by two inverters on each side and an SR latch of NAND gates that holds
the decision through p2, when the DAC uses it. The inverters keep the latch
state from loading the two StrongARM outputs unequally, which would otherwise
appear as several millivolts of hysteresis.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.2 V supply and ground.
   * - INP, INN
     - input
     - Differential input from the second integrator, common mode VDD/2.
   * - CLK
     - input
     - p1 of the modulator. High evaluates, low precharges.
   * - OUTP, OUTN
     - output
     - Latched decision. OUTP is high when INP was above INN at the last
       evaluation. Both are valid from the decision in p1 to the next one.

Sizing
------

``arrtune size`` sets the input pair from the offset aim of 15 mV at three
sigma, with the threshold mismatch coefficient read from the PDK's models. It
then tries tail and latch sizes, smallest first, and takes the first that
decides 1 mV within 20 ns at the slowest of the nine process and temperature
points in its own delay model. When no size meets that aim, it takes the first
size within the 40 ns limit of the delay row and says so in its log. This is
the case in the CI run of commit e4bb791: every size in the search needs at
least 22.3 ns at ss, 1.14 V, -40 C, so the sizing uses a tail of one 2 um
finger and the smallest latch. PMOS devices use L = 0.5 um to limit leakage
at ff, 125 C. The kickback bench takes the source resistance and capacitance
of the second integrator from the sizing.

Delay model
-----------

The model adds four phases, each worked out from the gm/ID tables at the point
in question. The D nodes (DN, DP) are the drains of the input pair and the A
nodes (AN, AP) are the latch outputs.

1. Integration. The pair current discharges the D nodes until the latch NMOS
   carries that current, which takes one latch NMOS VGS of swing.
2. Discharge. The A and D nodes then fall together until the pair leaves
   saturation. Meanwhile the input current difference charges the capacitance
   of an A node less that of a D node, which gives the differential on A at the
   start of regeneration.
3. Regeneration to VDD/2 of differential, through the latch NMOS in series with
   the output conductance of the pair at 50 mV. The PMOS pair is left out
   because the A nodes sit near one NMOS VGS above ground when regeneration
   starts, where the PMOS pair carries little current.
4. The two inverters and two NAND delays to the slower output, each stage also
   waiting half the edge of the stage before it.

Note that the pair sets the current, not the tail. At VDD/2 the input pair is
in weak inversion at ss, -40 C, and the tail transistor sits in deep triode
with its drain less than 5 mV above ground. The model therefore solves the tail
node down to 0 V and takes the current of the pair. Gates count at their
mid-rail capacitance, drains and sources at half the zero-bias gate capacitance
of their device, and every net gets 10 fF of wiring. The extracted netlist of
the run below holds 5 to 10 fF of wiring on each internal net, and the wiring
more than doubles the delay of the schematic.

The predicted delays below are from ``arrtune size``, and the extracted delays
from ``signoff run signoff/dsm.toml --only drc,lvs,pex,spec``, both run on
commit 6ff62e6, which brought in this model. The CI run of commit e4bb791
predicts the same delays.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Point
     - Predicted (ns)
     - Extracted (ns)
   * - tt, 1.2 V, -40 C
     - 7.94
     - 8.55
   * - tt, 1.2 V, 27 C
     - 5.84
     - 5.74
   * - tt, 1.2 V, 125 C
     - 5.15
     - 4.80
   * - ss, 1.14 V, -40 C
     - 23.45
     - 28.25
   * - ss, 1.14 V, 27 C
     - 11.23
     - 11.96
   * - ss, 1.14 V, 125 C
     - 7.79
     - 7.65
   * - ff, 1.26 V, -40 C
     - 4.04
     - 3.93
   * - ff, 1.26 V, 27 C
     - 3.72
     - 3.53
   * - ff, 1.26 V, 125 C
     - 3.79
     - 3.54

The model reads 17 % low at ss, -40 C and within 8 % at the other points.
On the same commit, without its wiring, the model gave 10.8 ns at ss, -40 C
and 3.1 ns at tt, 27 C, where
``signoff sim signoff/dsm.toml comparator --schematic`` on the same sizes gave
11.0 and 3.0 ns. The test suite holds the model to those two schematic
figures within 25 %.

Benches
-------

benches/comparator.sp ramps the differential input by 0.5 mV a cycle from
-24 mV to +24 mV and reads the offset from the first decision that turns
positive, to within a quarter of a millivolt. It then applies 1 mV above and below
that offset on alternate cycles and reads the delay from the CLK edge to the
latch output. The deck tightens ngspice's tolerances, because decisions on a
fraction of a millivolt are otherwise decided by solver error.

build/benches/comparator_kickback.sp, filled from benches/comparator_kickback.sp.in,
drives the inputs through the second integrator's output resistance and node
capacitance with 1 mV held, and reads the largest differential disturbance over
six decisions.

Results
-------

From ``signoff run signoff/dsm.toml`` in the CI run of commit e4bb791, on the
RC-extracted netlist (wire capacitance and resistance, the reduced netlist of
the notes on RC extraction). The run on commit 8dacace, which brought in the
RC netlists, gave the same figures. All three are stretch rows. The delay
table above is from the earlier run on wire capacitance alone; on the RC
netlist the delay is 5.99 ns at tt, 27 C and 28.68 ns at ss, -40 C.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Figure
     - Limit
     - Result
   * - Offset, mean plus and minus 3 sigma, 40 samples at tt
     - within 20 mV
     - -15.8 to 14.0 mV
   * - Delay for 1 mV
     - at most 40 ns
     - 3.7 to 28.7 ns, worst at ss, -40 C
   * - Kickback
     - at most 5 mV
     - 1.9 to 3.0 mV, worst at ff
