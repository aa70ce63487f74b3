# Design failures

Each entry is a failure met while building the amplifier, with its cause and the fix that went in. Figures are from `signoff sim` runs of the schematic unless stated.

## Proportional servo ran out of range

The first servo followed the plan: an NMOS pair with two tails and a degeneration resistor, diode loads, and the load's gate fed from the reference-side diode through an rhigh lowpass. With the loop gain held at 4 to 10, it could move the load current by only about 10% before one side of the pair ran out of source voltage. With the bias stand-in of the time, the loop bench found a second operating point with col at 0.1 V and the array saturated, while the sp bench found the intended one.

Cause: for a proportional servo the correction range, as a share of the load current, is the pair's source voltage times the loop gain over Ic1 R_col, about 0.2 here. Fix: the servo became an integrating OTA (mirror load) charging a cap_cmim on the load's gate, so its DC gain is in the thousands and the unity gain is set by Gm/C.

## Inductive collector gave a negative input conductance near 10 MHz

With Gm from a 200 kohm degeneration and 17 pF, the servo's unity gain was 3.7 MHz. Below it the servo makes col look inductive, and Cf' then gives the input a negative conductance. Mismatch sample 12 at tt had |S11| above 0 dB and mu of -1.48 between 10 and 12 MHz.

Fix: the unity gain was pushed down to 1.2 to 2.3 MHz (34 pF and a larger Gm resistance, below), so col is capacitive again well below 10 MHz. The least mu over the 20 samples is now 1.029 at tt.

## Servo tails in triode at 1.8 V

With a 20/1 um pair the pair's VGS was 0.8 V, which left the tails 0.2 V at tt and less at ss_cold. Their low output resistance bypassed the degeneration, the unity gain rose to 5.4 MHz at ss_cold and the phase margin fell to 44.6 deg. Changing the degeneration from 200 kohm to 10 Mohm moved the unity gain by only 20%.

Fix: a 300/0.5 um pair and 300/2 um tails, both in weak inversion, so the tails still conduct as current sources at 0.2 V. The tails' output conductance (about 12 uS) still dominates the 1 Mohm degeneration, and the cell's comment says so. Phase margin is now 67 to 70 deg at every corner.

## Output stage VCE during the supply ramp (vce row, three attempts)

The idle bench counts an npn13G2 from the start of the ramp whenever its VBE is above 0.55 V. The common-base stage starts to conduct while its collector still sits at vdd through Rc, because the bias cell's vb2 replica only comes up near a 1.8 V supply. At ss_cold, -40 C and 2.2 V the stage carried about 0.1 mA with VCE at 1.89 V, near 0.8 us.

1. An NMOS follower from vdd into vb2, gated by the bias start flag: 1.73 V. Body effect left vb2 near vdd - 1 V at -40 C.
2. A 28 kohm pull-up into vb2 against the replica's 40 kohm pull-down, switched by the inverted flag: 1.80 V. The flag falls when the bias core reaches a tenth of its current, at a 1.6 V supply, which is before the replica is up, and the 28 kohm with 23 pF could not follow the ramp.
3. A stiff 2.8 kohm and 4 kohm divider (0.59 vdd) switched on by the flag, with the flag stretched by about 0.4 us through a weak inverter and 1 pF: 1.46 V at ss_cold, 1.41 V at tt. The row is met at every corner.

## Stage-1 collector overshoot and the 150 MHz carrier

With the servo reference at vdd/2 the collector overshot to 1.79 V at ss_cold (1.8 V) while the servo slewed the load on, and a -35 dBm carrier at 150 MHz took vce1 to 1.50 V at tt, -40 C, 2.2 V. Fix: the reference is now 0.7 vb2, about 0.88 V at every supply. It is zero until the bias is up, so the load cannot come on before the array. The carrier case gives 1.43 V at tt and 1.49 V at ff_cold, -40 C.

## Loop measurement refused the fast corner

At ff_cold the loop bench's post script stopped with the loop gain at -179 deg at 1 Hz. The array's self-heating gives its collector a negative DC output conductance at -40 C with the bcs devices (with self-heating off the sign is normal), so the open-loop plant has a slow right-half-plane pole that the servo holds. The phase recovers to -92 deg by 10 kHz and the loop is stable, which the function bench also shows. Fix: the measurement unwraps such a loop from -180 deg and prints `dc_loop_sign`; a loop broken the wrong way round still gets a negative margin, which its test checks. The loop sweep also starts at 1 Hz instead of 1 kHz, because the integrator's pole near 1 kHz had taken the phase past -90 deg at the first point.

## Gear integration stalled the faulted amplifier

With `method=gear` in the sign-off options, the function bench with the servo's inputs swapped crawled at about 35,000 time steps per 0.2 us once the load drove the saturated array (ngspice warned that the npn13G2 self-heating limiter received NaN), so one run would have taken about half an hour. The trapezoidal default ran the same 2 us in 2 s, and the healthy amplifier gives the same figures both ways (function at tt: 16.69 against 16.71 dB, settling 3.05 us both). Fix: the options keep `reltol=1e-4` and drop `method=gear`.

## Bias cell reference at vdd during start-up (vce row, five attempts)

Once the idle bench also read the bias cell's five npn13G2 groups, the array reference Qr showed 2.20 V of VCE at tt and ss_cold, -40 C, 2.2 V, for about 0.3 us after the ramp. Qr is already at its final VBE, but its collector x1 sits near vdd, because the follower that drives vbb (an NMOS stage with 20 kohm degeneration into a 1:5 PMOS mirror) cannot source the 0.4 mA that the array base draws through R_B while it charges the 127 pF input coupling. Every other group stays at or below 1.46 V.

1. As built: 2.20 V.
2. Mirror 1:15 and 10 kohm degeneration, so x1 needs only about 1 V to source that current: 1.57 V at ss_cold, 1.49 V at tt. The amplifier's DC operating point then failed to converge at ss_hot (sp) and hung at ff_cold (sp and noise), and the bias bench's array current peaked at 388 mA at ff_cold, so the change was not kept.
3. Mirror 1:25 and 7.5 kohm: 1.54 V at ss_cold, with the replica Q2r now the worst group at 1.54 V while the vb2 start-up divider holds its base low. The loop bench's operating point hung at ff_cold, so this was not kept either.

4. The original follower, with the stretched start flag also pre-charging the array base to 0.33 vdd through a switched 4.8k and 2.4k divider: 2.04 V at ss_cold and 2.15 V at ff_cold. The reference still rose with vdd near 0.8 us, before its loop engaged, and the array's collector jumped to 1.89 V when the divider let go of the base. Not kept.

5. An sg13_hv NMOS cascode on Qr's collectors, so that x1 can still swing to vdd while Qr's own collector (cr) stays low. With its gate on vdd the cascode's source sat a threshold below vdd, and Qr still reached 1.51 V at tt, -40 C, with a 100 ns ramp. With the gate on a 0.85 vdd divider (vcas) Qr reaches 1.43 V there. The row is met at every corner (below).

The reference's collector followed vdd twice: while the ramp outran its loop, and while the follower charged the input coupling. The cascode takes care of both, because it holds cr at most a threshold below vcas whatever x1 does.

## Fast supply ramp (vce_fast_ramp row)

The idle bench with a 100 ns ramp at 2.2 V read, while conducting, 1.94 V on the output stage, 1.76 V on the constant-gm core's eight-unit device and 2.20 V on the reference at tt, -40 C. The vb2 divider lagged the ramp, so stage 2 conducted a few milliamps with its collector near vdd, and the core's PMOS diode node followed vdd up through its gate capacitance.

