Noise of the first integrator
=============================

The noise testbench (benches/noise.sp) gives the input-referred noise of
dsm_frontend in the 31.25 kHz band. A sampled circuit folds all of its
wideband noise into the band, while a static ``.noise`` run sees only the
noise below its stop frequency ("Design review of the plan", DR8). The bench
therefore holds the cell in each clock phase in turn and integrates the total
noise that the integrator keeps when the phase ends. That variance is carried
by every sample and spreads evenly up to half the clock rate, so one OSR-th of
it (OSR = 128) falls in band. The 1/f part is taken from the in-band spectrum
instead, because it does not spread. The in-band figure is::

    input_noise_uv = 1e6 * sqrt((white_p1 + white_p2) / 128 + flicker_inband)

Every figure is differential and referred to the input.

Phases
------

The bench drives the clock inputs with static sources. INP and INN sit at
VDD/2, D is high and CAL low in both phases.

.. list-table::
   :header-rows: 1
   :widths: 10 30 60

   * - Phase
     - High inputs
     - What is integrated
   * - p1
     - P1, P1E, P2B, P2EB
     - The voltage across the two sampling capacitors,
       (AP - SP) - (AN - SN), from 1 Hz to ten times the bandwidth of the
       sampling network. This is the kT/C noise of the input and VCMI
       switches.
   * - p2
     - P2, P2E, P1B, P1EB
     - The same voltage, from 1 Hz to ten times the closed-loop bandwidth.
       This is the noise of OTA1, the summing-node switches and the DAC
       switches. The summing-node voltage SUMP - SUMN from 1 Hz to 31.25 kHz
       gives the flicker noise.

Each bandwidth is found with an AC run before the noise run. In p1 the source
is INP. In p2 a differential test source drives 1 fF into each summing node,
and the bandwidth is read from the voltage across the feedback capacitors. The
output alone would mislead here, because charge passes through Cf1 ahead of
the OTA and the output response rises toward 100 MHz.

Referring the p2 noise to the input
-----------------------------------

When the summing-node switches open, the charge that the integrator keeps is
Cs1 times the voltage across Cs1, less its value at the end of p1. The voltage
across Cs1 at the end of p2 is therefore the p2 noise referred to the input,
with a gain of 1. The same holds for slow noise. The OTA holds its inputs at
minus its own input noise, and without correlated double sampling that noise
enters the integrator with a gain of 1, so the in-band summing-node spectrum
is the input-referred flicker noise.

The bench also prints the output noise divided by a1 (white_p2_out_uv), with
a1 measured from the DAC plate at 1 kHz. That figure is about ten times
larger. The output carries (Cf1 + Cs1 + Cin)/Cs1 times the OTA's input noise
during p2, but that part is not integrated. It leaves with the next phase and
is shaped by the loop, so it must not be added to the input. Use white_p2_uv.

DC paths
--------

In a static phase the summing nodes, the CMFB gate and the boosted gates of
the input switches connect to capacitors alone. Each is fed from a behavioural
source through an inductor of 1e13 H, as the settling bench closes the OTA's
loops through resistors. An inductor is noiseless, a short at the operating
point and 6e13 ohm at 1 Hz.

The trials below were made while the bench was written (commit 6afed6c).
Resistors with ``noisy=0`` were tried first. ngspice-45 honours that
parameter: in a ``.noise`` run of a 1 kOhm resistor on 1 pF, the total was 0 V
with it and 64.3 uV rms without it. The resistors failed for a different
reason. In the bench with resistors in place of the inductors (tt, 27 C, gmin
lowered to 1e-15 S), 1e12 ohm left the summing nodes 30 mV below VCMI in p2,
from leakage and gmin across the resistor, and 1e13 ohm left them at 0.48 V
instead of 0.30 V. The in-band figure was 23.88 and 24.37 uV, 2 % apart.
The boosted gates leak 0.8 uA at ff, 125 C (commit 0bae988), so a resistor
of any useful size there loses the boost.

The CMFB source is clamped to the rails. Without the clamp, ngspice found a
latched operating point at ff, 125 C, with the CMFB gate at 2.5 V and the open
CMFB switches leaking into IBIAS.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Meaning
   * - bandwidth_p1_mhz, bandwidth_p2_mhz
     - The -3 dB bandwidths of p1 and p2, in MHz.
   * - a1
     - The integrator gain from the DAC plate to the output.
   * - white_p1_uv, white_p2_uv
     - The white noise held per sample in each phase, in uV rms.
   * - white_p2_out_uv
     - The p2 output noise over a1, for comparison only.
   * - white_inband_uv
     - sqrt((white_p1 + white_p2) / 128), in uV rms.
   * - flicker_uv
     - The summing-node noise from 1 Hz to 31.25 kHz, in uV rms.
   * - flicker_k
     - K of K/f, in V2, fitted with a white floor to the in-band
       summing-node spectrum by least squares in the relative error.
   * - input_noise_uv
     - The in-band total, the figure of the input_noise row.

The bench also prints ``cycles = 0`` and its CPU time.

Results
-------

