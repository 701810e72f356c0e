* clocked: the first integrator clocked at 8 MHz with decisions alternating

* supplies, references and bias
VSUP VDD 0 {vdd}
VGND VSS 0 0
VCMS VCM 0 {vdd/2}
VCMIS VCMI 0 {vdd/4}
IBIAS VDD IBIAS 2u

* zero input through the calibration short
* With CAL high the plates sample VCM, so x1 moves only by the DAC's step,
* down with D high and up with D low. D changes in the middle of p1.
VINP INP 0 {vdd/2}
VINN INN 0 {vdd/2}
VCAL CAL 0 {vdd}
VD D 0 PULSE(0 {vdd} {duty*period/2} {edge} {edge} {period - edge} {2*period})
VDB DB 0 PULSE({vdd} 0 {duty*period/2} {edge} {edge} {period - edge} {2*period})

* phases, p1 first
* Each period starts with p1, which rises after the non-overlap gap, and ends
* with the fall of p2. p1e and p2e fall early by the given time.
.param period=125n duty=0.5 gap=2n edge=0.5n early=1n
.param high1={duty*period - gap - 2*edge}
.param high2={(1 - duty)*period - gap - 2*edge}
VP1 P1 0 PULSE(0 {vdd} {gap} {edge} {edge} {high1} {period})
VP1B P1B 0 PULSE({vdd} 0 {gap} {edge} {edge} {high1} {period})
VP1E P1E 0 PULSE(0 {vdd} {gap} {edge} {edge} {high1 - early} {period})
VP1EB P1EB 0 PULSE({vdd} 0 {gap} {edge} {edge} {high1 - early} {period})
VP2 P2 0 PULSE(0 {vdd} {duty*period + gap} {edge} {edge} {high2} {period})
VP2B P2B 0 PULSE({vdd} 0 {duty*period + gap} {edge} {edge} {high2} {period})
VP2E P2E 0 PULSE(0 {vdd} {duty*period + gap} {edge} {edge} {high2 - early} {period})
VP2EB P2EB 0 PULSE({vdd} 0 {duty*period + gap} {edge} {edge} {high2 - early} {period})

XDUT VDD VSS INP INN P1 P1B P1E P1EB P2 P2B P2E P2EB VCM VCMI IBIAS CAL D DB OUTP OUTN dsm_frontend

* start at rest
* The summing nodes and the CMFB gate connect to capacitors alone. The
* operating point is found with both loops of the OTA closed through the
* bench (rloop small), and the transient starts from it with the loops open.
.param rloop=1k
.param gate=0.5 sump={vdd/4} sumn={vdd/4} outp={vdd/2} outn={vdd/2}
BCML CML 0 V = v(ibias) + 20 * ((v(outp) + v(outn)) / 2 - {vdd} / 2)
RCML CML xdut.cmfb {rloop}
BDLP DLP 0 V = {vdd} / 4 + 0.5 * (v(outp) - v(outn))
RDLP DLP xdut.sumn {rloop}
BDLN DLN 0 V = {vdd} / 4 - 0.5 * (v(outp) - v(outn))
RDLN DLN xdut.sump {rloop}
.ic v(xdut.sump)={sump} v(xdut.sumn)={sumn} v(outp)={outp} v(outn)={outn} v(xdut.cmfb)={gate}

* length of the run, time step and tolerance
* tstep matters beyond the output grid: without a maximum step ngspice caps
* the step at the smaller of tstep and a fiftieth of the run. At reltol 1e-5
* and a 0.1 ns step the trapezoidal rule stopped on a timestep too small at a
* fall of p1e after 18 periods, with KLU and without, where Gear ran through.
.param periods=32 tstep=0.1n maxstep=5n
.option reltol=1e-4
.csparam periods={periods}
.csparam period={period}
.csparam stop={periods*period}
.csparam tstep={tstep}
.csparam maxstep={maxstep}

* No KLU here, as in the settling bench: on an earlier RC netlist of this
* cell it found an operating point with an inverter's output 80 mV under VDD.

.control
set num_threads=1

* operating point with the loops closed
op
let gate_v = v(xdut.cmfb)
let sump_v = v(xdut.sump)
let sumn_v = v(xdut.sumn)
let outp_v = v(outp)
let outn_v = v(outn)
alterparam gate=$&gate_v
alterparam sump=$&sump_v
alterparam sumn=$&sumn_v
alterparam outp=$&outp_v
alterparam outn=$&outn_v
alterparam rloop=1e12
reset

* clock the periods with the loops open
tran $&tstep $&stop 0 $&maxstep
rusage accept rejected

* read x1 at the end of each p2 fall
* p2e has opened the summing nodes 1 ns before, so x1 is held. x1_0 is the
* start and x1_K the end of period K.
let out = v(outp) - v(outn)
let k = 0
while k <= periods
  let read_at = k * period
  meas tran x1_$&k find out at=$&read_at
  let k = k + 1
end

* drift of the mean of two periods, one with each decision
if periods gt 2
  let last = periods
  let prior = periods - 1
  let drift_uv = 1e6 * ((x1_$&last + x1_$&prior) - (x1_2 + x1_1)) / (2 * (periods - 2))
  print drift_uv
end

* report the periods run and the CPU of the whole run
* ngspice's own timers restart at every reset, so the CPU is read from /proc
* for the ngspice process above the shell.
let periods_run = vecmax(time) / period
echo "periods = $&periods_run"
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read(); parent = stat(os.getppid()); spice = parent if '(ngspice' in parent else stat(int(parent.rsplit(')', 1)[1].split()[1])); fields = spice.rsplit(')', 1)[1].split(); print(chr(10) + 'cpu_s', '=', '%.2f' % ((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK'))) if '(ngspice' in spice else print('cpu_s: no ngspice above the shell')"
.endc
.end
