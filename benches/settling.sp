* settling: largest plate step of the first integrator in the shortest window

* supplies, references and bias
VSUP VDD 0 {vdd}
VGND VSS 0 0
VCMS VCM 0 {vdd/2}
VCMIS VCMI 0 {vdd/4}
IBIAS VDD IBIAS 2u

* inputs at -6 dBFS peak, sampled against a decision of +1
* The plate of INP steps from VDD/4 to VDD and the plate of INN from 3 VDD/4
* to VSS, 0.9 V each at 1.2 V.
VINP INP 0 {vdd/4}
VINN INN 0 {3*vdd/4}
VD D 0 {vdd}
VDB DB 0 0
VCAL CAL 0 0

* phases
* The run opens in p2, which the operating point holds, samples in p1 and
* integrates in the window from the rise of p2 to the fall of p2e, and reads
* the output in the next p1. The window is the short half of a 45 % clock
* less three times the fast corner's non-overlap and early edge; the long run
* repeats the step with a long one.
.param window=47.25n
.param gate=0.5
.param start=76n
.param stop={start + window}
VP2 P2 0 PWL(0 {vdd} 11n {vdd} 11.5n 0 {start} 0 {start + 0.5n} {vdd} {stop + 1n} {vdd} {stop + 1.5n} 0)
VP2B P2B 0 PWL(0 0 11n 0 11.5n {vdd} {start} {vdd} {start + 0.5n} 0 {stop + 1n} 0 {stop + 1.5n} {vdd})
VP2E P2E 0 PWL(0 {vdd} 10n {vdd} 10.5n 0 {start} 0 {start + 0.5n} {vdd} {stop} {vdd} {stop + 0.5n} 0)
VP2EB P2EB 0 PWL(0 0 10n 0 10.5n {vdd} {start} {vdd} {start + 0.5n} 0 {stop} 0 {stop + 0.5n} {vdd})
VP1 P1 0 PWL(0 0 13n 0 13.5n {vdd} 73.5n {vdd} 74n 0 {stop + 3.5n} 0 {stop + 4n} {vdd})
VP1B P1B 0 PWL(0 {vdd} 13n {vdd} 13.5n 0 73.5n 0 74n {vdd} {stop + 3.5n} {vdd} {stop + 4n} 0)
VP1E P1E 0 PWL(0 0 13n 0 13.5n {vdd} 72.5n {vdd} 73n 0 {stop + 3.5n} 0 {stop + 4n} {vdd})
VP1EB P1EB 0 PWL(0 {vdd} 13n {vdd} 13.5n 0 72.5n 0 73n {vdd} {stop + 3.5n} {vdd} {stop + 4n} 0)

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

.option reltol=1e-4

* No KLU here: on an earlier RC netlist of this cell it found an operating point
* with an inverter's output 80 mV under VDD, where the default solver finds
* VDD.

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

* shortest window
* The times here follow start and window above: the output is read 1 ns
* before p2 and 20 ns after p2e falls, when the summing nodes are open.
tran 0.1n 144.25n 0 0.5n
let out = v(outp) - v(outn)
meas tran before find out at=75n
meas tran short find out at=143.25n
set before_v = $&before
set short_v = $&short
let span = vecmax(time)
set ran = $&span

* long window
alterparam window=250n
reset
tran 0.1n 347n 0 0.5n
let out = v(outp) - v(outn)
meas tran settled find out at=346n

let error_pct = 100 * abs($short_v - settled) / abs(settled - $before_v)
let step_v = settled - $before_v
print step_v error_pct

* report the periods run and the CPU of the whole run
* ngspice's own timers restart at every reset, so the CPU is read from /proc
* for the ngspice process above the shell.
let periods_run = ($ran + vecmax(time)) / 125n
echo "periods = $&periods_run"
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read(); parent = stat(os.getppid()); spice = parent if '(ngspice' in parent else stat(int(parent.rsplit(')', 1)[1].split()[1])); fields = spice.rsplit(')', 1)[1].split(); print(chr(10) + 'cpu_s', '=', '%.2f' % ((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK'))) if '(ngspice' in spice else print('cpu_s: no ngspice above the shell')"
.endc
.end
