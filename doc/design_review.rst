Design review findings
======================

The modulator is a fully differential second-order 1-bit switched-capacitor
delta-sigma modulator on SKY130 at 1.2 V, planned in "arrtune architecture".
"Design review of the plan" worked cases through that plan before design
started and found ten cases in which the design would fail a row or its budget,
or a sign-off figure would mislead. Each was fixed in the plan. The table gives,
for each finding, the case that failed, its severity, the fix and the part of
the project that covers it. Where that part is not built yet, the table names it
so that you know which part has to close the finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The trim coupling capacitor ended on the summing node, so the p1 reset
       of the attenuator node pulled back through Cf1 all the charge that p2
       had delivered. An ideal cell showed no drift over nine periods, so the
       trim had no reach and both offset rows failed.
     - high
     - The far plate of the coupling capacitor is switched like the top plate
       of Cs1, to VCMI in p1e and to the summing node in p2e ("arrtune
       architecture", Trim and calibration).
     - The trim step measured by the calibration testbench at tt, and a unit
       case with ideal elements that shows a nonzero step per period. Neither
       is built yet.
   * - DR2
     - OTA1 was sized for a 0.11 V output step into 1 pF, but it must move
       0.45 pC per side (0.5 pF times 0.9 V) through Cf1. With an 18 uA tail
       it slewed for 50 ns and still had 23 % error at 55 ns.
     - high
     - Cs1 is halved to 0.25 pF, within the kT/C budget. OTA1 is sized from
       the charge, its load and the switch resistance together, for about
       30 uA of tail current ("arrtune architecture", OTAs).
     - ``arrtune size`` sizes dsm_ota1 from the charge to be moved in the
       52 ns window with the switch resistance, at the slowest of the nine
       process and temperature points, and writes its checks to
       build/size/dsm.tcl. The settling row holds the RC-extracted
       dsm_frontend at the largest plate step (0.9 V per side) at every corner
       and temperature.
   * - DR3
     - At 40 % clock duty the integration window shrank to about 45 ns, and at
       ss, 125 C the gm/ID of the input pair fell from 19.6 to 15.3. An OTA1
       sized at 50 % duty from cold tables kept 1.8 % error, and the tables
       had no ss, 125 C point.
     - high
     - The clock duty is specified as 45 to 55 %, and every settling budget
       uses the 52 ns window. The tables cover tt, ss and ff at -40, 27 and
       125 C ("arrtune architecture", Clocking and Sizing).
     - ``arrtune tables`` generates the gm/ID tables at all nine points, and
       ``arrtune size`` sizes dsm_ota1 in the 52 ns window at the slowest of
       them. The settling row holds the RC-extracted dsm_frontend in the
       47.25 ns window (45 % duty, see DR12) at -40, 27 and 125 C at every
       corner.
   * - DR4
     - A divider of four diode-connected pfet_01v8_lvt devices for VCM and
       VCMI drew 2 uA at tt but 136 uA at ff, 125 C. At ss, -40 C it drew
       2.4 nA, and VCM took 230 us to settle.
     - high
     - VCM and VCMI come from a switched-capacitor ladder with no static
       current, and a startup row is added ("arrtune architecture", First
       integrator).
     - The supply_current row at ff, 125 C and the startup row at every
       corner, both on dsm_top with its reference ladder and benches, not
       built yet.
   * - DR5
     - The CI budget came to 66 minutes before counting that a fault reruns
       its whole row. At 0.52 s per cycle, as measured on 278 lvt devices, one
       modulator record of 4224 cycles would take about 35 minutes and the
       whole run about 97 minutes on 8 cores.
     - high
     - The cost per cycle has targets of 0.10 s for dsm_top and 0.02 s for the
       front-end loop, so that CI ends within 60 minutes on 2 cores under a
       ceiling of 200 CPU minutes. Records stay at 4096 points and 4 counts
       per calibration sample, and faults are counted at full cost. A missed
       target changes the plan, never the record length ("arrtune
       architecture", Budgets).
     - The CPU time and cycle count printed by every testbench, and the step
       times printed by the CI script. The modulator and front-end testbenches
       and the CI script are not built yet.
   * - DR6
     - Leakage was not budgeted at ff, 125 C, where the supply row is also
       checked, and an off pfet_01v8_lvt at L = 0.35 um leaks 0.41 uA per um
       of width there.
     - medium
     - Logic and driver PMOS devices use L of at least 0.5 um (59 nA per um),
       and the supply budget is made at ff, 125 C ("arrtune architecture",
       Sizing).
     - The supply_current row at ff, 125 C on dsm_top, not built yet.
   * - DR7
     - With the SC CMFB inside the OTA cell, the CMFB gate saw only capacitors
       in a static testbench. ngspice reported a singular matrix and left the
       gate at an arbitrary 0.556 V, so the gain rows would have been read at
       an arbitrary bias.
     - medium
     - The OTA cells have a CMFB pin, the SC CMFB sits in the integrator
       cells, and the AC testbench closes the common-mode loop with a
       testbench element. The AC gain is compared once with a transient in
       which the SC CMFB is clocked ("arrtune architecture", OTAs).
     - The ota1_ac testbench closes the loop with an ideal source, and the
       ota1_gain row is signed off at tt, ss and ff at -40, 27 and 125 C. The
       transient ota1_cmfb_tran clocks a classic SC CMFB at tt, 27 C. On the
       first OTA1 (commit 2cc813d) it set the CMFB gate within 0.02 mV of the
       ideal loop, and its open-loop gain read 7.4 dB lower because the
       switched capacitors load the outputs in that testbench ("OTA cell
       dsm_ota1", Clocked CMFB against the AC testbench). ota2_ac is not
       built yet.
   * - DR8
     - A static .noise run integrated to 31.25 kHz misses kT/C, which is
       aliased wideband noise, and the folding of OTA thermal noise, about
       8.8 times in power. The testbench read 41 uV instead of 50 uV, so the
       noisy transient was too quiet.
     - medium
     - The noise testbench integrates the total noise of each static phase for
       the white variance per sample and adds the in-band 1/f part. The white
       part is checked once against 4kT/Cs1 ("arrtune architecture", Netlists
       and benches).
     - The input_noise row on the RC-extracted dsm_frontend, and
       tests/noise.test, which holds the sampled white part of p1 to 2kT/Cs1
       by hand within 15 % in uV rms. The same comparison in V2 is a known
       miss (0.806 of the hand figure in the CI run of commit e4bb791).
   * - DR9
     - Switches sized for 8 time constants on their own left 13.8 kOhm in
       series with Cs1. With OTA1 the slowest time constant was 9.1 ns and
       settling reached only 0.66 % (1.4 % with slewing), which a testbench
       with ideal switches would have passed.
     - medium
     - One settling budget covers the switches and OTA1, and the settling row
       is measured on the extracted front end with its drawn switches
       ("arrtune architecture", OTAs).
     - ``arrtune size`` sizes the DAC and summing-node switches of
       dsm_frontend in series with Cs1 together with OTA1, and the settling row
       holds the RC-extracted dsm_frontend with its drawn switches.
   * - DR10
     - A trim reach of the mean plus 3.5 sigma failed offset_untrimmed in 18 %
       of draws of sign-off's 40 samples, and in 28 % with a 0.3 sigma mean
       shift from layout.
     - medium
     - The reach is the magnitude of the mean plus 4.5 sigma from at least 200
       samples, which fails in under 1 % of draws. The step is the reach over
       15, about 0.8 mV ("arrtune architecture", Trim and calibration).
     - The offset_untrimmed row, and a ``make mc`` run with a fresh seed at
       each review. The trim sizing, the calibration testbench and
       ``make mc`` are not built yet.

Second review of the plan and review of the next work
-----------------------------------------------------

A second reading of the plan found DR11 to DR13, and the review of the next
four pieces of work found DR14 to DR16, with four short ngspice checks. Each
case held for the plan. The Status column says where the project stands on it
today. Its figures are from the CI run of commit e4bb791 unless another run is
named. A case that is not built yet has its own row in signoff/pending, which
CI prints.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Status and covering test or run
   * - DR11
     - The trim charge is proportional to VDD, while the offset of OTA1 comes
       from threshold mismatch and stays fixed in volts. A part calibrated at
       1.14 V with a 3 sigma offset of 8 mV gets 10.5 % more trim at 1.26 V
       and keeps about 1.2 mV. A row that measures each sample at the supply
       where it was calibrated passes.
     - high
     - The row offset_supply_moved measures the code found at 1.14 V at
       1.26 V. OTA1 is sized for an input-referred offset sigma under about
       1.7 mV, so that half a step plus 10.5 % of the largest offset stays
       under 1 mV.
     - OTA1 part fixed: ``arrtune size`` holds the predicted sigma under
       1.7 mV at all nine points (1.44 mV at tt, 27 C), and tests/offset.test
       finds 1.23 mV in 200 mismatch copies of the schematic OTA. The row
       itself is not built yet (pending rows dsm:spec:offset_supply_moved*
       and arrtune:case:DR11).
   * - DR12
     - The 52 ns settling window took the fast corner's 2 ns non-overlap and
       1 ns early edge. Those are gate delays that grow at ss, 1.14 V,
       -40 C. At three times the delay the shortest p2e is 47.25 ns, which
       turns 0.1 % error into 0.27 % for a 5 ns time constant.
     - high
     - OTA1 and the settling testbench use 45 % of the period less three times
       the fast non-overlap and early edge, 47.25 ns, until the clock
       generator exists. Then its shortest p2e is measured on the extracted
       layout.
     - Sizing fixed: the window is the clock generator's budget in
       ``arrtune size`` (``arrtune::size::window``, tested by size-1.10), and
       OTA1 settles to 0.027 % at its slowest point, ss at 125 C. The
       measurement on the clock generator is not built yet (pending row
       arrtune:case:DR12).
   * - DR13
     - A 4096-point record has 16 bins in band. With a Hann window the tone
       covers bins 2 to 4 and DC bins 0 and 1, so only bins 5 to 16 counted as
       noise, about 38 % of the flicker power. 190 uV of flicker noise gave a
       true SNDR of 66.7 dB and a reading of 70.7 dB.
     - high
     - The DC value and the coherent sine are fitted by least squares and
       subtracted before the window, and every bin from DC to 31.25 kHz counts
       as noise and distortion.
     - Fixed in the Tcl FFT and in tools/fft_numpy.py. tests/fft.test reads a
       record with tones at bins 1, 2 and 4 at 65.38 dB, as the hand
       calculation gives, where the old count read 81.76 dB (fft-4.1 and
       fft-4.2). With that change (commit 6e6a4fd), the model's SNDR at
       tt, 27 C fell from 83.56 to 81.83 dB.
   * - DR14
     - A 60-sample mismatch run of the first OTA1 gave an offset sigma of
       4.05 mV, against the 1.7 mV that DR11 allows, and the plan resized
       OTA1 only after the front end would have been built around it.
     - high
     - OTA1 is sized now for an offset sigma under 1.7 mV from the kit's
       mismatch coefficients, with a DC Monte Carlo as its check.
     - Fixed. The input pair, folding sources and loads are sized from shares
       of the offset budget (1.1, 0.75 and 0.7 mV). tests/offset.test holds
       the sigma of 200 mismatch copies within 25 % of the prediction.
       OTA1 grew from 3514 um2 and a 28 uA tail before commit 46ea18b to
       10428 um2 and a 36 uA tail.
   * - DR15
     - The budget miscounted the trim faults, which reran the 40-sample
       calibration, and the trim sizing's Monte Carlo, and took per-cycle
       targets below the cost measured on a smaller circuit. The total came to
       about 180 CPU minutes.
     - high
     - The trim faults fail the cheap row offset_trimmed_applied, the trim
       Monte Carlo is committed as a generated file and checked for currency,
       and the CI time held to two cores is tracked.
     - Not built yet. It comes with the trim and calibration (pending rows
       dsm:spec:offset_trimmed_applied* and arrtune:case:DR15).
   * - DR16
     - The bootstrapped input switch has a PMOS whose n-well sits on the
       boosted node. A guard ring tied to VDD forward-biases the well, and a
       rule that holds every PMOS ring to VDD fails the correct layout.
     - high
     - The guard-ring rule takes the expected net of each ring from the bulk
       of its devices in the schematic, and every PMOS ring is tied to its
       well supply.
     - Rule fixed: rules/guard_ring.py pairs the drawn devices with the
       schematic and reads each ring's net and its devices' bulk.
       tests/test_guard_ring.py has a PMOS in its own well tied to BOOST
       (passes) and tied to VDD (fails). On dsm_frontend, ``make check`` runs
       the rule, and the charging and gate PMOS devices of both bootstrapped
       switches sit in their own wells with rings on TP and TN.

Review of the cost
------------------

The review of the first integrator measured the cost of a clocked period on
the drawn front end and read the next five pieces of work with those figures,
which found DR17 to DR25. Each case held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Status and covering test or run
   * - DR17
     - The CMFB pin of OTA1 drives the whole folding sources, about 13 pF,
       against 0.265 pF of Cc and Cr. No share of the same device gives more
       than 61 uS of common-mode transconductance, where recovery within the
       window needs about 91 uS.
     - high
     - A controlled device of its own on the CMFB pin, short for a high
       gm/Cgg, with its gate capacitance near Cc.
     - Not built yet (pending row arrtune:case:DR17).
   * - DR18
     - The kit's continuous models scale each corner's threshold shift by the
       instance's total w, so a transistor written at its total width with nf
       drew 3.9 to 8.3 % more current at ss, -40 C than its drawn fingers
       (run of 2026-12-23 in the notes on RC extraction), while
       leaving the fingers apart cost 14.8 s of CPU a period.
     - high
     - Every transistor of N fingers is one instance at one finger's width
       with m=N mult=N, in the schematic and in the RC netlists.
     - Fixed. The templates, the netlist writer and ``arrtune rc`` write that
       form. tests/fingers.test holds an m=N instance to N times one finger's
       current within 1e-9 at ss, -40 C and ff, 125 C, and its mismatch to
       400 copies of separate fingers; a form with m= or mult= dropped fails
       it. The RC extraction notes give the join chosen for each cell.
   * - DR19
     - The calibration bench counted four windows at three supplies for 40
       samples, some 4 to 12 CPU hours.
     - high
     - The 40-sample bench reads offsets by the drift of x1, and the real
       bitstream is counted only at the corners and once at the largest
       sample.
     - Not built yet (pending row arrtune:case:DR19). benches/clocked.sp is
       the clocked bench that it will build on.
   * - DR20
     - Benches printed ngspice's analysis time, which restarts at every
       ``reset``, so the settling bench left out its operating point and
       first window.
     - medium
     - Every bench prints the CPU of its whole run and the periods that it
       simulated.
     - Fixed. Every deck under benches/ prints ``cpu_s`` and ``periods``;
       tests/clocked.test holds cpu_s within 10 % of the CPU that the test
       reads from /proc.
   * - DR21
     - dsm_frontend takes 25,434 um2 (as in the CI run of commit e4bb791),
       and with budgets for the rest dsm_top comes to about 38,800 um2
       against the 40,000 um2 row.
     - high
     - The sizing forecasts dsm_top's area, and OTA1's area is studied
       against its offset split.
     - Not built yet (pending row arrtune:case:DR21).
   * - DR22
     - A CAL transmission gate passed 10.9 uA into VCM at ff, 1.26 V, 125 C,
       which would lift VCM by some 160 mV on a switched-capacitor ladder.
     - high
     - Every switch to VCM or VCMI whose far side reaches a rail is a
       T-switch, and the ladder is sized from the currents drawn at ff.
     - Not built yet (pending row arrtune:case:DR22).
   * - DR23
     - At the measured cost a period, calibration_applied, its faults and the
       modulator records took the total past the 200 CPU minute ceiling.
     - high
     - The budget is recounted at measured cost, the modulator bench stops an
       overloaded record, and 2048-point records run where the model shows
       their spread under 1 dB.
     - Partly built: the benches print their cost, and the RC netlists of
       dsm_ota1 and dsm_frontend now cost a fraction of a second a period.
       The modulator bench is not built yet (pending row arrtune:case:DR23).
   * - DR24
     - The drift reading includes OTA1's finite gain times the mean of x1,
       1.9 mV per volt, which a bench started off centre would hide.
     - medium
     - The drift bench centres x1 on zero or takes the difference of two
       readings with opposite first decisions.
     - Not built yet (pending row arrtune:case:DR24).
   * - DR25
     - OTA1 drew 98.6 uA at ff, 125 C, and its tail spread from 29.8 to
       47.4 uA from a fixed IBIAS, which puts dsm_top near 158 uA.
     - high
     - The tail's mirror chain tracks IBIAS within 10 %, and the sizing
       forecasts dsm_top's supply current.
     - Not built yet (pending row arrtune:case:DR25).
