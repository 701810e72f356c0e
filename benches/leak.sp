* leak: DC leak of the first integrator with its SC CMFB clocked

* supplies, references and bias
VSUP VDD 0 {vdd}
VGND VSS 0 0
VCMS VCM 0 {vdd/2}
VCMIS VCMI 0 {vdd/4}
IBIAS VDD IBIAS 2u

* zero input through the calibration short, decisions alternating
* With CAL high the plates sample VCM, and the alternating DAC adds plus and
* minus a1 in turn, so the held state decays only through the integrator's
* finite gain.
VINP INP 0 {vdd/2}
VINN INN 0 {vdd/2}
VCAL CAL 0 {vdd}
VD D 0 PULSE(0 {vdd} 30n 0.5n 0.5n 124.5n 250n)
VDB DB 0 PULSE({vdd} 0 30n 0.5n 0.5n 124.5n 250n)

* 8 MHz phases, p1 first
VP1 P1 0 PULSE(0 {vdd} 2n 0.5n 0.5n 58n 125n)
VP1B P1B 0 PULSE({vdd} 0 2n 0.5n 0.5n 58n 125n)
VP1E P1E 0 PULSE(0 {vdd} 2n 0.5n 0.5n 57n 125n)
VP1EB P1EB 0 PULSE({vdd} 0 2n 0.5n 0.5n 57n 125n)
VP2 P2 0 PULSE(0 {vdd} 64.5n 0.5n 0.5n 58n 125n)
VP2B P2B 0 PULSE({vdd} 0 64.5n 0.5n 0.5n 58n 125n)
VP2E P2E 0 PULSE(0 {vdd} 64.5n 0.5n 0.5n 57n 125n)
VP2EB P2EB 0 PULSE({vdd} 0 64.5n 0.5n 0.5n 57n 125n)

XDUT VDD VSS INP INN P1 P1B P1E P1EB P2 P2B P2E P2EB VCM VCMI IBIAS CAL D DB OUTP OUTN dsm_frontend

* start from a held state of x0
* The operating point is found with both loops of the OTA closed through the
* bench, the differential one at x0, and the transient starts from it with
* the loops open.
.param x0=0.2
.param rloop=1k
.param gate=0.5 sump={vdd/4} sumn={vdd/4} outp={vdd/2} outn={vdd/2}
BCML CML 0 V = v(ibias) + 20 * ((v(outp) + v(outn)) / 2 - {vdd} / 2)
RCML CML xdut.cmfb {rloop}
BDLP DLP 0 V = {vdd} / 4 + 0.5 * (v(outp) - v(outn) - {x0})
RDLP DLP xdut.sumn {rloop}
BDLN DLN 0 V = {vdd} / 4 - 0.5 * (v(outp) - v(outn) - {x0})
RDLN DLN xdut.sump {rloop}
.ic v(xdut.sump)={sump} v(xdut.sumn)={sumn} v(outp)={outp} v(outn)={outn} v(xdut.cmfb)={gate}

.option reltol=1e-5

.control
set num_threads=1

* held state of +x0, then of -x0
* The difference of the two runs keeps the part that scales with the state;
* offsets and charge injection, the same in both, drop out.
set ran = 0
foreach start 0.2 -0.2
  alterparam x0=$start
  alterparam rloop=1k
  reset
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
  tran 0.5n 4.05u 0 0.5n
  let out = v(outp) - v(outn)
  meas tran early find out at=1.05u
  meas tran late find out at=4.05u
  let span = $ran + vecmax(time)
  set ran = $&span
  if $start > 0
    set early_high = $&early
    set late_high = $&late
  else
    set early_low = $&early
    set late_low = $&late
  end
end

* leak per period over the 24 periods between the two readings
let span_start = $early_high - $early_low
let span_end = $late_high - $late_low
let leak = 1 - (span_end / span_start) ^ (1 / 24)
print span_start span_end leak

* report the periods run and the CPU of the whole run
* ngspice's own timers restart at every reset, so the CPU is read from /proc
* for the ngspice process above the shell.
let periods_run = $ran / 125n
echo "periods = $&periods_run"
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read(); parent = stat(os.getppid()); spice = parent if '(ngspice' in parent else stat(int(parent.rsplit(')', 1)[1].split()[1])); fields = spice.rsplit(')', 1)[1].split(); print(chr(10) + 'cpu_s', '=', '%.2f' % ((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK'))) if '(ngspice' in spice else print('cpu_s: no ngspice above the shell')"
.endc
.end
