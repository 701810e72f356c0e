* ota1_ac: open-loop AC gain of dsm_ota1

* supplies and bias
VSUP VDD 0 {vdd}
VGND VSS 0 0
IBIAS VDD IBIAS 2u

* inputs at VDD/4 with the differential output fed back at DC only
VCMI CMI 0 {vdd/4}
VDIFF DIFF 0 DC 0 AC 1
BFB FB 0 V = v(OUTP) - v(OUTN)
RFB FB FBL 1e9
CFB FBL 0 1
BINP INP 0 V = v(CMI) + 0.5 * v(DIFF) - 0.5 * v(FBL)
BINN INN 0 V = v(CMI) - 0.5 * v(DIFF) + 0.5 * v(FBL)

* common-mode loop of the bench
* The integrator's switched-capacitor CMFB is not in this cell, so an ideal
* loop sets the gate of the current sources around its nominal bias.
BCM CMFB 0 V = v(IBIAS) + 20 * ((v(OUTP) + v(OUTN)) / 2 - {vdd} / 2)

* loads of the integration phase
CLP OUTP 0 1.1p
CLN OUTN 0 1.1p

XDUT VDD VSS INP INN OUTP OUTN CMFB IBIAS dsm_ota1

* The RC netlist keeps every device terminal as its own node, some thousands
* of them; ngspice's KLU solver runs it two to four times faster than its
* default and gave the same figures to five digits (RC extraction, section
* Solver and tolerances).
.option klu

.control
ac dec 20 1 1e9
let gain = v(outp) - v(outn)
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac dc_gain_db find gain_db at=10
meas ac ugf_hz when gain_db=0
meas ac phase_at_ugf find phase_deg when gain_db=0
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + phase_at_ugf
print ugf_mhz pm_deg
op
let out_cm = (v(outp) + v(outn)) / 2
let cmfb_v = v(cmfb)
print out_cm cmfb_v

* report the periods run and the CPU of the whole run
* ngspice's own timers restart at every reset, so the CPU is read from /proc
* for the ngspice process above the shell.
echo "periods = 0"
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read(); parent = stat(os.getppid()); spice = parent if '(ngspice' in parent else stat(int(parent.rsplit(')', 1)[1].split()[1])); fields = spice.rsplit(')', 1)[1].split(); print(chr(10) + 'cpu_s', '=', '%.2f' % ((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK'))) if '(ngspice' in spice else print('cpu_s: no ngspice above the shell')"
.endc
