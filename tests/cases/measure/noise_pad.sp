* noise figure testbench with a silent 50 ohm source and load
.include dut.cir
.include temperature.cir

vsrc s 0 dc 0 ac 1
rs s p1 50 noisy=0
xdut p1 out dut
rl out 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a dec sweep of noise stops at the last point below its stop frequency
noise v(out) vsrc dec 10 100meg 3g
* the noise command leaves the integrated-noise plot current
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
