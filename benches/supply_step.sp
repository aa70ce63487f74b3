horizon-lna supply step: npn13G2 VCE and 1 GHz gain through 0.4 V supply steps in 10 ns, from the DC operating point
.include $ROOT/cells/lna.spice

* solver: KLU at 0 C and above, SPARSE below
* SPARSE 1.3 orders this matrix with heavy fill-in, and its transients at 85 C ran ten to twenty
* times longer than KLU's. KLU has no absolute pivot threshold, and at -40 C it lost the DC
* operating point of some runs (the ss_cold corner at 1.8 V, carrier mismatch samples at
* ff_cold), all of which SPARSE finds. KLU does not serve .noise, which this deck does not run.

* supply steps down and back up with the amplifier settled
* The run starts from the DC operating point, which the post script checks, because the supply
* ramp is the idle bench's case and a ramp here would cost most of the run.
.param step=0.4 step_edge=10n step_down=1u step_up=3u run_stop=5u
.param tone_dbm=-40 tone_frequency=1g
.param tone_emf={2*sqrt(2*50*1e-3*10**(tone_dbm/10))}
.csparam step_down={step_down}
.csparam step_up={step_up}
.csparam tone_frequency={tone_frequency}
.csparam tone_emf={tone_emf}
.csparam run_stop={run_stop}
vsup vdd 0 pwl(0 {vdd} {step_down} {vdd} {step_down + step_edge} {vdd - step}
+ {step_up} {vdd - step} {step_up + step_edge} {vdd})

* small tone to read the gain, source and load
vsrc src 0 dc 0 sin(0 {tone_emf} {tone_frequency})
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
save v(vdd) i(vsup) v(out) v(xdut.col) v(xdut.in) v(xdut.vg) v(xdut.start) v(xdut.out) v(xdut.e2) v(xdut.vb2)
+ v(xdut.xbias.a) v(xdut.xbias.c8) v(xdut.xbias.e0) v(xdut.xbias.cr) v(xdut.xbias.rb)
+ v(xdut.xbias.ka) v(xdut.xbias.p) v(xdut.xbias.c2r) v(xdut.xbias.e2r) v(xdut.xservo.rep)
* A 50 ps step gives 20 points a period of the tone and 200 on each 10 ns edge. The gain is read
* from the tone's fundamental over linear segments, which reads about 0.07 dB low at 20 points
* a period before and after a step alike.
tran 50p $&run_stop 0 50p

* VCE and VBE of each npn13G2 group
let vdd = v(vdd)
let i(vdd) = i(vsup)
let vce_array = v(xdut.col)
let vbe_array = v(xdut.in)
let vce_output = v(xdut.out) - v(xdut.e2)
let vbe_output = v(xdut.vb2) - v(xdut.e2)
let vce_core_unit = v(xdut.xbias.a)
let vbe_core_unit = v(xdut.xbias.a)
let vce_core_eight = v(xdut.xbias.c8) - v(xdut.xbias.e0)
let vbe_core_eight = v(xdut.xbias.a) - v(xdut.xbias.e0)
let vce_reference = v(xdut.xbias.cr)
let vbe_reference = v(xdut.xbias.rb)
let vce_vbe_over_r = v(xdut.xbias.ka)
let vbe_vbe_over_r = v(xdut.xbias.p)
let vce_replica = v(xdut.xbias.c2r) - v(xdut.xbias.e2r)
let vbe_replica = v(xdut.vb2) - v(xdut.xbias.e2r)
let vce_load_preset = v(xdut.xservo.rep)
let vbe_load_preset = v(xdut.in)

* output, the nodes whose mean must stop moving, and the state the operating point must land in
let v(rfout) = v(out)
let v(col) = v(xdut.col)
let v(vb2) = v(xdut.vb2)
let v(vg) = v(xdut.vg)
let v(start) = v(xdut.start)
wrdata supply_step.txt vdd i(vdd) vce_array vbe_array vce_output vbe_output vce_core_unit vbe_core_unit
+ vce_core_eight vbe_core_eight vce_reference vbe_reference vce_vbe_over_r vbe_vbe_over_r vce_replica vbe_replica
+ vce_load_preset vbe_load_preset
+ v(rfout) v(col) v(vb2) v(vg) v(start)
echo "step_down = $&step_down" > supply_step_run.txt
echo "step_up = $&step_up" >> supply_step_run.txt
echo "tone_frequency = $&tone_frequency" >> supply_step_run.txt
echo "tone_emf = $&tone_emf" >> supply_step_run.txt
echo "temperature = $temp" >> supply_step_run.txt
.endc
.end
