lna_bias block bench

* supply ramp and load collectors
vsup vdd 0 pwl(0 0 1u {vdd})
varr carr 0 pwl(0 0 1u {vdd/2})
vout cout 0 pwl(0 0 1u {vdd-0.4})

xdut in vb2 ibias start vdd load_on asleep collector_off vdd 0 lna_bias

* ten npn13G2 units in parallel
.subckt units10 c b e bn
xq1 c b e bn npn13G2 Nx=1
xq2 c b e bn npn13G2 Nx=1
xq3 c b e bn npn13G2 Nx=1
xq4 c b e bn npn13G2 Nx=1
xq5 c b e bn npn13G2 Nx=1
xq6 c b e bn npn13G2 Nx=1
xq7 c b e bn npn13G2 Nx=1
xq8 c b e bn npn13G2 Nx=1
xq9 c b e bn npn13G2 Nx=1
xq10 c b e bn npn13G2 Nx=1
.ends units10

* input array, 80 units
xarr1 carr in 0 0 units10
xarr2 carr in 0 0 units10
xarr3 carr in 0 0 units10
xarr4 carr in 0 0 units10
xarr5 carr in 0 0 units10
xarr6 carr in 0 0 units10
xarr7 carr in 0 0 units10
xarr8 carr in 0 0 units10

* output stage, 20 units
xout1 cout vb2 eout 0 units10
xout2 cout vb2 eout 0 units10
xre eout 0 0 rppd w=20u l=3.35u
xcb vb2 0 cap_cmim w=82u l=82u

* servo tail diode, flag gate and wiring
vib ibias idiode 0
xmtail idiode idiode 0 0 sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmgate 0 start 0 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcstart start 0 cap_cmim w=7u l=7u

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vsup) i(varr) i(vout) i(vib) v(start) v(in) v(vb2) v(eout) v(vdd)
+ v(xdut.a) v(xdut.c8) v(xdut.e0) v(xdut.cr) v(xdut.rb) v(xdut.ka) v(xdut.p) v(xdut.c2r) v(xdut.e2r)
tran 2n 4u uic

* currents after settling
let iarr = -i(varr)
let iout = -i(vout)
let isup = -i(vsup)
meas tran i_array avg iarr from=3.6u to=4u
meas tran i_array_peak max iarr
meas tran i_stage2 avg iout from=3.6u to=4u
meas tran i_ibias avg i(vib) from=3.6u to=4u
meas tran i_supply avg isup from=3.6u to=4u
meas tran vin_v avg v(in) from=3.6u to=4u
meas tran vb2_v avg v(vb2) from=3.6u to=4u
meas tran start_v avg v(start) from=3.6u to=4u
let array_ma = i_array*1e3
let array_peak_ma = i_array_peak*1e3
let stage2_ma = i_stage2*1e3
let ibias_ua = i_ibias*1e6
let supply_ma = i_supply*1e3

* start-up times
let flag = v(start) - 0.5*v(vdd)
meas tran t_start_fall when flag=0 fall=last
let array_error = abs(iarr/i_array - 1)
meas tran t_array_settle when array_error=0.01 cross=last
let stage2_error = abs(iout/i_stage2 - 1)
meas tran t_stage2_settle when stage2_error=0.01 cross=last
let start_fall_us = t_start_fall*1e6
let array_settle_us = t_array_settle*1e6
let stage2_settle_us = t_stage2_settle*1e6

* internal npn13G2 VCE after settling
let vq2 = v(xdut.c8) - v(xdut.e0)
let vq2r = v(xdut.c2r) - v(xdut.e2r)
meas tran vce_q1 avg v(xdut.a) from=3.6u to=4u
meas tran vce_q2 avg vq2 from=3.6u to=4u
meas tran vce_qr avg v(xdut.cr) from=3.6u to=4u
meas tran vce_qa avg v(xdut.ka) from=3.6u to=4u
meas tran vce_q2r avg vq2r from=3.6u to=4u

print array_ma array_peak_ma stage2_ma ibias_ua supply_ma
print vin_v vb2_v start_v start_fall_us array_settle_us stage2_settle_us
.endc
.end