1. Cascodes from vcas on the eight-unit device, the VBE/R device and the reference, and the stage-2 base decoupling moved from vss to vdd, so vb2 follows about 0.6 of any edge: the output stage still read 1.54 V at tt, -40 C. The replica saturated while its PMOS current was not up yet, and its base current pulled vb2 down to about 1.0 V against the 1.65k divider.
2. The start-up divider halved to 1.4k and 2k: the output stage read 1.46 V, but the replica now peaked at 1.51 V with the 1 us ramp, so it got a cascode too.
3. That cascode, 20 um wide on vcas, saturated the replica at ss_hot and 1.8 V (VCE near zero), where the bias loops bench found a loop gain of 0.02 on the reference follower. At 100 um on vcas the replica still kept only 0.13 V at ss_cold and 1.8 V. Its gate is now on vdd, and at ss_cold and 1.8 V the replica keeps 0.35 V.
4. The reference then read 1.51 V at ff_cold, -40 C, before Qr conducted, with the cascode's source floating a threshold below vcas. A 400k bleed from cr to vss keeps a few microamps in the cascode and brings it to 1.42 V. It takes 2 uA from Qr at the operating point, 0.7% of the array's current.

With these the vce, vce_carrier and vce_fast_ramp rows are met at every corner in the runs of the README's table.

## Start-up order (two attempts, not kept)

The array saturates (col near 20 mV) for 0.3 to 0.6 us while its base comes up through R_B and the load is still off, and col then overshoots to 1.0 to 1.2 V. Both attempts below were tried with the function bench at the four corners and the idle bench at 2.2 V.

1. A preset of the load from four more units on the array's base, a diode replica of the load and a switch into vg, held for about 0.8 us after the start flag. At tt col rose once (settled 2.79 us, peak 0.94 V), but at 1.8 V the replica carried too little, because its VSD is larger than the load's, and the array stayed saturated for the whole preset at ss_hot. At ss_cold, -40 C and 2.2 V the array's VCE reached 1.51 V, above the vce row, so the preset was removed.
2. A soft-start reference, held at zero while start is high and rising with a 0.3 us time constant: col followed ref, but the load's gate still had to travel its whole VSG after the array came up, and the settling time at ss_cold grew to 5.27 us, above the 5 us row. Removed.

The startup, function and vce rows were met without either, so the start-up order stayed as before and was listed as pending, until the load preset of the servo's third version (below) met the two start-up rows.

## Servo offset and the carrier case (vce_carrier_mismatch row, three attempts)

Twenty fixed-seed samples of the carrier bench at ff_cold read 1.449 to 1.523 V (sigma 22 mV), four of them above 1.5 V. The servo's Gm is mostly the tails' output conductance, so a tail mismatch shifts col by tens of millivolts.

1. Reference 0.64 vb2 instead of 0.7 vb2: 1.428 to 1.504 V. The carrier clips the collector's lower swing, so 70 mV off the reference bought only 20 mV off the peak, and the lower sources took the servo's unity gain from 1.8 to 3.2 MHz at tt.
2. Reference 0.6 vb2: 1.410 to 1.484 V, met, but the tails left weak inversion. The servo's unity gain rose to 5.8 MHz at tt with a 44 deg margin, mu fell to -1.5 at ss_hot, and the sp bench's operating point failed at tt. Not kept.
3. Tails of 600/4 um, a 220k degeneration and a 48/4 um mirror, so that Gm comes from the degeneration and the offset halves: the loop bench's operating point failed at tt. Not kept.

The drawn load has half the schematic's drain capacitance, which raised the carrier peak at ff_cold to 1.506 V. C1 grew from 51.6 to 54 um, which restores the collector's capacitance, and Cf went back to 9.6 um to scale with it: 1.476 V at ff_cold, -40 C. Over the 20 samples the extracted core reads 1.409 to 1.550 V (sigma 31 mV). The row stays pending with that figure.

## Negative input resistance below 10 MHz (mu_wide row)

With the sp sweep widened to 100 kHz to 20 GHz, mu falls to -1.1 between 1.3 and 5.3 MHz at tt, ss_cold and ff_cold. Below the servo's unity gain col looks inductive, and Cf turns that into a negative input conductance. Three changes were simulated at ff_cold and none was kept:

1. Two 75 um cap_cmim (17 pF) from vbb to vss, so that R_B loads the input at these frequencies: no change.
2. An ideal 2k and 34 pF damping network from col to vss: the region shrank to 1.2 to 3.6 MHz.
3. An ideal 3.4 nF on the load's gate, a hundred times the integrating capacitor: the region moved to 0.14 to 0.5 MHz with S11 at +0.01 dB. No cap_cmim of that size fits.

A fix needs col to stay resistive or capacitive wherever the servo has gain. The fix that went in is R_col, a plain 406 ohm rppd from col to vss in the core, with no capacitor in series (see the fourth attempt below): mu_wide is met at every corner and in 20 mismatch samples at ff_cold, with the least input resistance from 0.5 to 10 MHz at 72 to 145 ohm on the extracted core.

## Operating points that did not converge

With the cascodes in, the reference loop's deck of the bias loops bench (the whole amplifier with xmn1's gate on a break node behind 1 GH) failed its operating point at tt and fell back to a transient one, which the bench refuses. At the ss_cold crossing with bcs passives the sp bench's operating point failed the same way, and the noise and loop benches ran for over ten minutes without an answer, while the idle transient from the ramp settled normally there. A 1 Tohm shunt on every node (`rshunt=1e12` in the sign-off options, 2 pA at 2 V) lets Newton's method converge in all of these.

## Model input fit without the pad capacitance

The model's input network first had the coupling capacitor, the series inductor with its loss and the array's conductance and capacitance, but nothing at the pin. On the nominal amplifier it fitted Y11 within 3.5% from 0.1 to 2.5 GHz. With the input inductor typed as 16 nH (the planted fault) the fit missed by 95%, because Y11 turned capacitive again above 2 GHz, which only a shunt capacitance at rfin can give.

Cause: the coupling capacitor's bottom plate faces the pad and adds 0.669 pF there. Fix: the model gained c_in_pad, which the fit puts at 0.56 to 0.60 pF at the four corners (0.67 pF with the faulted inductor), and on the nominal amplifier the input fit now misses by 0.9 to 1.6% at the four corners. The fit now also starts from a grid of coupling capacitances (30 to 300 pF) and inductances (0.3 to 30 nH) and keeps the best result.

## Two-tone intercept outside the small-signal region

At -40 and -30 dBm per tone the model's IIP3 at tt came out -9.90 and -11.27 dBm, so the bench refused it (the two must agree within 1 dB). The third-order product at -30 dBm already holds fifth-order terms. Lower powers were limited by ngspice's own error: a linear model gave products near -136 dBm with reltol=1e-7.

Fix: the model's two-tone deck runs with reltol=1e-9, which puts that floor near -166 dBm, and takes -50 and -40 dBm per tone. IIP3 at tt is then -9.44 dBm, and the two powers agree within 0.3 dB.

## Model fault that did not reach its row

