* noise: sampled white and in-band flicker noise of the first integrator

* supplies, references and bias
VSUP VDD 0 {vdd}
VGND VSS 0 0
VCMS VCM 0 {vdd/2}
VCMIS VCMI 0 {vdd/4}
IBIAS VDD IBIAS 2u

* inputs at mid-rail against a decision of +1
VINP INP 0 {vdd/2}
VINN INN 0 {vdd/2}
VD D 0 {vdd}
VDB DB 0 0
VCAL CAL 0 0

* phases held static, p1 while sample is 1 and p2 while it is 0
.param sample=1
VP1 P1 0 {vdd * sample}
VP1B P1B 0 {vdd * (1 - sample)}
VP1E P1E 0 {vdd * sample}
VP1EB P1EB 0 {vdd * (1 - sample)}
VP2 P2 0 {vdd * (1 - sample)}
VP2B P2B 0 {vdd * sample}
VP2E P2E 0 {vdd * (1 - sample)}
VP2EB P2EB 0 {vdd * sample}

XDUT VDD VSS INP INN P1 P1B P1E P1EB P2 P2B P2E P2EB VCM VCMI IBIAS CAL D DB OUTP OUTN dsm_frontend

* DC paths of the floating nodes
* The summing nodes, the CMFB gate and the boosted switch gates connect to
* capacitors alone in a static phase. Each is fed from a behavioural source
* through an inductor, which is noiseless, a short at the operating point and
* 6e13 Ohm at 1 Hz. Resistors of 1e12 Ohm lost 30 mV of the summing-node
* voltage to leakage, and the boosted nodes leak 0.8 uA at ff, 125 C.
* The CMFB source is held within the rails, because at ff, 125 C ngspice
* otherwise found a latched point with the gate at 2.5 V, where the open
* CMFB switches leaked into IBIAS.
.param ldc=1e13
BCML CML 0 V = max(0, min({vdd}, v(ibias) + 20 * ((v(outp) + v(outn)) / 2 - {vdd} / 2)))
LCML CML xdut.cmfb {ldc}
BDLP DLP 0 V = {vdd} / 4 + 0.5 * (v(outp) - v(outn))
LDLP DLP xdut.sumn {ldc}
BDLN DLN 0 V = {vdd} / 4 - 0.5 * (v(outp) - v(outn))
LDLN DLN xdut.sump {ldc}
BBTP BTP 0 V = v(xdut.bp) + {vdd}
LBTP BTP xdut.tp {ldc}
BBTN BTN 0 V = v(xdut.bn) + {vdd}
LBTN BTN xdut.tn {ldc}

* test charge into the summing nodes
VQP QP 0 0 ac 0
VQN QN 0 0 ac 0 180
CQP QP xdut.sumn 1f
CQN QN xdut.sump 1f

* differential probes
* HELD is the voltage across the sampling capacitors and FED the voltage
* across the feedback capacitors.
BHELD HELD 0 V = (v(xdut.ap) - v(xdut.sp)) - (v(xdut.an) - v(xdut.sn))
BFED FED 0 V = (v(outp) - v(xdut.sumn)) - (v(outn) - v(xdut.sump))
BOUT OUT 0 V = v(outp) - v(outn)
BSUM SUM 0 V = v(xdut.sump) - v(xdut.sumn)

.control
set num_threads=1
let osr = 128

* find the p1 bandwidth
alter @vinp[acmag]=1
ac dec 20 1 100g
let response = mag(v(held))
let edge = 0.70710678 * response[0]
meas ac bandwidth_p1 when response=edge fall=1
let stop = 10 * bandwidth_p1
set bandwidth_p1 = $&bandwidth_p1
set stop = $&stop

* integrate the kT/C noise held in p1
noise v(held) vinp dec 20 1 $stop
set held_p1 = $&onoise_total

* measure the integrator gain from the DAC plate
alterparam sample=0
reset
alter @vsup[acmag]=1
ac lin 1 1k 1k
let gain = mag(v(out))
set a1 = $&gain

* find the p2 bandwidth
* The output alone rises toward 100 MHz, where charge passes through Cf1
* ahead of the OTA, so the bandwidth is read from the charge on Cf1.
alter @vsup[acmag]=0
alter @vqp[acmag]=1
alter @vqn[acmag]=1
ac dec 20 1 100g
let response = mag(v(fed))
let edge = 0.70710678 * response[0]
meas ac bandwidth_p2 when response=edge fall=1
let stop = 10 * bandwidth_p2
set bandwidth_p2 = $&bandwidth_p2
set stop = $&stop

* integrate the noise held in p2
* When the summing-node switches open, the integrator keeps Cs1 times the
* voltage across Cs1 less its value at the end of p1, so this voltage is the
* p2 noise referred to the input. The output over a1 is printed beside it.
* It adds the noise that the OTA holds at its output only for the phase,
* (Cf1 + Cs1 + Cin)/Cs1 times its input noise, which the loop shapes away.
noise v(held) vqp dec 20 1 $stop
set held_p2 = $&onoise_total
noise v(out) vqp dec 20 1 $stop
set out_p2 = $&onoise_total

* integrate the summing-node noise in band
* The OTA holds its inputs at minus its own input noise, and without
* correlated double sampling that slow noise enters the integrator with a
* gain of 1, so this is the input-referred flicker noise.
noise v(sum) vqp dec 20 1 31.25k
set flicker = $&onoise_total

* fit K/f and a white floor to the in-band spectrum
* The fit is least squares in the relative error, so every decade weighs the
* same.
setplot previous
let density = onoise_spectrum^2
let x = 1 / frequency
let w = 1 / density^2
let sxx = mean(w * x * x)
let sx = mean(w * x)
let s1 = mean(w)
let sxy = mean(w * x * density)
let sy = mean(w * density)
let flicker_k = (sxy * s1 - sy * sx) / (sxx * s1 - sx * sx)

* refer to the input
let bandwidth_p1_mhz = $bandwidth_p1 / 1e6
let bandwidth_p2_mhz = $bandwidth_p2 / 1e6
let a1 = $a1
let white_p1 = $held_p1 ^ 2
let white_p2 = $held_p2 ^ 2
let flicker_inband = $flicker ^ 2
let white_p1_uv = 1e6 * sqrt(white_p1)
let white_p2_uv = 1e6 * sqrt(white_p2)
let white_p2_out_uv = 1e6 * $out_p2 / a1
let white_inband_uv = 1e6 * sqrt((white_p1 + white_p2) / osr)
let flicker_uv = 1e6 * sqrt(flicker_inband)
let input_noise_uv = 1e6 * sqrt((white_p1 + white_p2) / osr + flicker_inband)
print bandwidth_p1_mhz bandwidth_p2_mhz a1
print white_p1_uv white_p2_uv white_p2_out_uv white_inband_uv
print flicker_uv flicker_k
print input_noise_uv

* report the periods run and the CPU of the whole run
* ngspice's own timers restart at every reset, so the CPU is read from /proc
* for the ngspice process above the shell.
echo "periods = 0"
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read(); parent = stat(os.getppid()); spice = parent if '(ngspice' in parent else stat(int(parent.rsplit(')', 1)[1].split()[1])); fields = spice.rsplit(')', 1)[1].split(); print(chr(10) + 'cpu_s', '=', '%.2f' % ((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK'))) if '(ngspice' in spice else print('cpu_s: no ngspice above the shell')"
.endc
.end
