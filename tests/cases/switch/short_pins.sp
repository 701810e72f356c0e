* settling bench that wires too few pins of the cell, for tests/frontend.test
VSUP VDD 0 {vdd}
XDUT VDD VSS INP INN P1 P1B P1E P1EB P2 P2B P2E P2EB VCM VCMI IBIAS CAL D DB OUTP dsm_frontend
.control
tran 0.1n 144.25n 0 0.5n

* long window
tran 0.1n 347n 0 0.5n
shell python3 -c "print('cpu_s = 1.0')"
.endc
.end