The first model fault drew the bias cell's R1 half as wide, which doubles its resistance. In the sp bench at tt (extracted core) the supply current fell from 22.0 to 14.1 mA but S21 at 1 GHz only to 14.1 dB, so a row on the model's S21 (at least 14 dB) would not catch it. With R1 typed ten times too long S21 at 1 GHz fell to 5.2 dB, but the faulted amplifier's power sweep in the model bench took about 40 s a step instead of 5 (stopped after 12 of 18 steps, so about 12 minutes for the sweep at one corner), which the fault's rerun at every corner cannot afford in CI. The fault kept is the input inductor typed as 16 nH, caught on model_match (S11 at 1 GHz rises to -4.6 dB at tt in both the model and the transistors), with the amplifier's operating point unchanged.

## Carrier figures read before the servo settled (vce_carrier, vce_carrier_30dbm)

The carrier bench held its 150 MHz carrier for 100 ns and read 1.476 V at ff_cold, -40 C, 2.2 V. Held for 20 us on the extracted core, col's one-period mean rose from 0.917 V to 1.048 V within 1 us at -35 dBm and to 1.087 V at -30 dBm, where it still moved 5.7 mV between 9 and 10 us and came within 2 mV of its end value by 12 us (signoff sim, carrier bench, ff_cold). The settled VCE is 1.518 V at -35 dBm and 1.964 V at -30 dBm. The bench now holds the carrier for 7 us and its post script refuses a run whose col, base or vg mean moves more than 5 mV over the last microsecond, so the rows read the settled figure. Both rows miss on this circuit, because the servo senses col's whole swing rather than its mean.

### Damping network on col (fourth attempt, not kept)

A damping network from col to vss was sized in the sp bench (extracted core). With ideal elements at tt, 500 ohm or 1 kohm into 150 to 200 pF kept mu at least 1 from 100 kHz to 20 GHz, while 100 pF (at 500 ohm) and 2 kohm (at 150 pF) did not (mu_wide -1.01 and -1.06). At ff_cold 1 kohm failed with 150 and 200 pF (-1.02), and so did 500 and 700 ohm with 150 pF (-1.006, -1.008), while 700 ohm with 200 pF and 600 ohm with 300 pF passed. In kit devices, 200 pF of cap_cmim failed at ff_cold with about 700 ohm (-1.005) and 530 ohm (-1.0045) of rppd. About 600 ohm of rppd into 36 cap_cmim of 75 um (300 pF, about 0.2 mm2) gave mu_wide of 1.0000 to 1.0001 at all four corners, S21 within 0.03 dB of before, a servo phase margin of 58.6 to 68.8 deg, and 1.431 V on the carrier bench of the time (100 ns of carrier) at ff_cold, -40 C, 2.2 V. The function bench at ss_cold then settled in 5.12 us, above the 5 us startup row (4.17 us without the network), so the network was not kept. Its margin above mu = 1 is also too thin to carry mismatch. A start-up that presets the network, or a denser capacitor that allows more capacitance at the same area, is the next step.

## Release order of the vb2 start-up divider (not kept)

The idle bench at the ss, -40 C crossing with bcs passives and 1.8 V read 1.799 V on the output stage while it conducted. The divider's top switch had its gate on the slow stretched flag and weakened over a few hundred nanoseconds, so vb2 sagged and stage 2 nearly turned off, and then the bottom switch opened at once and the 1.4k alone pulled vb2 up. At the same crossing at 2.2 V the vce figure held (1.410 V), but vb2 jumped at the hand-over near 1.4 us, stage 2 and the replica saturated (VCE 0.42 V and 0.05 V) and the supply current overshot to 21.9 mA.

Driving both switches from two more inverters after the stretched flag, the top one first and the bottom one an inverter delay later, brought the same runs to 1.392 V at 1.8 V and 1.419 V at 2.2 V with a smooth hand-over. With the two extra inverters the bias loops bench's operating point fails at ff_cold and ss_cold (gmin stepping, then 'timestep too small'), so the three bias loop margins, which are met today, would have no figure. The change was not kept.

The case could not be made a sign-off row cheaply: signoff's `at` key only sets deck parameters and cannot switch the passive or HBT corner libraries, and a project corner would run every locked row there too.

## Supply steps with vb2 decoupled to vdd (not yet in the sign-off)

With all 17 pF of the stage-2 base decoupling on vdd, vb2 follows nearly the whole of a supply edge once the divider is off. A supply step bench (vdd 2.2 to 1.8 V and back in 10 ns after start-up, with a -40 dBm tone at 1 GHz) read 1.464 V on the output stage at ff_cold. Split 10 pF to vdd and 7 pF to vss, in the divider's ratio, it read 1.337 V at ff_cold and 1.413 V at ss_cold, and the 1 GHz gain came back within 0.5 dB 0.02 us after either step. Those runs counted conduction by VBE above 0.55 V and were not repeated at tt and ss_hot, so neither the split nor the bench is in the sign-off yet.

## Load preset at start-up (startup_saturation_us, third attempt)

With R_col in the core, the servo's start switch (an NMOS that lifted vg to a threshold below vdd while start was high) still left the array saturated for 1.06 us at ss_cold and col overshooting by 0.25 V, because the load came on only once the integrator had slewed vg down its whole VSG. The load is now preset from a replica: a 1:20 copy of the load PMOS whose drain sinks four array units on the array's base and a current from the tail mirror, tied to vg by a pass gate until about 1.3 us after the start flag falls. The load then follows the array's current as its base comes up. These versions were run on the function bench (extracted core) and not kept:

1. A 1:40 replica with a 16.2k rppd (40 R_col) as the second sink: col followed the replica's drain, which starts high at low current, and overshot by 0.19 V at tt.
2. The pair's inputs tied together while the preset held, so that the OTA would not load the replica: col dipped to 0.08 V as the array came up and the array sat saturated for 0.21 us at tt. The OTA's current helps the replica while vg slews, so the tie was removed.
3. The preset stretched by a weak pull-up into 3 pF, as the bias cell stretches its flag: at ss_hot and 1.8 V the preset held until 4.8 us and the settling time rose to 4.95 us.
4. A hold node charged while start is high and discharged by 2 uA into 2 pF to vss: it charged only to the supply of the moment when start fell (1.4 V at tt) and let go at 1.4 us, before the array's base had settled (saturated 0.29 us, overshoot 0.41 V at tt). With the capacitor to vdd and 1.5 uA it holds about 1.3 us, which is kept.
5. A sink of five times ibias (col preset near 0.8 V): saturated 0.128 us at ss_cold and 0.1 us at ss_hot, overshoot 0.166 V at ss_hot. Four times ibias (near 0.65 V) is kept: the overshoot is at most 0.148 V, but the array still saturates for 0.188 us at ss_cold and 0.146 us at ss_hot.

Cause of what is left: vg must fall about 0.6 V on its 34 pF while the array's base rises, and that charge (about 55 uA at ss_hot) is drawn through the replica, about 8% of its current, so the load lags the array by a few hundred microamps and col dips into saturation for 0.1 to 0.2 us. A larger replica costs its current and input capacitance in every state, and a smaller integrating capacitor brings back the negative input resistance, so the row stays pending.

## Load preset at start-up (startup_saturation_us, fourth attempt)

With more nodes saved on the function bench, two causes showed beside the one above. At 1.8 V the pass gate's PMOS is nearly off with vg at 0.5 to 0.9 V, and the 50 um NMOS alone left vg 30 mV behind the replica at ss_hot, about 3.6 mA of load current. And at the preset's release the OTA's output (drive), wound down to 0.02 V while the preset held, swung up 0.5 V and lifted ref by 0.29 V for about 0.1 us through xmref's gate capacitance, because the 175k divider could not hold it; col followed ref to 1.1 V at ss_cold. Fix: the NMOS of the pass gate four times wider (200 um), and the reference divider at 35k Thevenin with 1 pF on ref. These versions were run on the function bench (extracted core) at the four corners and not kept:

