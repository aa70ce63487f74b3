horizon-lna enable: en stepped up and down with 1 ns edges on a supply already up, from the DC operating point with en low
.include $ROOT/cells/lna.spice

* solver: KLU at 0 C and above, SPARSE below
* SPARSE 1.3 orders this matrix with heavy fill-in, and its transients at 85 C ran ten to twenty
* times longer than KLU's. KLU has no absolute pivot threshold, and at -40 C it lost the DC
* operating point of some runs (the ss_cold corner at 1.8 V, carrier mismatch samples at
* ff_cold), all of which SPARSE finds. KLU does not serve .noise, which this deck does not run.

* en edges
* The run starts powered down, wakes at wake_at and sleeps again at sleep_at. The power-down
* current is read from a microsecond after sleep_at to the end.
.param wake_at=0.5u sleep_at=7u run_stop=9.5u
.csparam wake_at={wake_at}
.csparam sleep_at={sleep_at}
.csparam run_stop={run_stop}

* supply, terminated ports, en through 1k, lg low
vsup vdd 0 dc {vdd}
vstate state 0 pwl(0 0 {wake_at} 0 {wake_at + 1n} 1 {sleep_at} 1 {sleep_at + 1n} 0)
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
save i(vsup) v(xdut.col) v(xdut.in) v(xdut.out) v(xdut.e2) v(xdut.vb2)
+ v(xdut.xbias.a) v(xdut.xbias.c8) v(xdut.xbias.e0) v(xdut.xbias.cr) v(xdut.xbias.rb)
+ v(xdut.xbias.ka) v(xdut.xbias.p) v(xdut.xbias.c2r) v(xdut.xbias.e2r) v(xdut.xservo.rep)
tran 1n $&run_stop

* settling signals, as the function bench has them
let i(vdd) = i(vsup)
let v(col) = v(xdut.col)
let v(e2) = v(xdut.e2)
let v(in) = v(xdut.in)

* VCE and VBE of each npn13G2 group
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
wrdata enable.txt i(vdd) v(col) v(e2) v(in) vce_array vbe_array vce_output vbe_output
+ vce_core_unit vbe_core_unit vce_core_eight vbe_core_eight vce_reference vbe_reference
+ vce_vbe_over_r vbe_vbe_over_r vce_replica vbe_replica
+ vce_load_preset vbe_load_preset
echo "wake_at = $&wake_at" > enable_edges.txt
echo "sleep_at = $&sleep_at" >> enable_edges.txt
echo "temperature = $temp" >> enable_edges.txt
.endc
.end
