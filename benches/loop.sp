horizon-lna collector servo loop, broken in place at the servo's col input
.include $ROOT/cells/lna.spice

* the amplifier as cells/lna.spice wires it, but with the servo's col input on its own net
.subckt lna_loop_break rfin rfout vdd vss en lg inject
xatt rfin pad lg vdd vss lna_atten
xcin pad in_plate vss lna_coupling
xlin in_plate in lna_inductor
xcore in col e2 vg vdd vss lna_core
xservo col_sense in vg ibias start vb2 load_on asleep vdd vss lna_servo
xout e2 vb2 out collector_off vdd vss lna_output
xbias in vb2 ibias start en load_on asleep collector_off vdd vss lna_bias
xcout rfout out vss lna_coupling

* loop break: closed at DC, open from a few Hz up, so the op point is the amplifier's own
lbreak col col_sense 1e9
cinject inject col_sense 1
.ends lna_loop_break

* supply, 50 ohm ports, test source
vsup vdd 0 dc {vdd}
rsrc p1 0 50
rload out 0 50
vinject inject 0 dc 0 ac 1
* mode pins at the row's state: en 1 on, 0 powered down; lg 0 high gain, 1 low gain
.param en=1 lg=0
ben en 0 v={en}*v(vdd)
blg lg 0 v={lg}*v(vdd)
xdut p1 out vdd 0 en lg inject lna_loop_break

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply_current_ma = 1000*(-i(vsup))
print supply_current_ma
ac dec 40 1 1g
let loop_gain = -v(xdut.col)/v(xdut.col_sense)
wrdata loop.txt loop_gain
.endc
.end