1. A 1:10 replica (eight units, 8 x ibias): no saturation at either ss corner, but S21 fell 0.15 to 0.2 dB from the extra units on the array's base and the supply current rose 0.7 mA.
2. 4 pF on ref with the 175k divider: ref lagged vb2 by 0.7 us and the settling time at ss_cold rose to 5.54 us.
3. A sink of five times ibias: at ss_hot, where R_col is highest, col rose to 1.03 V during the preset and overshot by 0.178 V. Four times ibias saturated the array for 0.084 us at ss_cold and 0.07 us at ss_hot. 4.5 times ibias is kept.

At ss_cold the rest of the dip came from the vb2 divider's release (finding 22 of the design review), which pulled e2 to ground and col down through C1 just as the array came up. With the split stage-2 base decoupling, the 1.2k top leg and the wider replica cascode in the bias cell, the function bench read at most 0.04 us of saturation (ss_cold) and 0.125 V of overshoot (ss_hot) at the four corners; with the release from one squared edge as well it read none, but that release is not kept (see below).

## Input coil for the larger collector capacitance

C1 grew from 54 to 72 um and Cf from 9.6 to 14.8 um, so that a -30 dBm carrier at 150 MHz keeps the array under 1.5 V. The larger Miller term C1 Ze2/Rin then put S11 at 2 GHz at -7.30 dB at ss_hot with the 1.6 nH coil (sp bench, the earlier extraction with the larger plates as ideal capacitors). A 1.3 nH coil made it worse (-6.59 dB), 1.9 nH gave -8.07 dB and 2.2 nH -8.88 dB, so the coil is 2.2 nH. Its loss resistor follows the value, and the noise figure at ss_hot rose from 1.22 to 1.37 dB with R_col and the coil together.

## Carrier bench from the supply ramp at ss_cold (vce_carrier, vce_carrier_30dbm)

The carrier bench ramped the supply and started its carrier at 5 us. At ss_cold, -40 C and 2.2 V col still moved 9.5 mV in the microsecond before the carrier, so the post script refused both carrier rows there. The bench now starts from the DC operating point and the carrier starts at 1 us. The post script refuses a run whose operating point fell back to ngspice's transient one, whose start flag is above a tenth of the supply, whose col leaves 0.3 to 1.2 V or whose vg comes within 0.2 V of a rail before the carrier. At ss_cold, -40 C, 2.2 V (extracted core) the operating point agrees with the end of the idle bench's 1 us ramp within 0.01 mV on every npn13G2 node and within 0.01 mA in supply current.

The hold was then cut to what the settling allows. The -35 dBm carrier settles within about 1.5 us at every corner, so those rows hold it 3 us. At -30 dBm col's mean still moves 5.9 mV a microsecond 4 us into the carrier at ff_cold, -40 C (the servo integrates the surplus with a time constant near 2 us), so those rows hold it 6 us, where it moves 4.2 mV. A run of the -35 dBm row now takes 1 to 3.5 minutes and one of the -30 dBm row 2.5 to 9 minutes, depending on the corner. Both rows keep their 1.5 V limit and the same settling rule (5 mV over the last microsecond). The figures are in the pending list.

## Stepped compression at 150 MHz with 2 us steps (op1db_150mhz)

The first stepped-carrier bench held a -40 dBm reference for 1 us and steps of 2 dB from -33 to -25 dBm for 2 us each. At tt (extracted core) the post script refused it, because col's one-period mean still moved 2.9 mV over the last 0.5 us of the -31 dBm step, against 2.5 mV allowed. The gain fell by 0.7 dB over the -29 dBm step as the servo walked col up. The bench now takes 3 dB steps from -33 to -24 dBm and holds each for 3 us. The post script reads the steps in turn up to the first one 1 dB down, because the later ones cannot move the point. At tt the -24 dBm step still moves 4.2 mV over its last 0.5 us, and it is not read there.

The settled figure at tt is an OP1dB of -12.9 dBm (input P1dB -29.3 dBm, 17.38 dB small-signal gain), against -10.4 dBm from the p1db bench's 12-period sweep. The row misses, because the collector swing clips first at 150 MHz and the servo lifts col under the carrier. The fix is the larger collector capacitance of the servo's third version. With it the same bench (steps from -27 dBm) read -6.41 dBm at ss_hot, while at tt and ff_cold the -21 dBm step still moved 9.7 and 8.0 mV over its last 0.5 us and was refused; held 4 us it still moved 4.4 mV at tt.

At ss_cold the 1 us reference was refused. Even the -40 dBm carrier lifts col's mean from 0.923 to 0.975 V there, and the mean still rang by 3.5 mV over the last 0.5 us, so the reference is now held 2 us. The steps of that run did settle, and read 17.40 dB at -40 dBm, 16.76 dB at -30 dBm and 15.23 dB at -27 dBm (an OP1dB near -12.9 dBm), but the run is refused and its figure is not used.

At ff_cold the same bench (3 dB steps from -33 to -24 dBm, 3 us each) had not finished after signoff's 30 minutes, against 7.6 minutes at tt, so the row has no figure there. A run at ff_cold with steps from -36 to -27 dBm and one at ss_hot were stopped unfinished after 16 and 23 minutes. The runs were not split to find the slow step, and the bench is too slow for CI at these two corners until they are.

## Stepped compression at tt and ff_cold (op1db_150mhz, four attempts)

With each step held 3 us, the post script refused the runs at tt and ff_cold, because col's one-period mean still moved 9.65 and 7.98 mV over the last 0.5 us of the -21 dBm step (vg 3.7 and 4.1 mV), against 2.5 mV allowed. A run at tt that also wrote the servo's inner nodes (signoff sim, extracted core) shows that the servo moves the right way and senses col's mean. Over the -21 dBm step col's mean falls from 0.952 to 0.907 V toward its 0.882 V reference while vg rises, the mean of the servo's lowpassed input follows col's within 1 mV, the pair's sources follow it linearly, the preset stays off, and the array's base moves by less than 2 mV.

The servo is slow there because col swings from 0.05 to 1.8 V and the array saturates at the bottom of every cycle (its base current rises from 15.4 to 19 uA). The saturated array takes up most of a change in the load's current, so col's mean moves about 50 mV per milliampere of load current instead of about 300 mV at small signal. The servo then settles with a time constant of about 2.3 us at -21 dBm, against 0.25 us at -27 dBm. Every corner is more than 1 dB down at -21 dBm, so the -18 dBm step was dropped and the -21 dBm step is held longer. These versions did not work:

1. -21 dBm held 7 us, trapezoidal rule: ff_cold was read (-6.39 dBm, col 2.26 mV over the last 0.5 us) but took 14 minutes. At tt vg had stopped (0.57 mV over 0.5 us), while col's one-period mean still spanned 5.05 mV. Over the last 2 us every 0.5 us window spans 2.6 to 5 mV with no trend (about 0.9 mV rms about a straight line). The same wander shows on the servo's lowpassed input, so it is in the solution and not in how the means are taken.
2. reltol of 1e-5, with a single step from -40 to -21 dBm at tt (the sign-off deck run directly in ngspice): the wander fell only to 0.6 mV rms, the run took three times as long, and the settled state moved (supply current 22.0 against 23.0 mA, gain at -21 dBm 0.2 dB lower).
3. Trapezoidal integration damped with xmu = 0.4, -21 dBm held 5 us: tt was read (-6.08 dBm, col 2.08 mV), with the wander down to 0.1 mV rms, in 6.3 minutes. At ff_cold col still spanned 7.14 mV (1.0 mV rms), and a 100 ps largest time step did not change that (0.77 mV rms).
4. xmu = 0.25 and 0.1 at ff_cold (the same single step): the wander grew to 1.4 and 2.6 mV rms, with fewer time points. The wander is the truncation error on col's clipped edges, which changes from period to period, and it falls only with more time points.

