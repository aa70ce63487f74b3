horizon-lna output compression, swept available power at 0.15, 0.5, 1 and 2 GHz
.include $ROOT/cells/lna.spice

* solver: KLU at 0 C and above, SPARSE below
* SPARSE 1.3 orders this matrix with heavy fill-in, and its transients at 85 C ran ten to twenty
* times longer than KLU's. KLU has no absolute pivot threshold, and at -40 C it lost the DC
* operating point of some runs (the ss_cold corner at 1.8 V, carrier mismatch samples at
* ff_cold), all of which SPARSE finds. KLU does not serve .noise, which this deck does not run.

* supply, source and load
vsup vdd 0 dc {vdd}
vsrc src 0 dc 0 sin(0 1m 1g)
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

* each step starts from the op point and runs 12 periods
* the fundamental is taken over the last 4, after the coupling network's start-up
let steps = 18
foreach mhz 1000 150 500 2000
  setplot const
  let sweep_power = vector(steps)*2 - 40
  let sweep_peak = vector(steps)
  let sweep_index = 0
  let frequency = $mhz*1e6
  let period = 1/frequency
  while sweep_index < steps
    let emf = 2*sqrt(2*50*1e-3*10^(const.sweep_power[const.sweep_index]/10))
    alter @vsrc[sin] = [ 0 $&emf $&frequency ]
    let tstep = const.period/40
    let tstop = 12*const.period
    * at 150 MHz the largest step is held at a hundredth of a period: at ss_hot
    * and -12 dBm the servo's preset replica stalled the default step of a fortieth
    let tmax = const.tstep
    if $mhz = 150
      let tmax = const.period/100
    end
    tran $&tstep $&tstop 0 $&tmax
    let phase = 2*pi*const.frequency*time
    let in_phase = v(out)*cos(phase)
    let quadrature = v(out)*sin(phase)
    let window_start = 8*const.period
    meas tran fourier_cos integ in_phase from=$&window_start to=$&tstop
    meas tran fourier_sin integ quadrature from=$&window_start to=$&tstop
    let const.sweep_peak[const.sweep_index] = 2/(4*const.period)*sqrt(fourier_cos^2 + fourier_sin^2)
    let const.sweep_index = const.sweep_index + 1
    destroy
  end
  setplot new
  let step = vector(const.steps)
  setscale step
  let pavs_dbm = const.sweep_power
  let vout_peak = const.sweep_peak
  wrdata p1db_{$mhz}.txt pavs_dbm vout_peak
  destroy
end
.endc
.end