These figures come from the CI run of commit e4bb791, where tests/noise.test
runs the bench as ``bin/arrtune noise build/netlist/dsm_frontend.spice`` does,
on the schematic. arrtune loads the kit's process section alone, so its ss
and ff runs use nominal resistors and capacitors.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - white_p1_uv
     - white_p2_uv
     - white_inband_uv
     - flicker_uv
     - flicker_k (V2)
     - input_noise_uv
   * - tt, 1.2 V, 27 C
     - 153.6
     - 207.9
     - 22.8
     - 6.3
     - 2.64e-12
     - 23.7
   * - ss, 1.14 V, -40 C
     - 134.8
     - 183.7
     - 20.1
     - 6.2
     - 2.74e-12
     - 21.1
   * - ff, 1.26 V, 125 C
     - 176.7
     - 239.2
     - 26.3
     - 6.6
     - 2.70e-12
     - 27.1

The run prints white_inband_uv at tt only. The ss and ff entries of that
column are worked from the printed white figures with the formula above.

``signoff sim`` of the bench on the schematic, with the cell and the bench
listed in a sign-off configuration, applies the high and low capacitor
corners at ss and ff. On commit 6afed6c, which brought in the bench, it gave
20.2 uV at ss and 29.0 uV at ff (white_p1_uv 128.0 and 195.5). In the arrtune
runs of that commit, white_p2_out_uv was 2154, 1898 and 2498 uV at tt, ss and
ff. Added in its place, it would put the in-band total at 191 uV at tt.

The noise budget of the plan ("arrtune architecture", Budgets) allows 26 uV of kT/C for both
phases, 25 uV of OTA thermal noise and 40 uV of flicker noise, 60 uV with
27 uV of quantisation noise. At ff, 125 C the white part is 26.3 uV, against
36 uV for the kT/C and OTA thermal budgets together. The flicker noise is
6.6 uV, because OTA1's input pair is sized large for its offset. With the
quantisation noise the total is 38.3 uV.

The white parts against kT/C
----------------------------

At tt, 27 C, 2kT/Cs1 for both sides of 265.2 fF is 3.125e-8 V2 (176.8 uV rms).
A one-pole network integrated to ten times its bandwidth keeps 93.65 % of it,
171.1 uV. In the CI run of commit e4bb791 the bench gives 153.6 uV
(2.358e-8 V2), 0.898 of that in uV and 0.806 in V2. The rest is the junction
capacitance of the switches on the two plates, which adds to Cs1 in series
and lowers the held noise. A run of the bench with its p1 stop moved to
10 THz on the same schematic netlist gives 163.14 uV, which is 2kT/C for
311 fF.

The two white parts together, 6.682e-8 V2 in the CI run, are 1.069 times
4kT/Cs1. The p2 part holds the OTA's noise as well as that of its switches,
which outweighs the junction capacitance that lowers the p1 part.

Running the bench
-----------------

``bin/arrtune noise [NETLIST]`` runs the bench on NETLIST at every corner of
the specification, as given in signoff/dsm.limits.toml. The default netlist is
the RC netlist, build/rc/dsm_frontend.spice. Each corner runs in its own
folder under build/noise/run with one ngspice thread, up to ``ARRTUNE_JOBS``
(or ``nproc``) at a time. A run took about 5 s of CPU on commit 6afed6c, most
of it loading the models twice, because the deck resets the circuit between
the phases.

Each corner writes build/noise/CORNER.tcl for the modulator bench, which sets
its trnoise sources from it. ``arrtune::noise::read_figures`` reads such a
file and fails on a missing file, a missing figure, or a value that is not a
number above zero. arrtune noise itself fails when a run printed an ngspice
error or a figure that is missing, garbled, zero or negative.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Key
     - Value
   * - noise(netlist)
     - The netlist that the figures come from.
   * - noise(corner.name), noise(corner.process), noise(corner.vdd), noise(corner.temp)
     - The corner.
   * - noise(white_p1_v), noise(white_p2_v)
     - The white noise held per sample in each phase, in V rms.
   * - noise(white_v)
     - Both together, in V rms per sample, the amplitude of a white trnoise
       source with one value a clock period.
   * - noise(flicker_k_v2)
     - K of K/f, in V2.
   * - noise(white_inband_uv), noise(flicker_uv), noise(input_noise_uv)
     - The in-band figures, in uV rms.

The bench probes these inner nets of dsm_frontend, so an extracted netlist
must keep their names: AP, AN, SP, SN, SUMP, SUMN, CMFB, BP, BN, TP and TN.

tests/noise.test runs the bench at the three corners on the schematic and
once more at tt with 1e14 H in the DC paths. It holds white_p1_uv at tt within
15 % of the hand figure of 171.1 uV (noise-4.2). The same comparison in V2 is
kept as a known miss (noise-4.3). In the CI run of commit e4bb791 every
in-band figure of the 1e14 H run agreed with the 1e13 H run to six digits,
and white_p1_uv was 0.898 of the hand figure in uV and 0.806 in V2, a miss by
19.4 %. The test also holds the corner reader and the file reader to their
cases, each with a case just past every check.