Gear integration gave 0.36 mV rms at tt and 0.34 mV rms at ff_cold in the single-step runs, with about twice the trapezoidal rule's time points at -21 dBm. Gain at -21 dBm agreed within 0.02 dB among the trapezoidal rule, xmu = 0.4 and Gear at reltol 1e-4 (tt). The bench now uses Gear integration and holds -21 dBm for 6 us. On the circuit as merged (split stage-2 decoupling, replica cascode) the row is met at every corner: -6.09 dBm at tt, -5.56 dBm at ss_cold, -6.40 dBm at ss_hot and -6.39 dBm at ff_cold, with every step past the post script's settling test (signoff sim, extracted core, 2026-12-25 02:34 UTC). With the four corners run at once on eight cores, a run took 17.8 minutes at ss_cold and ss_hot, 24.7 at tt and 26.7 at ff_cold, so the bench is the slowest in CI. A cheaper way to the same accuracy at -21 dBm has not been found.

## Carrier cut held 6 us (vce_carrier_cut, carrier_cut_recovery_us)

Under a -27 dBm carrier at ff_cold, -40 C, 2.2 V, col's and vg's one-period means still moved 5.4 and 5.3 mV over the microsecond ending 7 us into the carrier, so a 6 us hold would be refused. The bench holds the carrier 8 us, where both move less than 4.5 mV. After the cut the load's surplus lifts col from 1.055 V to 1.933 V while the array still conducts, and col is back within 20 mV of its value before the carrier (0.917 V) 1.92 us after the cut. At ss_cold col rises to 1.891 V and is back after 1.49 us. Both rows miss, and a carrier cut takes 6 to 12 minutes a run, most of it under the carrier. R_col in the servo's third version bounds this step to about 0.26 V (horizon-lna architecture, "The collector servo, third version"). With R_col, the RF lowpass and the larger collector capacitance, the same bench at ff_cold read 1.173 V from three carrier periods after the cut and col back within 0.874 us (signoff sim, extracted core); the carrier's own last cycle reaches 1.57 V, which is why the figure starts three periods after the cut.

## Split stage-2 base decoupling and the fast supply ramp (vce_fast_ramp row, three attempts)

With the stage-2 base decoupling split 10 pF to vdd and 7 pF to vss and the start-up divider still 1.4k over 2k, the idle bench with a 100 ns ramp at ss_cold, -40 C, 2.2 V read 1.550 V on the output stage (schematic blocks, extracted core), where all 17 pF on vdd had read 1.486 V. The peak comes at the end of the ramp while the flag is still high. There the stage-2 and replica base currents load the divider, so vb2 sits near 0.51 vdd (1.13 V) instead of the unloaded 0.59, and stage 2 carries only 5.9 mA. A 12 pF and 5 pF split with the 1.4k leg read 1.508 V, and a 1.3k top leg with the 10 and 7 pF split read 1.496 V. The 1.2k top leg was chosen (1.438 V, and 1.425 V with the wider replica cascode), and went out again with the rest of the repairs (below). These trials ran the sign-off deck of that case directly in ngspice with the changed cells.

## Operating point of the bias loops bench with the squared release (two attempts)

With the divider's legs switched from one squared edge (two more inverters), the bias loops bench again lost its operating point at ff_cold (reference loop) and ss_cold (VBE/R loop), through gmin stepping, source stepping and then 'timestep too small' in the transient operating point. A nodeset of the two switch gates at their running state (top gate at vdd, bottom gate at 0) converged at both corners while the top leg was 1.4k and the replica cascode 100 um. With the 1.2k top leg or the 600 um cascode, ss_cold failed again, and itl1=1000, more gmin and source steps, a nodeset on start and vb2, and Gear integration did not help. A gmin of 1e-10 S (10 Gohm on every junction) converged at ss_cold and moved the margins at ff_cold by at most 0.1 deg (69.56 to 69.66 deg on the reference loop). The nodeset, the gmin and a check of the running state went into the bench with the repairs, and out again with them (below).

## Bias cell repairs with the servo's third version (not kept)

The bias repairs above (both divider legs from one squared edge, the stage-2 base decoupling split 10 pF to vdd and 7 pF to vss, a 1.2k top leg and a 600 um replica cascode) met their own rows on the circuit before R_col: the ss, -40 C, bcs crossing read 1.354 V at 1.8 V and 1.373 V at 2.2 V (1.782 and 1.410 V before), the replica kept 0.449 V of VCE at ss_cold and 1.8 V (0.354 V before), and a supply-step bench (vdd 2.2 to 1.8 V in 10 ns after start-up and back, with a -40 dBm tone at 1 GHz) read at most 1.302 V with the gain back within 0.01 us at all four corners. Together with R_col, the RF lowpass and the load preset, the DC operating point no longer converged in ngspice: the sp bench at tt and one more corner, the carrier-cut bench at ff_cold and ss_cold, and one loop or another of the bias loops bench at ss_cold and ss_hot fell back to the transient operating point and failed with 'timestep too small'. A nodeset of the flags, the divider's and the preset's switch gates and col, with a gmin of 1e-10 S, brought the carrier benches back at ff_cold and ss_cold, but the bias loops bench then failed on another loop at each corner, depending on which nodes were set, and the sp bench ran for over ten minutes at one corner. There was no time left to find the cause, so the repairs were taken out and the servo's third version went in on the bias cell as it was. The supply-step bench (21 minutes a corner with its 25 ps step) went out with them. Findings 22, 23 and the bias parts of 25 stay open.

## Squared release of the vb2 divider on the servo's third version (not kept)

The repairs went back in one at a time on the present circuit, and the sp bench ran at tt after each (extracted core). The stage-2 base decoupling split 10 pF to vdd and 7 pF to vss, the 600 um replica cascode and the 1.2k top leg each kept the DC operating point (24.55 mA from the supply, dynamic gmin stepping completed). With both legs switched from the squared edge as well, gmin stepping and source stepping failed, and the transient operating point stopped with 'timestep too small'.

The operating point itself is sound. The same circuit converges in one Newton pass from the node voltages of a converged run, and in the running state every chain node is driven by an on device. Newton's path to it is what breaks. With the two extra inverters in place but the switches still on startb and startd the operating point converged in 4 s, while moving only the top switch to startu, or only the bottom switch to startn, made it fail. Nodesets on the two switch gates, on the start flag, or on every node of the bias cell did not help. Nodesets on the servo's nodes (vg, col, the pair, the preset's hold, presetb, preset and rep) converged, while either half of them alone did not. This is the servo's preset pass gate that the bias loops bench already meets at ss_cold: while the start flag is half way along Newton's path, hold, presetb and preset are half way too, and the pass gate half ties the integrator's output to the replica. The release order of the divider decides where vb2, and with it the servo's reference, sits while that happens. Self-heating is not the cause (the same failure with it off), and a gmin of 1e-10 S converged at tt but not at ss_cold.

The split, the wider cascode and the 1.2k leg are kept, and the release is as before. With them the sp and bias loops benches converged at tt, ss_cold, ss_hot and ff_cold, and the supply-step bench, now started from the DC operating point with 50 ps steps, read 1.290, 1.305, 1.274 and 1.297 V at those corners at 2.2 V with the 1 GHz gain back within 0.01 us (signoff sim, extracted core). Each of its runs took about 7.5 minutes on a machine shared with other simulations. A release that converges seemed to need the preset's hold node and pass gate defined while the flag is half way, which is a change in the servo.

A third attempt then changed the servo, on an operating-point deck of the whole amplifier at tt (extracted core, squared release in). With the preset's hold node discharged by a 1 Mohm rhigh in place of the mirror, with the pass gate taken out, and with the whole preset taken out of the servo, the operating point failed the same way each time (gmin and source stepping, then NaN in an array unit's self-heating node in the transient operating point). So the preset is not the cause, and the servo nodes' nodesets helped only because they put Newton near the answer. More gmin and source steps, a larger iteration limit and noopiter did not help either. The release stays as before and vb2_release_order stays pending.

