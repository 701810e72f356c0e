* ota1_cmfb_tran: dsm_ota1 gain with a clocked SC CMFB
* run from a folder whose .spiceinit sets ngbehavior=hsa: ngspice -b ../main/benches/ota1_cmfb_tran.sp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/dsm_ota1.spice
.temp 27
.param vdd=1.2
.param vstep=200u

* supplies and bias
VSUP VDD 0 {vdd}
VGND VSS 0 0
IBIAS VDD IBIAS 2u
VCM CM 0 {vdd/2}

* inputs at VDD/4 with the differential output fed back at DC only
VCMI CMI 0 {vdd/4}
VDIFF DIFF 0 PWL(0 0 8u 0 8.01u {vstep} 18u {vstep} 18.01u {-vstep})
BFB FB 0 V = v(OUTP) - v(OUTN)
RFB FB FBL 1e9
CFB FBL 0 1
BINP INP 0 V = v(CMI) + 0.5 * v(DIFF) - 0.5 * v(FBL)
BINN INN 0 V = v(CMI) - 0.5 * v(DIFF) + 0.5 * v(FBL)

* non-overlapping clocks, 8 MHz
* Phase 1 is high at time zero so that the operating point finds the
* sampling capacitors tied to VCM and IBIAS.
VP1 P1 0 PULSE({vdd} 0 58.5n 0.5n 0.5n 66n 125n)
VP2 P2 0 PULSE(0 {vdd} 62.5n 0.5n 0.5n 58n 125n)

* SC CMFB
* The gate has no DC path, so the operating point leaves it near ground and
* the outputs at VDD. The clocked loop brings them in within about 7 us.
XCCP CMFB OUTP sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCCN CMFB OUTN sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCSP PLATE_GATEP PLATE_OUTP sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCSN PLATE_GATEN PLATE_OUTN sky130_fd_pr__cap_mim_m3_1 W=5 L=5

XS1AP PLATE_OUTP P1 CM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 nf=1
XS1BP PLATE_GATEP P1 IBIAS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 nf=1
XS1AN PLATE_OUTN P1 CM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 nf=1
XS1BN PLATE_GATEN P1 IBIAS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 nf=1

XS2AP PLATE_OUTP P2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 nf=1
XS2BP PLATE_GATEP P2 CMFB VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 nf=1
XS2AN PLATE_OUTN P2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 nf=1
XS2BN PLATE_GATEN P2 CMFB VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 nf=1

XDUT VDD VSS INP INN OUTP OUTN CMFB IBIAS dsm_ota1

.control
set num_threads=1
tran 1n 28u 0 1n

let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2

* gain and common mode after settling
* Each sampling capacitor of the CMFB, switched at 8 MHz, loads its output like
* 1/(8 MHz Cs), about 2.4 Mohm, in this open-loop bench. The gain therefore
* reads lower than in ota1_ac, whose common-mode loop does not load the outputs.
meas tran vod_high avg vod from=17u to=18u
meas tran vod_low avg vod from=27u to=28u
meas tran vin_high avg v(diff) from=17u to=18u
meas tran vin_low avg v(diff) from=27u to=28u
meas tran out_cm avg voc from=27u to=28u
meas tran cmfb_v avg v(cmfb) from=27u to=28u
let tran_gain = (vod_high - vod_low) / (vin_high - vin_low)
let tran_gain_db = db(tran_gain)
print tran_gain_db out_cm cmfb_v

* report the periods run and the CPU of the whole run
* ngspice's own timers restart at every reset, so the CPU is read from /proc
* for the ngspice process above the shell.
let periods_run = vecmax(time) / 125n
echo "periods = $&periods_run"
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read(); parent = stat(os.getppid()); spice = parent if '(ngspice' in parent else stat(int(parent.rsplit(')', 1)[1].split()[1])); fields = spice.rsplit(')', 1)[1].split(); print(chr(10) + 'cpu_s', '=', '%.2f' % ((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK'))) if '(ngspice' in spice else print('cpu_s: no ngspice above the shell')"
.endc
.end
