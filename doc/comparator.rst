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
sigma, with the threshold mismatch coefficient read from the PDK's models, and
picks the smallest tail and latch that decide 1 mV within 20 ns at the slowest
of the nine process and temperature points in its own delay model. PMOS devices
use L = 0.5 um to limit leakage at ff, 125 C. The kickback bench takes the
source resistance and capacitance of the second integrator from the sizing.

The delay model reads lower than the extracted netlist at ss, -40 C, where the
input pair is in weak inversion at the 0.57 V input common mode: it predicted
15.5 ns where the extracted cell took 27.1 ns in the sign-off run below.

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

From ``signoff run signoff/dsm.toml`` on the extracted netlists (the run that
the commit adding this file was checked with). All three are stretch rows.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Figure
     - Limit
     - Result
   * - Offset, mean plus and minus 3 sigma, 40 samples at tt
     - within 20 mV
     - -16.3 to 15.2 mV
   * - Delay for 1 mV
     - at most 40 ns
     - 3.2 to 27.1 ns, worst at ss, -40 C
   * - Kickback
     - at most 5 mV
     - 2.4 to 4.5 mV, worst at ss
