# horizon-lna datasheet

horizon-lna is a 150 MHz to 2 GHz low-noise amplifier on IHP SG13G2 for the downstream receiver of cable and fibre-access chips. It takes a 50 ohm source into a 50 ohm load with no feedback resistor. The input match comes from a paralleled npn13G2 array with capacitive feedback, and the output match from a common-base stage with a resistive collector load. A Verilog-A model (`model/lna.va`) comes with it for system simulation.

Every figure on this page comes from `signoff run signoff/lna.toml` of 2026-12-25 06:09 UTC (the fresh-clone CI run) unless the line says otherwise. In that run the core (the input array, Cf, C1, R_col and the load PMOS) is its extracted netlist from `make layout` and Magic, and the other blocks are schematics, so we mark these figures "extracted core". Figures marked "model" come from the Verilog-A model, fitted in the same run at the same corner to the extracted core. Figures marked "budget" are estimates from `design/budget.py`. The tables under Results are written by `doc/results.py` from that run.

## Pins

| pin | type | description |
|---|---|---|
| rfin | RF input | 50 ohm, AC-coupled on chip through 127 pF |
| rfout | RF output | 50 ohm, AC-coupled on chip through 127 pF |
| vdd | supply | 1.8 to 2.2 V |
| vss | ground | ground and substrate |
| en | CMOS input | high: amplifier on; low: every bias current off |
| lg | CMOS input | high: low gain, the input attenuator in the path |

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.8 to 2.2 V, typical 2.0 V |
| temperature | -40 to 85 C |
| source and load | 50 ohm |
| supply current, typical | 24.6 mA (49.1 mW at 2.0 V), extracted core |
| start-up | settled within 3.97 us (ss_cold) of the start of a 1 us supply ramp, extracted core |

The four corners are tt (2.0 V, 27 C), ss_cold (1.8 V, -40 C), ss_hot (1.8 V, 85 C) and ff_cold (2.2 V, -40 C), with the PDK's worst-case resistor, capacitor and HBT corners at ss and best-case at ff.

## Modes

en and lg are CMOS-level inputs between vss and vdd, and the two are independent. The table below gives each state; its figures are in the tables under Results (gain states and power-down), by corner.

| state | en | lg | what changes |
|---|---|---|---|
| high gain | high | low | the attenuator's series switch shorts its 44.8 ohm arm, its shunt arms are off |
| low gain | high | high | the 7 dB pi attenuator at the input pad is in the path; the amplifier behind it is biased as in high gain |
| powered down | low | either | every bias current off, the load's gate at vdd, stage 2's collector supply off, col held low by R_col |

On en falling the load goes off within about 10 ns, stage 2's collector header about 10 ns later, and the array's bias, stage 2's base and the mirrors some 45 ns after en. On en rising the start-up runs as from a supply ramp and the header comes on only after stage 2's base is up, so stage 2 never sits across the whole supply while it conducts. An lg edge reaches the switch gates through weak inverters, so the gates ramp over about 0.3 us and the charge they inject into the input moves col by some tens of millivolts only.

Low gain raises the input intercept by the attenuator's loss because the array's emitters are grounded and its input is matched, so its VBE is the port voltage. For the same reason the attenuator's series switch is in the signal path in high gain, and it costs 0.36 dB (ff_cold) to 0.80 dB (ss_hot) of noise figure against the same amplifier without it, measured by the low_gain bench in one run (fresh-clone CI run of 2026-12-25 10:20 UTC on 832bfee, extracted core; the tables under Results are still from the 06:09 UTC run on the circuit before the modes). That is more than the 0.3 dB that high gain may lose, and at ss_hot the low-gain noise figure is then 2.5 dB above the step, against 2 dB allowed. Both stand in `signoff/pending`.

![en stepped at tt (own 2.0 V supply) and lg stepped under a -30 dBm tone at tt and 2.2 V, extracted core, from the sign-off run](img/mode_changes.png)

