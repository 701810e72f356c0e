* comparator: offset and decision time of dsm_comparator

* supplies, 8 MHz clock evaluating while high
VSUP VDD 0 {vdd}
VGND VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 0 0.5n 0.5n 59.5n 125n)

* differential input around VDD/2: a ramp of 0.5 mV a cycle, then a square
* wave of plus and minus 1 mV around the offset found on the ramp
.param mode=0 center=0
VCM CM 0 {vdd/2}
VRAMP RAMP 0 PWL(0 -0.024 12u 0.024)
VSQUARE SQUARE 0 PULSE(0.001 -0.001 92.5n 0.1n 0.1n 124.9n 250n)
BINP INP 0 V = v(CM) + 0.5 * ((1 - {mode}) * v(RAMP) + {mode} * ({center} + v(SQUARE)))
BINN INN 0 V = v(CM) - 0.5 * ((1 - {mode}) * v(RAMP) + {mode} * ({center} + v(SQUARE)))
COP OUTP 0 10f
CON OUTN 0 10f

XDUT VDD VSS INP INN CLK OUTP OUTN dsm_comparator

* A decision on a fraction of a millivolt needs node voltages far tighter than
* the default tolerance of 1 mV on a 1 V node.
.option reltol=1e-5 vntol=1e-8

* The RC netlist keeps every device terminal as its own node, some thousands
* of them; ngspice's KLU solver runs it two to four times faster than its
* default and gave the same figures to five digits (RC extraction, section
* Solver and tolerances).
.option klu

.control
set num_threads=1

* offset from the ramp
tran 0.5n 12u
meas tran t_flip when v(outp)={vdd/2} rise=1 td=250n
let edge = floor(t_flip / 125n) * 125n
let offset_mv = 1000 * (-0.024 + 0.048 * edge / 12u - 0.0005 / 2)
print offset_mv
let span = vecmax(time)
set ran = $&span

* decision time for 1 mV beyond the offset, alternating sign each cycle
let center_v = offset_mv / 1000
alterparam mode=1
alterparam center=$&center_v
reset
tran 0.1n 1.5u
meas tran t_rise when v(outp)={vdd/2} rise=3
meas tran t_fall when v(outp)={vdd/2} fall=3
let delay_rise = t_rise - floor(t_rise / 125n) * 125n - 0.25n
let delay_fall = t_fall - floor(t_fall / 125n) * 125n - 0.25n
let delay_ns = 1e9 * ((delay_rise gt delay_fall) * delay_rise + (delay_rise le delay_fall) * delay_fall)
print delay_ns

* report the periods run and the CPU of the whole run
* ngspice's own timers restart at every reset, so the CPU is read from /proc
* for the ngspice process above the shell.
let periods_run = ($ran + vecmax(time)) / 125n
echo "periods = $&periods_run"
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read(); parent = stat(os.getppid()); spice = parent if '(ngspice' in parent else stat(int(parent.rsplit(')', 1)[1].split()[1])); fields = spice.rsplit(')', 1)[1].split(); print(chr(10) + 'cpu_s', '=', '%.2f' % ((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK'))) if '(ngspice' in spice else print('cpu_s: no ngspice above the shell')"
.endc