## Bias loops bench started from nothing

With the preset's wider pass gate and the 35k reference divider, the VBE/R loop's deck failed its operating point at ss_cold again, although it carried the nodeset of the preset chain and a gmin of 1e-10 S. Each loop's deck now starts every node at the closed amplifier's operating point, which the bench runs first. The break inductor is a short at DC, so that point is the broken deck's own solution, and Newton then converges at once. The nodeset and the larger gmin went out.

## Power sweep at 150 MHz stalled at ss_hot (p1db bench)

In the fresh-clone CI run of 2026-12-25 02:34 UTC on the merged circuit, the p1db bench's 150 MHz step at -12 dBm stopped at ss_hot with 'timestep too small' 14.5 ns into the run, on the servo's preset replica (xqrep1), and the bench gave no figure there. A one-step deck of that case ran through with Gear integration (peak 0.1984 V) or with the largest time step held at a two-hundredth of a period (0.1975 V) or a hundredth (0.1979 V). The bench now holds the largest step at a hundredth of a period at 150 MHz only, and keeps the default, a fortieth, at 0.5, 1 and 2 GHz, so those figures are unchanged. With it the bench ran at all four corners (signoff sim, extracted core, 2026-12-25 03:56 UTC): OP1dB at 1 GHz (-0.95 dBm at tt, -2.00 ss_cold, -1.19 ss_hot, -1.19 ff_cold) is within 0.02 dB of the datasheet's figures before the change, and the recorded 150 MHz figures (-6.19, -5.67, -6.22, -6.63 dBm) agree with its earlier ones at their 0.1 dB rounding.

## Runs over signoff's 30 minutes in CI (compression and supply-step benches)

In the same CI run, with eight ngspice runs at once, the compression bench at tt and ff_cold and the supply-step bench at ss_cold had not finished after signoff's default 30 minutes a run, so their rows had no figure there; run four at a time the compression bench took 24.7 and 26.7 minutes. Both benches now allow 60 minutes a run. That CI run took about 70 minutes, over its aim of 30. In the fresh-clone CI run of 2026-12-25 05:12 UTC every run finished inside 30 minutes: the longest were the supply-step bench at ss_cold (19 minutes) and the compression bench at tt and ff_cold (15 minutes each, the 6 us hold at -21 dBm with Gear integration), and CI took 38.6 minutes in all, still over its aim of 30; the fresh-clone run of 2026-12-25 06:09 UTC on the next commit took 36.9 minutes. The 60-minute allowance stays, since the two runs came within 11 minutes of the default on a machine that ran little else beside CI.

## High-gain noise cost of the input attenuator (hg_nf_cost, three attempts)

Low gain puts a 7 dB pi attenuator at the input pad, and in high gain its series resistor is shorted by an sg13_hv NMOS. The plan priced that switch by its on-resistance alone, about 0.25 dB for 1.5 mm at ss_hot. In the PDK's model the on switch also loses signal to the substrate through its channel and junctions, and that loss grows with frequency and with the number of fingers, so the 0.3 dB that high gain may lose is not reached at 2 GHz. The low_gain bench runs the amplifier with and without the attenuator in one deck and reads the difference of the largest noise figure from 0.15 to 2 GHz (signoff sim, extracted core):

1. 1500 um in 75 fingers of 20 um: 2.16 dB against 0.93 dB without the attenuator at tt, and S21 at 2 GHz down by 1 dB. On its own between 50 ohm ports the on switch dissipates 0.5 dB at 2.15 GHz.
2. 1000 um in 4 fingers of 250 um: 1.62 dB at tt (+0.69 dB), S11 at 2 GHz -8.6 dB. The channel's loss to the substrate falls with fewer, longer fingers (a 750 um switch with its junctions left out loses 0.09 mS at 1 GHz in 2 fingers and 0.55 mS in 30).
3. 700, 1000 and 1300 um in 2 fingers, with the coil at 2.4 nH to take in the switch's capacitance: the largest noise figure at ss_hot was 2.16, 2.21 and 2.32 dB against 1.36 dB, and 1.59, 1.48 and 1.42 dB at 150 MHz. Between 50 ohm ports every width from 700 to 2000 um dissipates 0.38 to 0.47 dB at 2.15 GHz at tt, so no width does better; narrower switches trade it for on-resistance at low frequency. Shunt switches of 50 um in place of 100 um saved 0.02 dB.

700 um in two fingers is kept: it gives the lowest largest noise figure and the best match. The loss is 0.36 to 0.80 dB over the corners (ff_cold to ss_hot), so hg_nf_cost stays pending, and the low-gain noise row (lg_noise, low-gain noise figure at most the step plus 2 dB) misses at ss_hot with 2.54 dB, because the low-gain noise figure less the step is about the high-gain noise figure with the switch in it.

## Charge from the attenuator's gates kicked col (lg switching bench)

With 20k into the switches' gates from ordinary inverters, a 1 ns lg edge moved the gates in about 60 ns, and their overlap charge went into the coupling capacitor and the array's base. VBE dipped 1.7 mV, the array lost about 6% of its current for some tens of nanoseconds, and col rose 0.17 V before the servo brought it back in 0.38 us (tt, 2.0 V). Gate resistors of 100k and 200k slowed the gates to about 0.3 us and cut the kick to 53 and 31 mV. The 200k resistors, one 60.8 um rhigh each, then made ngspice five times slower at ss_hot (the p1db bench ran past its 30 minutes in a fresh-clone CI run), and two 100k pieces in series, though fast, lost the DC operating point of mismatch samples 2 and 3 at ff_cold in the sp bench, which converge without the attenuator or with 20k. The gates now keep 20k and are driven by weak inverters (about 10 uA, 8 um channels), which ramp them over about 0.3 us: the kick is 54 mV and the change settles in 0.50 us at tt and 2.2 V, and the sp bench's 20 samples at tt and at ff_cold all converge (signoff sim, 2026-12-25 10:10 UTC).

## lg switching bench read before the tone had settled

The first lg switching bench started its -30 dBm tone at 0 and raised lg at 0.6 us. The tone's onset moves col by about 60 mV over most of a microsecond, and the post script refused the run (col moved 21.8 mV over the 0.5 us before lg rose). lg now rises at 1.2 us.

## Planted input-inductor fault no longer caught on the model row

With the attenuator in the top level the model bench's fit of the amplifier with a ten-times coil misses by 38.7% on the input admittance (12.5% on the attenuator's pi), so the bench refuses the run. signoff counts a refused run as no figure, not as a miss, so the fault on model_match was not caught (a one-corner check configuration, 2026-12-25 08:47 UTC). The same slip now names the transistors' match row, which it fails at every corner.