## Results

The first table holds every row of the specification and every row of the project's own, with its limit, the typical figure, the worst figure and its corner. The rows named model_* and iip3 come from the model. The noise figure is taken with the source at 290 K at every corner. OP1dB at 1 GHz is read from a transient of 12 periods at each available power, so it is the fast compression point; op1db_150mhz and the carrier rows are read settled, from the DC operating point with each carrier level held until col, the array's base and vg stop moving; the bias network's DC shift under a large carrier takes microseconds.

<!-- results: written by doc/results.py from the last sign-off run -->

From `signoff run signoff/lna.toml` of 2026-12-25 06:09 UTC (verdict PASS, signoff 1.6c).

| row | limit | typical | worst (where) | from | status |
|---|---|---|---|---|---|
| s21 | at least 14 dB | 16.99 | 16.08 (ss_hot) | extracted core | met |
| nf | at most 4 dB | 0.931 | 1.362 (ss_hot) | extracted core | met |
| match | at most -7 dB | -9.988 | -8.488 (ss_hot) | extracted core | met |
| op1db | at least -9 dBm | -0.9473 | -1.995 (ss_cold) | extracted core | met |
| mu | at least 1 | 1.007 | 1.007 (ss_hot) | extracted core | met |
| vce | at most 1.5 V | 1.344 | 1.372 (ss_cold temp=-40 vdd=2.2) | extracted core | met |
| power | at most 60 mW | 49.1 | 49.1 (tt) | extracted core | met |
| nf_1ghz | at most 2.5 dB | 0.7878 | 0.7878 (tt) | extracted core | stretch, met |
| iip3 | at least -12 dBm | -6.901 | -7.857 (ff_cold) | model | stretch, met |
| function_typical | at least 14 dB | 17.6 | 17.6 (tt) | extracted core | met |
| function | at least 14 dB | 17.6 | 16.92 (ss_hot) | extracted core | met |
| startup | at most 5 us | 2.464 | 3.965 (ss_cold) | extracted core | met |
| servo_stability | at least 45 deg | 74.16 | 71.24 (ss_hot) | extracted core | met |
| gain_mismatch | at least 14 dB | 16.54 | 16.54 (tt sample 2) | extracted core | met |
| current_mismatch | at most 60 mW | 52.41 | 52.41 (tt sample 5) | extracted core | met |
| model_agreement | at most 0.5 dB | 0.01098 | 0.0321 (ss_hot) | model | met |
| vce_carrier | at most 1.5 V | 1.215 | 1.215 (ff_cold carrier_dbm=-35 carrier_hold=3e-06 temp=-40 vdd=2.2) | extracted core | met |
| vce_carrier_30dbm | at most 1.5 V | 1.321 | 1.388 (ff_cold carrier_dbm=-30 carrier_hold=6e-06 temp=-40 vdd=2.2) | extracted core | met |
| vce_fast_ramp | at most 1.5 V | 1.421 | 1.44 (ss_cold ramp=1e-07 temp=-40 vdd=2.2) | extracted core | met |
| vce_carrier_mismatch | at most 1.5 V | - | 1.252 (ff_cold carrier_dbm=-35 carrier_hold=3e-06 sample 10) | extracted core | met |
| vce_carrier_cut | at most 1.5 V | - | 1.176 (ss_cold temp=-40 vdd=2.2) | extracted core | met |
| carrier_cut_recovery_us | at most 1 us | - | 0.8659 (ff_cold temp=-40 vdd=2.2) | extracted core | met |
| op1db_150mhz | at least -9 dBm | -6.092 | -6.404 (ss_hot) | extracted core | met |
| startup_saturation_us | at most 0.1 us | 0 | 0.04 (ss_cold) | extracted core | met |
| startup_overshoot_v | at most 0.15 V | 0.06578 | 0.125 (ss_hot) | extracted core | met |
| mu_wide | at least 1 | 1 | 1 (ff_cold) | extracted core | met |
| mu_wide_mismatch | at least 1 | - | 1 (ff_cold sample 1) | extracted core | met |
| bias_reference_stability | at least 45 deg | 76.42 | 74.19 (ss_cold) | extracted core | met |
| bias_vbe_r_stability | at least 45 deg | 68.92 | 68.03 (ff_cold) | extracted core | met |
| bias_replica_stability | at least 45 deg | 63.18 | 58.57 (ff_cold) | extracted core | met |
| bias_replica_headroom | at least 0.4 V | 0.6681 | 0.4502 (ss_cold) | extracted core | met |
| model_s21 | at least 14 dB | 17.71 | 17.07 (ss_hot) | model | met |
| model_match | at most -7 dB | -12.82 | -11.37 (ss_hot) | model | met |
| model_op1db | at least -9 dBm | -0.978 | -2.047 (ss_cold) | model | met |
| vce_supply_step | at most 1.5 V | 1.288 | 1.303 (ss_cold vdd=2.2) | extracted core | met |
| supply_step_gain_recovery_us | at most 1 us | 0.01 | 0.01 (tt vdd=2.2) | extracted core | met |

