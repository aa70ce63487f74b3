horizon-lna carrier cut: npn13G2 VCE and col's return after a settled 150 MHz carrier is cut
.include $ROOT/cells/lna.spice

* solver: KLU at 0 C and above, SPARSE below
* SPARSE 1.3 orders this matrix with heavy fill-in, and its transients at 85 C ran ten to twenty
* times longer than KLU's. KLU has no absolute pivot threshold, and at -40 C it lost the DC
* operating point of some runs (the ss_cold corner at 1.8 V, carrier mismatch samples at
* ff_cold), all of which SPARSE finds. KLU does not serve .noise, which this deck does not run.

* carrier level as available power from 50 ohm
.param carrier_dbm=-27
.param carrier_frequency=150meg carrier_start=1u carrier_hold=8u after_cut=20u
.param carrier_emf={2*sqrt(2*50*1e-3*10**(carrier_dbm/10))}
* The cut falls on a whole period, where the second source starts in antiphase and cancels
* the first exactly from a zero crossing.
.param carrier_cut={carrier_start + floor(carrier_hold*carrier_frequency + 0.5)/carrier_frequency}
.csparam carrier_dbm={carrier_dbm}
.csparam carrier_frequency={carrier_frequency}
.csparam carrier_start={carrier_start}
.csparam carrier_hold={carrier_hold}
.csparam carrier_cut={carrier_cut}
.csparam after_cut={after_cut}
.csparam run_stop={carrier_cut + after_cut}

* supply, source and load, from the DC operating point
vsup vdd 0 dc {vdd}
vsrc src cut dc 0 sin(0 {carrier_emf} {carrier_frequency} {carrier_start})
vcut cut 0 dc 0 sin(0 {carrier_emf} {carrier_frequency} {carrier_cut} 0 180)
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
save v(vdd) i(vsup) v(xdut.col) v(xdut.in) v(xdut.vg) v(xdut.start) v(xdut.out) v(xdut.e2) v(xdut.vb2)
+ v(xdut.xbias.a) v(xdut.xbias.c8) v(xdut.xbias.e0) v(xdut.xbias.cr) v(xdut.xbias.rb)
+ v(xdut.xbias.ka) v(xdut.xbias.p) v(xdut.xbias.c2r) v(xdut.xbias.e2r) v(xdut.xservo.rep)
tran 2n $&run_stop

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

* settling nodes and the operating point's state
let v(col) = v(xdut.col)
let v(base) = v(xdut.in)
let v(vg) = v(xdut.vg)
let v(start) = v(xdut.start)
wrdata carrier_cut.txt vdd i(vdd) vce_array vbe_array vce_output vbe_output vce_core_unit vbe_core_unit
+ vce_core_eight vbe_core_eight vce_reference vbe_reference vce_vbe_over_r vbe_vbe_over_r vce_replica vbe_replica
+ vce_load_preset vbe_load_preset
+ v(col) v(base) v(vg) v(start)
echo "carrier_dbm = $&carrier_dbm" > carrier_cut_run.txt
echo "carrier_frequency = $&carrier_frequency" >> carrier_cut_run.txt
echo "carrier_start = $&carrier_start" >> carrier_cut_run.txt
echo "carrier_cut = $&carrier_cut" >> carrier_cut_run.txt
echo "after_cut = $&after_cut" >> carrier_cut_run.txt
echo "temperature = $temp" >> carrier_cut_run.txt
.endc
.end