## Transients at 85 C past their 30 minutes (SPARSE 1.3's fill-in)

In the fresh-clone CI run of 2026-12-25 10:20 UTC on commit 832bfee, the carrier bench's run at ff_cold, 85 C and 2.2 V with a -30 dBm carrier held 6 us printed its operating point and then ran past signoff's 30 minutes (under 2 minutes on the circuit before the modes, CI run of 06:09 UTC). At ss_hot the two-tone, two-state compression and lg switching benches were still running after 22 to 28 minutes. Each slow gate drive tried for the attenuator seemed to bring it, so the gate drive was first taken for the cause.

Cause: the simulator's linear solver, not the circuit. A 20 ns two-tone deck at ss_hot, timed on the same case with the attenuator's gate drives swapped, took the same 5266 Newton iterations and 1011 time points with every variant, but from 10 to 152 s; the amplifier with the attenuator replaced by a wire took 148 s. `perf` put most of the time in SPARSE 1.3's row elimination: SPARSE picks its pivot order from the matrix's values at the first factorization, and for some of these netlists that order fills the factors in, so each factorization costs ten to twenty times more. A different relative or absolute pivot threshold changed which variants were slow, not whether one was. KLU, which orders the matrix from its structure alone, ran every variant in about 5 s.

Fix: the transient benches choose KLU at 0 C and above and keep SPARSE below. The two-tone run at tt gave the same three figures to six digits as SPARSE had in the CI run, and the lg switching run at tt the same settling time and VCE. KLU could not replace SPARSE everywhere: it has no absolute pivot threshold, and at -40 C it lost the DC operating point (singular pivots on the MOS models' internal nodes, then NaN) in 4 of the 20 carrier mismatch samples at ff_cold and, in the fresh-clone CI run of 2026-12-25 14:21 UTC with KLU in every transient, in the p1db, two-tone, two-state compression and compression benches at ss_cold (1.8 V, -40 C); SPARSE finds all of these, and it was slow only at 85 C. A relative pivot threshold of 0.1 or 0.01, more gmin steps, source stepping alone, or nodesets on the amplifier's top-level nets each mended some of these cases and broke others. Nodesets on every net of the netlist mended all eight cases tried, but they name the extracted core's nets, which change with its layout. The benches with a noise analysis (noise, low_gain) and the sp bench keep SPARSE, because KLU does not serve `.noise`. The attenuator keeps its weak gate drivers. In the fresh-clone CI run of 2026-12-25 15:13 UTC with this choice every transient run finished: the longest were the compression bench in low gain (25 minutes at ff_cold on SPARSE, 10 us last hold, 11 to 18 minutes elsewhere) and in high gain (10 to 18 minutes), and CI took 74 minutes in all, still far over its aim of 30. The compression bench at -40 C and the carrier mismatch samples on SPARSE are most of it.


## Low-gain compression at ff_cold read before it had settled (op1db_150mhz_lg)

The project's CI run of commit fed1108 refused the compression bench's low-gain run at ff_cold: col's one-period mean moved 3.45 mV over the last 0.5 us of the -14 dBm step, against the 2.5 mV allowed. The step starts a slow settling of the servo, as the -21 dBm step does in high gain: col's mean jumps to about 1.02 V and decays towards 0.92 V with a time constant of about 2.4 us, so after the 6 us hold it still moved 2.44 mV in a rerun with KLU (signoff sim, 2026-12-25 13:30 UTC), a pass by 0.06 mV. The low-gain row now holds its last step 10 us; the same run then read -6.49 dBm against -6.48 dBm with 6 us. That was not enough: in the fresh-clone CI run of 2026-12-25 15:13 UTC the run at ff_cold, on SPARSE at -40 C, was refused again at 2.67 mV. By then col had stopped decaying, but in this deep compression its one-period means jitter from period to period by 0.3 to 0.6 mV rms, with either solver, with the largest time step at a hundredth of a period and with reltol 1e-5 (single runs with a shortened plan), so over 75 periods the 2.5 mV test passes or fails by chance. The cause of the jitter is not found; the row stands in `signoff/pending` with no figure at ff_cold.

With the core's parallel devices merged ("CI still past its 120 minutes with the longest benches first" below), the fresh-clone CI run of 2026-12-27 02:08 UTC on 0a0b91f read the run at ff_cold in 39 minutes and every step passed: the nodes' one-period means moved at most 2.16 mV over the last 0.5 us of the -14 dBm step (2.14 mV at ss_cold), and OP1dB read -6.49 dBm. The next fresh-clone CI run (2026-12-27 03:36 UTC on 3e35e63), with the units merged in fives, refused it again at 2.53 mV. The jitter's cause is still not found, so the step passes or fails with the netlist's exact form, and the row stays in `signoff/pending`.

## Load preset's replica units above 1.5 V on en edges (vce_enable, vce_enable_sequence, three attempts)

The servo's load preset sinks four npn13G2 units (xqrep1 to xqrep4) on the array's own base into rep, the drain of the diode-connected replica xmrep. No VCE bench recorded them until they were added as the load_preset group. On en falling, asleep clamps ibias about 45 ns after en, so xmrepsink stops and xmrep carries only the units' current, which decays with the base through R_B. rep then rises toward vdd less a small VSG while the units still conduct. After a short en-low pulse the preset's pass gates tie rep to vg, which power-down has already pulled to vdd, while the base is still up. With the group added, the enable bench read 1.571 V (-40 C) and 1.683 V (85 C) at ff_cold and 2.2 V, and the enable_sequence bench at ff_cold read 2.185 and 2.186 V in the 50 ns pulse, 1.919 and 2.063 V in the 80 ns pulse, 1.571 and 1.683 V in the 150 ns pulse and 1.566 and 1.684 V on the 10 us falling edge, all in the load_preset group (signoff sim, 2026-12-26 10:50 and 11:06 UTC). The idle bench still met the vce row at ff_cold with the group, at 1.401 and 1.433 V.

1. An sg13_hv NMOS cascode (200/0.45 um, gate on vb2) between rep and the units, so their VCE stays a threshold below vb2. It held them: the enable bench read 1.351 and 1.251 V at ff_cold with the stage-2 replica as the worst group, and the enable sequence 1.408 V at -40 C. Start-up at ss_cold got worse, because the units lose a few per cent of their current at about 0.4 V of VCE and lose it all while vb2 dips at the release of its start-up divider: the array sat saturated for 0.10 us against 0.08 us before (limit 0.1 us). The enable sequence at ff_cold and 85 C did not find its DC operating point.
2. The preset's sink re-trimmed from 450 to 455, 460, 470, 480, 500 and 520 um, each 10 um costing ss_hot about 10 mV of start-up overshoot while it cut the saturation at ss_cold (460 um gave 0.074 us and 0.135 V, against 0.08 us and 0.125 V before), together with a 100k and 2 pF lowpass on the cascode's gate, cascodes of 100, 400 and 800 um, a 1 Mohm bleed across the cascode, and a diode-connected NMOS clamp on the units' collector. The DC operating point of the whole amplifier was then tried alone on every bench deck at the conditions that sign-off runs (60 conditions, and 60 mismatch samples with seeds of our own choosing), with the models and extracted core of a sign-off run: the original circuit converged in all 120, while the cascode from vb2 failed in 8 of the first 60, mostly at ss_cold on SPARSE, and each variant failed in a different set.
3. The sink moved below the cascode (475 um) with a weak PMOS pull-up on the units' collector while en is low: start-up 0 us of saturation at ss_cold and 0.135 V of overshoot at ss_hot, but 3 of the 120 operating points failed (the carrier deck at ff_cold, 2.2 V and 85 C, and two sp mismatch samples at ff_cold). Two further variants of it failed in 7 and 19.

Cause of the failures: in every failing case the first Newton iteration already gives NaN at every node, ngspice reports that the temperature limiting function received NaN, and gmin stepping, source stepping and the transient operating point then all fail. The original circuit prints the same message but converges at every condition, and the cascode with its gate on vdd, which does not bound the units' VCE, converged in all 120, so whether the NaN spreads depends on the netlist's structure rather than on the operating point that is sought. No fix went in. The units stay as they were, both rows stand in `signoff/pending` with their figures, and the circuit repair waits on an operating-point method for the benches that does not depend on luck.

## CI past its 120 minutes after the enable sequence bench went in

The project's CI on the commit that added the enable sequence bench did not finish within its 120 minutes, where the last run before it had taken 67 minutes. Run files of a fresh-clone CI run on this machine (2026-12-26 18:34 UTC, stopped after 47 minutes) and of single runs beside it showed three causes.

1. Runs start in the order of the rows, the locked rows first. The compression bench's eight runs (about 25 to 40 minutes each) sat in the middle of the project's rows and the enable sequence's six runs came last, so the longest runs ended the CI alone.
2. The enable sequence ran its 43 us with steps of at most 1 ns, the deck's own print step: 627 s at ff_cold, -40 C.
3. The sp bench, the low_gain bench and the model bench's decks kept SPARSE 1.3 at 85 C, where its fill-in (see "Transients at 85 C past their 30 minutes") makes each DC operating point take one to two minutes: the sp deck's operating point at ss_hot took 137 s with SPARSE against 6 s with KLU, at the same node voltages within 1 nV. Each analysis starts from its own operating point, so the sp run at ss_hot took 327 to 399 s against 16 to 25 s at the other corners, the low_gain run 990 s, and the model bench at ss_hot, whose compression sweeps start every power step from one, was still running 41 minutes after it began when that CI run was stopped.

Fixes: the project's rows now start with the compression, supply-step and enable-sequence benches, and the many short runs come last. The enable sequence takes steps of at most 10 ns between its edges: 409 s at ff_cold, -40 C, with every figure as before to 0.1 mV (a 50 ns cap moved the 80 ns pulse's figure by 34 mV). The sp deck, the low_gain deck's operating point and AC runs and the model bench's non-noise decks run on KLU above 50 C; the noise runs keep SPARSE, and in the low_gain deck they now come after the AC runs. At ss_hot the sp, low_gain and model figures agreed with the CI run of 2026-12-25 16:34 UTC to the printed digit, and the low_gain figures at tt as well; the model bench at ss_hot took 9 minutes. KLU stays off at tt in the sp bench, where it lost the DC operating point of 4 of its 20 mismatch samples.

