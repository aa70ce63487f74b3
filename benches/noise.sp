horizon-lna noise figure from a 50 ohm source, 0.15 to 2 GHz
.include $ROOT/cells/lna.spice

* supply, source and load
* both port resistors are noiseless, so the post script adds the source's
* 290 K noise itself whatever the corner's temperature
vsup vdd 0 dc {vdd}
vsrc src 0 dc 0 ac 1
rsrc src p1 50 noisy=0
* mode pins at the row's state: en 1 on, 0 powered down; lg 0 high gain, 1 low gain
.param en=1 lg=0
ben en 0 v={en}*v(vdd)
blg lg 0 v={lg}*v(vdd)
xdut p1 out vdd 0 en lg lna
rload out 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply_current_ma = 1000*(-i(vsup))
print supply_current_ma
noise v(out) vsrc dec 40 100meg 2.5g
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
