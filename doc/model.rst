Loop model
==========

The loop model (lib/arrtune/model.tcl) runs the difference equations of the
modulator one clock period at a time. Both integrators integrate in p2::

    x1[n+1] = p1 x1[n] + settle1(a1 (u[n] + noise[n]) - b1 v[n])
    x2[n+1] = p2 x2[n] + settle2(a2 x1[n] - b2 v[n])
    v[n]    = sign(x2[n])

with a1 = b1 = Cs1/Cf1 = 1/8, a2 = Cs2/Cf2 = 1/4 and b2 = Cd2/Cf2 = 1/16.
Every signal is differential and normalised to the full scale, VDD. The pole
of each integrator is 1 - (Cs + Cd)/(A Cf) with the OTA's DC gain A from the
sizing. Each settling map slews at half the tail current into the phase's
load until the summing-node error is in the pair's linear range, then
settles with the closed-loop time constant, and the model keeps what is left
at the end of the 47.25 ns window. Each state is clipped at its OTA's output
range.

The first integrator's map takes the switches in series with Cs1 and the p2
load (the CMFB capacitors and the wiring) that the sizing of dsm_frontend
gives at each point. Cs2 samples x1 in p1 only, so it is not part of that
load. Until dsm_ota2 is sized, the second integrator is modelled with OTA1,
its budget's load and its budget's 1.5 kOhm of switches, and the model says
so when it runs.

The kT/C noise of the first integrator enters as white noise at the input.
Its in-band figure from the sizing (25.45 uV at 125 C) becomes a variance per
sample OSR = 128 times larger, drawn from a fixed seed.

Running the model
-----------------

``bin/arrtune model ?point?`` runs a 4096-point record at -6 dBFS at one
point of the sizing (``slowest`` for the slowest), prints the SQNR without
noise, the SNDR and SFDR with noise and the power sum of that SQNR and the
kT/C beside it, and writes the bitstream of the run with noise to
build/model/bitstream.txt. It then runs both records at the nine points and
prints the share of the output range that x1 and x2 use. The command fails
when either integrator uses more than 85 % of its range at any point, and it
names the point and the integrator.

A 4096-point record holds the in-band noise to about 1.6 dB rms, because
the band has only 16 bins. Compare figures on 65536 points, as the tests
below do.

Checks against hand figures
---------------------------

tests/model.test holds the model's figures to a second calculation. The
figures below come from the CI run of commit edaadd8.

.. list-table::
   :header-rows: 1
   :widths: 34 16 30 10 10

   * - Figure
     - Model
     - Second calculation
     - Held to
     - Test
   * - SQNR of the ideal loop, 65536 points
     - 84.70 dB
     - 84.54 dB, the linearised loop with the model's quantizer
     - 1 dB
     - 1.1
   * - SNDR at tt, 27 C, 65536 points
     - 81.98 dB
     - 81.15 dB, the power sum of 83.89 dB of SQNR and 25.45 uV
     - 1 dB
     - 5.7
   * - SNDR at ss, 125 C, 65536 points
     - 81.30 dB
     - 81.90 dB, the power sum of 86.07 dB and 25.45 uV
     - 1 dB
     - 5.7
   * - SNDR lost to twice the kT/C at tt, 27 C
     - 3.79 dB
     - 3.81 dB from the power sum
     - 1 dB
     - 5.8
   * - SNDR lost to twice the kT/C at ss, 125 C
     - 3.47 dB
     - 4.55 dB from the power sum
     - 1 dB
     - 5.8, a miss
   * - Settling error of the largest step, ss, 125 C
     - 0.0066 %
     - 0.0048 %, the settling bench on the schematic
     - factor 1.6
     - 3.1
   * - Settling error of the largest step, tt, 27 C
     - 0.0011 %
     - 0.00049 %, the settling bench on the schematic
     - factor 1.6
     - 3.5, a miss

The linearised loop replaces the 1-bit quantizer with a gain k and a white
error of power e2. Its in-band noise transfer is (1 - z^-1)^2 / (k a1 a2), so
the SQNR of a sine of amplitude A is::

    SQNR = 10 log10( (A^2 / 2) (k a1 a2)^2 5 OSR^5 / (e2 pi^4) )

With k a1 a2 = 1 and e2 = 1/3 this is the textbook 88.20 dB at -6 dBFS and
OSR 128. The model's quantizer has a gain of 20.09 instead of 32 (the least
squares fit of v on x2) and an error power of 0.3056, which together cost
3.67 dB, so the linearised loop gives 84.54 dB against the model's 84.70 dB.

The power sum adds the quantization noise of the noiseless run to the
injected noise, which passes the signal transfer function at a gain of 1 in
band::

    SNDR = -10 log10( 10^(-SQNR/10) + (noise / VDD)^2 / (A^2 / 2) )

Doubling the injected noise at ss, 125 C costs 1.1 dB less than the sum
predicts. The noiseless SQNR there is 2 dB above the noise alone, and the
run with the kT/C falls 0.6 dB under the sum while the run with twice the
kT/C lies 0.5 dB over it. The fixed seed gives that draw, and the case is
listed in signoff/pending.

At both points the bench settles further than the model predicts. At
tt, 27 C it leaves half of the model's error, because the switches and OTA1 are
faster on the schematic than the sizing's tables and time constant give. At
ss, 125 C, where the sizing is tightest, the two agree within 1.4 times.

Swing of the integrators
------------------------

The share of the output range that each integrator uses at -6 dBFS is given
in the table, from test model-1.12 in the CI run of commit edaadd8. Each peak
is of full scale. The range is OTA1's for both integrators until dsm_ota2 is
sized.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Point
     - x1 peak
     - x1 use
     - x2 peak
     - x2 use
   * - tt, -40 C
     - 0.342
     - 62 %
     - 0.131
     - 24 %
   * - tt, 27 C
     - 0.331
     - 65 %
     - 0.122
     - 24 %
   * - tt, 125 C
     - 0.337
     - 82 %
     - 0.127
     - 31 %
   * - ss, -40 C
     - 0.335
     - 63 %
     - 0.124
     - 23 %
   * - ss, 27 C
     - 0.332
     - 68 %
     - 0.121
     - 25 %
   * - ss, 125 C
     - 0.334
     - 87 %
     - 0.123
     - 32 %
   * - ff, -40 C
     - 0.330
     - 59 %
     - 0.119
     - 21 %
   * - ff, 27 C
     - 0.337
     - 64 %
     - 0.128
     - 24 %
   * - ff, 125 C
     - 0.333
     - 78 %
     - 0.123
     - 29 %

At ss, 125 C, x1 reaches 0.190 V a side below VCM and OTA1 holds 0.220 V, so
x1 uses 86.6 % of the range and ``bin/arrtune model`` fails. x1 does not clip.
The sizing asks OTA1 for 0.21 V on each side of VCM, which x1 fills to 90 %.
Two study runs were made with ``bin/arrtune size`` on copies of the sizing
code, outside the repository. The run that asked for 0.225 V found no tail
current that met every aim, because the output's low limit at ss, 125 C stayed
3 to 7 mV too high. The run that asked for 0.225 V with the NMOS cascode at a
gm/ID of 18 instead of 16 met every aim. It widens the cascode from 22 to 32
um, lowers the low limit at ss, 125 C from 0.350 to 0.334 V and costs about
one degree of predicted phase margin, which the RC netlist already has less of
than the sizing aims for. The design keeps the present cascode until OTA1 is
resized for its common-mode loop, which changes the folding node, and the miss
is listed in signoff/pending.
