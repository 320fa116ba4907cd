* wrdata probe for the measurement tests, run with ngspice -b in this folder

* tap 32 runs 100 ps ahead of tap 0 one period later
vph0 ph0 0 pulse(0 1.2 1n 100p 100p 1.9n 4n)
vph32 ph32 0 pulse(0 1.2 4.9n 100p 100p 1.9n 4n)

* supply draws v(ph0)/1.2 mA, so its mean power over a period is 0.6 mW
vdd vdd 0 1.2
gload vdd 0 ph0 0 8.333333333e-4

.control
set num_threads=1
tran 50p 21n
set wr_singlescale
set wr_vecnames
wrdata wrdata_probe.txt v(ph0) v(ph32) i(vdd)
.endc
.end
