horizon-lna two-tone third-order intercept at 1 GHz on transistors, in both gain states
.include $ROOT/cells/lna.spice

* solver: KLU at 0 C and above, SPARSE below
* SPARSE 1.3 orders this matrix with heavy fill-in, and its transients at 85 C ran ten to twenty
* times longer than KLU's. KLU has no absolute pivot threshold, and at -40 C it lost the DC
* operating point of some runs (the ss_cold corner at 1.8 V, carrier mismatch samples at
* ff_cold), all of which SPARSE finds. KLU does not serve .noise, which this deck does not run.

* tones 10 MHz apart, so the 200 ns window holds a whole number of cycles of both tones and
* both products; each state is read at two powers per tone in its small-signal region
.param low_tone=995meg high_tone=1005meg settle=100n window=200n
.param high_gain_dbm=-35 low_gain_dbm=-28 power_step_db=5
.csparam low_tone={low_tone}
.csparam high_tone={high_tone}
.csparam settle={settle}
.csparam window={window}
.csparam high_gain_dbm={high_gain_dbm}
.csparam low_gain_dbm={low_gain_dbm}
.csparam power_step_db={power_step_db}

* supply, tones from 50 ohm, load
vsup vdd 0 dc {vdd}
vtone1 src mid dc 0 sin(0 1m {low_tone})
vtone2 mid 0 dc 0 sin(0 1m {high_tone})
rsrc src p1 50
vstate state 0 dc 0
ben en 0 v=v(vdd)
blg lg 0 v=v(state)*v(vdd)
xdut p1 out vdd 0 en lg lna
rload out 0 50

.control
set num_threads=1
if $temp >= 0
  option klu
end
set wr_singlescale
set wr_vecnames
save v(out)
echo "low_tone = $&low_tone" > two_tone_run.txt
echo "high_tone = $&high_tone" >> two_tone_run.txt
echo "settle = $&settle" >> two_tone_run.txt
echo "window = $&window" >> two_tone_run.txt
let tstop = settle + window
* 20 ps is 50 points a period at 1 GHz; 10 ps moved IIP3 by 0.003 dB
let tstep = 20p
foreach state 0 1
  alter vstate dc=$state
  foreach point 0 1
    setplot const
    let first_dbm = high_gain_dbm
    if $state = 1
      let first_dbm = low_gain_dbm
    end
    let power = first_dbm + $point*power_step_db
    let emf = 2*sqrt(2*50*1e-3*10^(power/10))
    alter @vtone1[sin] = [ 0 $&emf $&low_tone ]
    alter @vtone2[sin] = [ 0 $&emf $&high_tone ]
    tran $&const.tstep $&const.tstop 0 $&const.tstep
    linearize v(out)
    wrdata two_tone_{$state}_{$point}.txt v(out)
    echo "available_dbm = $&const.power" > two_tone_{$state}_{$point}.power
    destroy all
  end
end
.endc
.end
