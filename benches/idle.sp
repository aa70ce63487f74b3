horizon-lna idle: supply power and npn13G2 VCE from a 1 us supply ramp, no signal
.include $ROOT/cells/lna.spice

* supply, terminated ports
vsup vdd 0 pwl(0 0 1u {vdd})
rsrc p1 0 50
xdut p1 out vdd 0 lna
rload out 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(vsup) v(xdut.col) v(xdut.in) v(xdut.out) v(xdut.e2) v(xdut.vb2)
tran 5n 6u

* VCE and VBE of each npn13G2 group
let vdd = v(vdd)
let i(vdd) = i(vsup)
let vce_array = v(xdut.col)
let vbe_array = v(xdut.in)
let vce_output = v(xdut.out) - v(xdut.e2)
let vbe_output = v(xdut.vb2) - v(xdut.e2)
wrdata idle.txt vdd i(vdd) vce_array vbe_array vce_output vbe_output
echo "settled_from = 5e-6" > idle_window.txt
.endc
.end