Tried and not taken: reltol 1e-3 in the compression bench cut a run at ff_cold to 14 minutes, but col's one-period means then jittered by 7.15 mV and the run was refused as unsettled; trtol 20 moved OP1dB at 150 MHz at ff_cold by 0.12 dB; a 100 ps largest step in the supply-step bench gave no gain in time, since the truncation error sets its steps. A relative pivot threshold of 1e-5 cut the SPARSE operating point at ss_hot to 10 s and the supply-step run at ss_cold by about a fifth (with other runs beside it), but 1e-7 left it at 93 s, as the failures entry above found for other thresholds, so it did not go in.

## CI still past its 120 minutes with the longest benches first

The fresh-clone CI run of 2026-12-26 20:26 UTC on bd15ffc, with the project's rows ordered longest first, still took 9038 s in all and 8211 s in the spec phase of `signoff/lna.toml`. Its run folders, single runs beside them and `perf` on a 1.5 us stretch of the compression bench at tt (2026-12-27) showed the causes.

1. ngspice spent about 80% of each transient evaluating devices (the PSP model of the MOS, the npn13G2's VBIC with self-heating and their powers and exponentials), 10% factoring the matrix and the rest in time-step control. The extracted core alone held 130 of the amplifier's 260 transistors: Magic lists the load as 50 PMOS fingers and the array as 80 npn13G2, each kind on the same four nets, and ngspice evaluates each one with the same voltages. Eight copies of a 0.6 us stretch run at once took 12.9 to 16.1 s against 14.4 s for one alone, so the runs did not slow each other; the runs were simply long.
2. At tt and ss_cold, -40 C the enable sequence never reached its end: after the 50 ns en-low pulse the load is off while the array's base is still up, col sits at 6 mV with the array saturated, and ngspice's steps fall to about 7 ps; col was still there 0.45 us after the pulse, where that run ended (2 us of the run took 8 minutes at tt, -40 C, with the merged core below). Both runs stopped at signoff's 30 minutes in the CI run.

Fixes: the core is simulated from Magic's extraction with its parallel devices merged (`make extracted`, `layout/merge_parallel.py`; `layout/README.md`, "Simulated netlist"): the load as two instances of 25 fingers, the array as 16 instances of five units, every wire capacitor kept. In signoff sim runs at tt (2026-12-27, with the units merged in fours) the compression bench took 1042 s against 2087 s in the CI run, the supply step 514 against 1045 s, the lg switching 545 against 1175 s, the two-tone 296 against 515 s and the carrier runs 93 to 227 against 160 to 457 s, with every figure within 0.5 mV, 0.001 us or 0.001 dB of the CI run's (OP1dB at 150 MHz -6.1284 against -6.12814 dBm). The array is merged five units at a time, not in one instance, because the kit draws an npn13G2's area mismatch once per instance whatever its m: 16 instances spread the array's total area by 2.5% against 1.1% for 80, where one instance would spread it by 10% (with that, 20 idle samples at tt spread the supply power by 2.18 mW rms against 1.99 mW). The fresh-clone CI run of 2026-12-27 02:08 UTC on 0a0b91f, with the units in fours, took 74.5 minutes in all, but eight runs at ss, 2.2 V, 85 C (carrier, enable, supply step, lg switching) lost their DC operating point: ngspice's iterations went to NaN, with the npn13G2's temperature limiter the first to report it, through gmin and source stepping and the transient operating point. The DC operating point of each of that run's 181 decks was then run alone on other merged netlists: with the load merged and the units apart, 3 failed (ss_cold, 1.8 V, -40 C); with the units in twos, 8; in fours with the load apart, 4; in fives with the load merged, none. Which deck fails moves with the netlist's exact form, so it is the numerics of the iteration and not the circuit; the units are merged in fives. The lg switching bench now starts right after the compression bench, and the enable sequence's runs stop at 15 minutes, where the four that end take a few. The enable sequence at tt and ss_cold, -40 C is not mended: its row stays pending (vce_enable_sequence).

The fresh-clone CI run of 2026-12-27 04:30 UTC on 122463f, with the units in fives, took 65.8 minutes in all and 3577 s in its spec phase, and every operating point held, but ngspice stopped the idle bench's mismatch sample 8 at tt at 0.78 us with "timestep too small" on one merged npn13G2 instance, so the locked row current_mismatch got 19 values of 20 (all under 60 mW). With Magic's netlist as it is all 20 had run. That miss is in `signoff/pending`; the merge's numerical weakness (operating points above, this time step) is not mended, and no CI run has shown the configuration green with it.
