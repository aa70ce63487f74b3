horizon-lna enable sequence: short en-low pulses and slow en edges on a settled amplifier
.include $ROOT/cells/lna.spice

* solver: KLU at 0 C and above, SPARSE below
* SPARSE 1.3 orders this matrix with heavy fill-in, and its transients at 85 C ran ten to twenty
* times longer than KLU's. KLU has no absolute pivot threshold, and at -40 C it lost the DC
* operating point of some runs (the ss_cold corner at 1.8 V, carrier mismatch samples at
* ff_cold), all of which SPARSE finds. KLU does not serve .noise, which this deck does not run.

* en sequence
* From the DC operating point with en high, en drops for 50, 80 and 150 ns, each pulse on a
* settled amplifier, then falls over slow_edge, stays low for low_hold and rises over slow_edge.
* Every step is given gap to settle again, and the post script refuses a run that has not.
.param first_at=1.5u gap=5u slow_edge=10u low_hold=1.5u
.param pulse1=50n pulse2=80n pulse3=150n
.param edge=1n
.param at1={first_at} at2={at1 + gap} at3={at2 + gap} fall_at={at3 + gap}
.param rise_at={fall_at + slow_edge + low_hold}
.param run_stop={rise_at + slow_edge + gap}
.csparam at1={at1}
.csparam at2={at2}
.csparam at3={at3}
.csparam fall_at={fall_at}
.csparam rise_at={rise_at}
.csparam run_stop={run_stop}
.csparam pulse1={pulse1}
.csparam pulse2={pulse2}
.csparam pulse3={pulse3}
.csparam slow_edge={slow_edge}
.csparam gap={gap}

* supply, terminated ports, en through 1k, lg low
vsup vdd 0 dc {vdd}
* en is a control source times vdd, as the other benches drive their mode pins; with a PWL source
* of its own on en the DC operating point failed to converge at tt
vstate state 0 pwl(0 1
+ {at1} 1 {at1 + edge} 0 {at1 + pulse1} 0 {at1 + pulse1 + edge} 1
+ {at2} 1 {at2 + edge} 0 {at2 + pulse2} 0 {at2 + pulse2 + edge} 1
+ {at3} 1 {at3 + edge} 0 {at3 + pulse3} 0 {at3 + pulse3 + edge} 1
+ {fall_at} 1 {fall_at + slow_edge} 0 {rise_at} 0 {rise_at + slow_edge} 1)
ben en_source 0 v=v(state)*v(vdd)
ren en_source en 1k
rsrc p1 0 50
.param lg=0
blg lg 0 v={lg}*v(vdd)
xdut p1 out vdd 0 en lg lna
rload out 0 50

.options method=gear
.control
set num_threads=1
if $temp >= 0
  option klu
end
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) i(vsup) v(xdut.col) v(xdut.in) v(xdut.vg) v(xdut.start) v(xdut.out) v(xdut.e2) v(xdut.vb2)
+ v(xdut.xbias.a) v(xdut.xbias.c8) v(xdut.xbias.e0) v(xdut.xbias.cr) v(xdut.xbias.rb)
+ v(xdut.xbias.ka) v(xdut.xbias.p) v(xdut.xbias.c2r) v(xdut.xbias.e2r) v(xdut.xservo.rep)
* Steps of at most 10 ns between the edges: at ff_cold, -40 C every figure agreed with a
* 1 ns cap to 0.1 mV in a third less time, where a 50 ns cap moved the 80 ns pulse's by 34 mV.
tran 1n $&run_stop 0 10n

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

* the nodes whose mean must stop moving, and the state the operating point must land in
let v(col) = v(xdut.col)
let v(base) = v(xdut.in)
let v(vg) = v(xdut.vg)
let v(start) = v(xdut.start)
wrdata enable_sequence.txt vdd v(en) i(vdd) vce_array vbe_array vce_output vbe_output
+ vce_core_unit vbe_core_unit vce_core_eight vbe_core_eight vce_reference vbe_reference
+ vce_vbe_over_r vbe_vbe_over_r vce_replica vbe_replica vce_load_preset vbe_load_preset
+ v(col) v(base) v(vg) v(start)
echo "at1 = $&at1" > enable_sequence_run.txt
echo "at2 = $&at2" >> enable_sequence_run.txt
echo "at3 = $&at3" >> enable_sequence_run.txt
echo "pulse1 = $&pulse1" >> enable_sequence_run.txt
echo "pulse2 = $&pulse2" >> enable_sequence_run.txt
echo "pulse3 = $&pulse3" >> enable_sequence_run.txt
echo "fall_at = $&fall_at" >> enable_sequence_run.txt
echo "rise_at = $&rise_at" >> enable_sequence_run.txt
echo "slow_edge = $&slow_edge" >> enable_sequence_run.txt
echo "gap = $&gap" >> enable_sequence_run.txt
echo "temperature = $temp" >> enable_sequence_run.txt
.endc
.end