| small-signal, extracted core | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| S21, least from 0.15 to 2 GHz (dB) | 16.99 | 16.78 | 16.08 | 17.75 |
| S21 at 1 GHz (dB) | 17.70 | 17.60 | 17.04 | 18.24 |
| S11, largest from 0.2 to 2 GHz (dB) | -9.99 | -9.17 | -8.49 | -11.79 |
| S22, largest from 0.2 to 2 GHz (dB) | -10.11 | -9.35 | -9.21 | -11.04 |
| mu-factor, least from 10 MHz to 10 GHz | 1.007 | 1.007 | 1.007 | 1.008 |
| least of mu and mu' from 100 kHz to 20 GHz | 1.00 | 1.00 | 1.00 | 1.00 |
| noise figure, largest from 0.15 to 2 GHz (dB) | 0.93 | 0.83 | 1.36 | 0.60 |
| noise figure at 1 GHz (dB) | 0.79 | 0.68 | 1.15 | 0.52 |

| OP1dB (dBm), extracted core | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.15 GHz | -6.2 | -5.7 | -6.2 | -6.6 |
| 0.5 GHz | -1.2 | -2.3 | -1.2 | -1.8 |
| 1 GHz | -0.9 | -2.0 | -1.2 | -1.2 |
| 2 GHz | -1.1 | -1.9 | -1.1 | -1.0 |

| at 1 GHz, model against extracted core | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| S21, extracted core (dB) | 17.70 | 17.60 | 17.04 | 18.24 |
| S21, model (dB) | 17.71 | 17.62 | 17.07 | 18.24 |
| S21 error, magnitude (dB) | 0.011 | 0.018 | 0.032 | 0.002 |
| S21 error, phase (deg) | 0.38 | 0.49 | 0.62 | 0.20 |
| S11, extracted core (dB) | -12.79 | -12.00 | -11.36 | -14.08 |
| S11, model (dB) | -12.82 | -12.02 | -11.37 | -14.12 |
| noise figure, extracted core (dB) | 0.79 | 0.68 | 1.15 | 0.52 |
| noise figure, model (dB) | 0.79 | 0.68 | 1.15 | 0.52 |
| OP1dB, extracted core (dBm) | -0.95 | -2.00 | -1.19 | -1.19 |
| OP1dB, model (dBm) | -0.98 | -2.05 | -1.24 | -1.24 |
| IIP3, model (dBm) | -6.90 | -7.80 | -6.24 | -7.86 |
| OIP3, model (dBm) | 10.81 | 9.82 | 10.83 | 10.38 |

