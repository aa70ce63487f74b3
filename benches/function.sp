horizon-lna function: 1 us supply ramp, then a -30 dBm tone at 1 GHz
.include $ROOT/cells/lna.spice

* solver: KLU at 0 C and above, SPARSE below
* SPARSE 1.3 orders this matrix with heavy fill-in, and its transients at 85 C ran ten to twenty
* times longer than KLU's. KLU has no absolute pivot threshold, and at -40 C it lost the DC
* operating point of some runs (the ss_cold corner at 1.8 V, carrier mismatch samples at
* ff_cold), all of which SPARSE finds. KLU does not serve .noise, which this deck does not run.

* -30 dBm available from 50 ohm is 20 mV of EMF, peak
.param tone_start=6u tone_frequency=1g tone_emf=0.02

* supply, source and load
vsup vdd 0 pwl(0 0 1u {vdd})
vsrc src 0 dc 0 sin(0 {tone_emf} {tone_frequency} {tone_start})
rsrc src p1 50
* mode pins at the row's state: en 1 on, 0 powered down; lg 0 high gain, 1 low gain
.param en=1 lg=0
ben en 0 v={en}*v(vdd)
blg lg 0 v={lg}*v(vdd)
xdut p1 out vdd 0 en lg lna
rload out 0 50

.control
set num_threads=1
if $temp >= 0
  option klu
end
set wr_singlescale
set wr_vecnames
save v(out) i(vsup) v(xdut.col) v(xdut.e2) v(xdut.in)
tran 2n 6.02u
let v(col) = v(xdut.col)
let v(e2) = v(xdut.e2)
let v(in) = v(xdut.in)
wrdata function.txt v(out) i(vsup) v(col) v(e2) v(in)
echo "tone_start = 6e-6" > function_tone.txt
echo "tone_frequency = 1e9" >> function_tone.txt
echo "tone_emf = 0.02" >> function_tone.txt
echo "temperature = $temp" >> function_tone.txt
.endc
.end
