horizon-lna compression at 150 MHz: a stepped carrier, each step held until the servo and base network settle
.include $ROOT/cells/lna.spice

* solver: KLU at 0 C and above, SPARSE below
* SPARSE 1.3 orders this matrix with heavy fill-in, and its transients at 85 C ran ten to twenty
* times longer than KLU's. KLU has no absolute pivot threshold, and at -40 C it lost the DC
* operating point of some runs (the ss_cold corner at 1.8 V, carrier mismatch samples at
* ff_cold), all of which SPARSE finds. KLU does not serve .noise, which this deck does not run.

* available power of each step from 50 ohm: a small-signal reference, then steps around compression
* The last step is held longest. At -21 dBm the array saturates at the bottom of every cycle, so
* col's mean follows the load's current about six times less than at small signal and the servo
* settles with a time constant near 2.3 us instead of 0.25 us.
.param frequency=150meg quiet=0.5u reference_hold=2u step_hold=3u last_hold=6u
.param reference_dbm=-40 first_dbm=-27 step_db=3
.param emf0={2*sqrt(2*50*1e-3*10**(reference_dbm/10))}
.param emf1={2*sqrt(2*50*1e-3*10**((first_dbm + 0*step_db)/10))}
.param emf2={2*sqrt(2*50*1e-3*10**((first_dbm + 1*step_db)/10))}
.param emf3={2*sqrt(2*50*1e-3*10**((first_dbm + 2*step_db)/10))}
* Steps begin on whole periods, so every source is in phase and each one adds its increment
* to the amplitude at a zero crossing.
.param t0={quiet} t1={t0 + reference_hold}
.param t2={t1 + step_hold} t3={t2 + step_hold}
.param run_stop={t3 + last_hold}
.csparam frequency={frequency}
.csparam quiet={quiet}
.csparam reference_hold={reference_hold}
.csparam step_hold={step_hold}
.csparam last_hold={last_hold}
.csparam reference_dbm={reference_dbm}
.csparam first_dbm={first_dbm}
.csparam step_db={step_db}
.csparam run_stop={run_stop}

* supply, stepped source and load, from the DC operating point
vsup vdd 0 dc {vdd}
vs0 src n1 dc 0 sin(0 {emf0} {frequency} {t0})
vs1 n1 n2 dc 0 sin(0 {emf1 - emf0} {frequency} {t1})
vs2 n2 n3 dc 0 sin(0 {emf2 - emf1} {frequency} {t2})
vs3 n3 0 dc 0 sin(0 {emf3 - emf2} {frequency} {t3})
rsrc src p1 50
* mode pins at the row's state: en 1 on, 0 powered down; lg 0 high gain, 1 low gain
.param en=1 lg=0
ben en 0 v={en}*v(vdd)
blg lg 0 v={lg}*v(vdd)
xdut p1 out vdd 0 en lg lna
rload out 0 50

* Gear integration. With the trapezoidal rule col's one-period mean wanders by 2 to 7 mV over
* half a microsecond at -21 dBm, even after vg has stopped, because its truncation error on col's
* clipped edges changes from period to period.
.option method=gear

.control
set num_threads=1
if $temp >= 0
  option klu
end
set wr_singlescale
set wr_vecnames
save v(vdd) v(out) v(xdut.col) v(xdut.in) v(xdut.vg) v(xdut.start)
tran 2n $&run_stop

let vdd = v(vdd)
let v(col) = v(xdut.col)
let v(base) = v(xdut.in)
let v(vg) = v(xdut.vg)
let v(start) = v(xdut.start)
wrdata compression.txt vdd v(out) v(col) v(base) v(vg) v(start)
echo "frequency = $&frequency" > compression_run.txt
echo "quiet = $&quiet" >> compression_run.txt
echo "reference_hold = $&reference_hold" >> compression_run.txt
echo "step_hold = $&step_hold" >> compression_run.txt
echo "last_hold = $&last_hold" >> compression_run.txt
echo "reference_dbm = $&reference_dbm" >> compression_run.txt
echo "first_dbm = $&first_dbm" >> compression_run.txt
echo "step_db = $&step_db" >> compression_run.txt
echo "steps = 3" >> compression_run.txt
.endc
.end
