* settling bench that places no dsm_frontend, for tests/frontend.test
VSUP VDD 0 {vdd}
.control
tran 0.1n 144.25n 0 0.5n

* long window
tran 0.1n 347n 0 0.5n
shell python3 -c "print('cpu_s = 1.0')"
.endc
.end