| model parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| c_in_pad | 6.154e-13 | 6.209e-13 | 6.083e-13 | 6.184e-13 |
| c_in_series | 3.934e-11 | 4.2e-11 | 3.934e-11 | 3.753e-11 |
| l_in | 2.009e-09 | 2.033e-09 | 2.033e-09 | 1.961e-09 |
| r_in | 7.835 | 6.937 | 6.994 | 10.07 |
| g_in | 0.02452 | 0.02113 | 0.02175 | 0.03027 |
| c_in | 2.179e-12 | 2.12e-12 | 2.374e-12 | 2.132e-12 |
| gm | 0.2812 | 0.2551 | 0.2421 | 0.3326 |
| f_high_pass | 8.311e+07 | 6.886e+07 | 7.778e+07 | 9.837e+07 |
| f_pole | 2.604e+09 | 2.568e+09 | 2.437e+09 | 2.81e+09 |
| q_pole | 1.21 | 1.336 | 1.355 | 1.027 |
| c_out_series | 1.27e-10 | 1.397e-10 | 1.397e-10 | 1.144e-10 |
| g_out | 0.01487 | 0.01366 | 0.01346 | 0.01654 |
| c_out | 7.847e-13 | 7.911e-13 | 7.943e-13 | 7.769e-13 |
| noise_v | 8.403e-20 | 7.399e-20 | 1.146e-19 | 5.674e-20 |
| noise_i | 2.104e-23 | 1.744e-23 | 3.647e-23 | 1.214e-23 |
| noise_rho | 0.1701 | 0.1635 | 0.1798 | 0.1688 |
| v_limit | 0.04767 | 0.04488 | 0.05136 | 0.04124 |
| knee | 0.1738 | 0.1767 | 0.1851 | 0.1651 |


<!-- end of results -->

Below about 0.5 GHz the stage-1 collector swing, Ic1/(w Ctot), clips first, so OP1dB at 150 MHz is 3.6 to 5.2 dB lower than at 1 GHz. Read settled (the op1db_150mhz row: each step of a stepped 150 MHz carrier held until col, the array's base and vg stop moving, with the -21 dBm step held 6 us), it is -6.09 dBm at tt, -5.56 dBm at ss_cold, -6.40 dBm at ss_hot and -6.39 dBm at ff_cold, above the -9 dBm that the project sets for the low band. The 150 MHz line of the table above is the p1db bench's 12-period sweep, which lies 0.1 to 0.24 dB below the settled figures.

## Curves

![S-parameters at every corner](img/s_parameters.png)

![Noise figure at every corner](img/noise_figure.png)

![OP1dB against frequency at every corner](img/op1db_frequency.png)

![Output power against available power at tt](img/compression.png)

![Start-up from a 1 us supply ramp at tt and ss_cold](img/startup.png)

## Out-of-band stability

The mu-factor stays just above 1 from 10 MHz to 10 GHz at every corner (the mu row), and from 100 kHz to 20 GHz too (mu_wide, and mu_wide_mismatch over 20 samples at ff_cold). It is close to 1/|S22| at both ends because the amplifier is almost unilateral (S12 below -67 dB), and near 100 kHz both ports are coupled through capacitors, so mu tends to 1 there. Below the servo's crossover (0.53 to 0.95 MHz) the servo makes the collector look inductive, and through Cf that would give the input a negative conductance at a few megahertz. R_col, a 406 ohm resistor from the collector to ground, keeps the collector resistive there: the least input resistance from 0.5 to 10 MHz is 71 ohm at ff_cold and 91 to 143 ohm at the other corners, so a reactive source at a few megahertz cannot make the amplifier oscillate.

## Model

The model is a unilateral two-port. S12 of the amplifier is below -67 dB, so the model leaves it out. Its equations, with the parameter names of the table under Results:

| part | equation |
|---|---|
| input admittance | Yin = s c_in_pad + 1 / (1/(s c_in_series) + s l_in + r_in + 1/(g_in + s c_in)) |
| attenuator, low gain only | shunt g_att_in + s c_att_in at rfin, series r_att with r_att c_att s in its current, shunt g_att_out + s c_att_out ahead of the amplifier; a short in high gain |
| array current | i = gm v_limit tanh(z + knee z^3/(1 + z^2)), z = pole(s) V(x)/v_limit, pole = w_pole^2/(s^2 + s w_pole/q_pole + w_pole^2) |
| collector | i flows into c_col with g_col = 2 pi f_high_pass c_col, so V(col) = i/(g_col + s c_col) |
| collector swing limit | swing = V(col) clipped smoothly at +-v_swing (softplus corners of width swing_softness v_swing, slope 1 at the operating point) |
| output | the current s c_col swing flows behind Yout = 1 / (1/(s c_out_series) + 1/(g_out + s c_out)) |
| noise | en (noise_v, V^2/Hz) in series with rfin, in (noise_i, A^2/Hz) at the input, correlation noise_rho |

Every parameter is in SI units (F, H, ohm, S, Hz, V, V^2/Hz, A^2/Hz).

The model bench (`measure/model.py`) simulates the whole amplifier at the corner, converts its S-parameters to Y-parameters, and fits Yin, Yout and y21 from 0.1 to 2.5 GHz by least squares on the relative complex error. In the run above the worst relative error over that band was 0.9 to 1.6% for Yin, 1.1 to 1.7% for y21 and 0.2 to 0.3% for Yout, and the bench fails above 10%. The noise sources come from the input noise at 1 GHz with source resistances of 25, 50, 100 and 200 ohm, which is exactly quadratic in the source resistance, so the model's noise figure at 1 GHz equals the transistors' by construction. The compression takes its third-order term from the small-signal part of the transistors' 1 GHz power sweep and its 1 dB point from the same sweep. The bench then compiles the model with OpenVAF, simulates it in ngspice, and compares. IIP3 comes from two tones at 998 and 1002 MHz of -50 and -40 dBm each from a 50 ohm source. The intercept is taken at -50 dBm from slopes of 1 and 3, and the bench fails unless the measured slopes are within 0.1 and 0.3 of those and the two powers agree within 1 dB.

The model is fitted from 0.1 to 2.5 GHz. Above about 3 GHz it rolls off earlier than the transistors, and it holds no S12 and none of the servo's behaviour below 10 MHz, so stability out of band must be judged on the Touchstone files or the transistors. The model has a parameter lg for the gain state, and the bench writes one card for each (lna_fit with lg=0 and lna_fit_lg with lg=1). In low gain the attenuator is a pi section of its own ahead of the same amplifier, fitted to the transistors' low-gain S-parameters, with the thermal noise of its resistors. The compression has two limits in turn. The array's current limit is fitted at 1 GHz, and the collector's swing limit at 150 MHz, where the swing i/(w Ctot) clips first, so the model's OP1dB follows the transistors' across the band (the model_op1db_error row compares them at 0.15, 0.5, 1 and 2 GHz in both states). `make model-records` runs the model's IIP3 and OP1dB from 0.15 to 2 GHz at every corner and writes `doc/model_records.md`, failures included. `make s2p` writes Touchstone files of the amplifier at the four corners into `build/s2p/` for board and system simulators.

![IIP3 and OP1dB of the model from 0.15 to 2 GHz at every corner, from make model-records](img/model_records.png)

The model records above were made on commit bb7e9a0, the circuit of the sign-off run above, with the model fitted to the extracted core (`make model-records` of 2026-12-25 09:02 UTC, high gain).

![S21 of the model and of the extracted core](img/model_s21.png)

![Output spectrum of the model for two tones at tt](img/model_two_tone.png)

## Bias and stability

| figure | value |
|---|---|
| array current | 11.98 mA at tt, PTAT (8.43 mA at ss_cold, 12.9 mA at ss_hot), from the bias cell's own bench (`make bias`, schematic, 2026-12-25 05:17 UTC) |
| stage-2 current | 8.2 to 9.9 mA over the corners, flat in temperature, from the same bench |
| stage-1 collector | 0.7 vb2, about 0.88 V at tt, at every supply |
| largest npn13G2 VCE at 2.2 V, from the start of a 1 us ramp | 1.372 V (output stage, ss_cold, -40 C) |
| the same with a 100 ns ramp | 1.440 V (output stage, ss_cold, -40 C) |
| with a carrier at 150 MHz, settled | 1.215 V at -35 dBm and 1.388 V at -30 dBm (ff_cold, -40 C); at most 1.252 V over 20 mismatch samples at -35 dBm (ff_cold) |
| after a settled -27 dBm carrier is cut | at most 1.176 V from three carrier periods after the cut, col back within 0.87 us (ff_cold and ss_cold, -40 C) |
| after a supply step of 2.2 to 1.8 V in 10 ns and back, from the DC operating point | at most 1.303 V while conducting (output stage, ss_cold); the 1 GHz gain within 0.5 dB of its settled value in the first 10 ns window after either edge, at every corner |
| start-up, settled from the start of a 1 us ramp | 2.46 us (tt) to 3.97 us (ss_cold) |
| array during start-up | the load is preset from its replica, so col rises once; the array sits saturated for 0.04 us at ss_cold and not at all at the other corners, and col overshoots its settled value by at most 0.125 V (ss_hot) |
| servo phase margin | 71.2 deg (ss_hot) to 74.2 deg (tt), crossover 0.53 to 0.95 MHz |
| bias cell loop margins | reference follower at least 74.2 deg (ss_cold), VBE/R loop at least 68.0 deg and stage-2 replica at least 58.6 deg (ff_cold) |
| stage-2 replica VCE at the operating point | at least 0.450 V (ss_cold, 1.8 V), out of soft saturation |
| supply power over 20 mismatch samples at tt | at most 52.4 mW |
| array NFmin and Ropt at 1 GHz, tt (budget) | 0.28 dB, 102 ohm |

Note that the array's VCE during start-up is judged on the nominal circuit only. On the circuit before R_col and the load preset, two of the 20 mismatch samples at tt (2.0 V) took col to 1.53 and 1.67 V for a moment during start-up; the mismatch samples have not been run through start-up on this circuit.

## Drawn core

The core is drawn by `layout/lna_core.py` and checked on its own by `signoff run signoff/lna_core.toml` of 2026-12-25 06:09 UTC: zero DRC errors in the PDK's deck, an LVS match of 85 devices and 6 ports, and the amplifier's function row at every corner with the extracted core among the other blocks' schematics (16.92 dB at least, ss_hot). The project's own check of LU.b and the spacing beside wide lines (`make rules`) finds no violation. The core measures 21079 um2 and its extracted wiring is 535 fF in all. R_col sits between the collector bus and the vss rail. The wiring resistance shared by the bases (0.31 ohm) and by the emitters (0.029 ohm) is worked by hand in `layout/README.md`.

![Drawn core](img/lna_core_layout.png)

## Area

| item | MIM area |
|---|---|
| two coupling capacitors, 15 x 75 x 75 um each | 0.169 mm2 |
| servo integrating capacitor, 4 x 75 x 75 um | 0.023 mm2 |
| stage-2 base decoupling, 2 x 57.5 x 57.5 um to vdd and 68 x 68 um to vss | 0.011 mm2 |
| C1, Cf, the servo's sense, reference and hold capacitors and the bias cell's compensation and delay capacitors | 0.015 mm2 |
| total | 0.218 mm2 |

Each coupling capacitor's Metal5 bottom plate faces its port and adds 0.669 pF to the substrate, taken from the PDK's Metal5 area and fringe capacitances (7.136 aF/um2 and 27.527 aF/um).
