# horizon-lna datasheet

horizon-lna is a 150 MHz to 2 GHz low-noise amplifier on IHP SG13G2 for the downstream receiver of cable and fibre-access chips. It takes a 50 ohm source into a 50 ohm load with no feedback resistor. The input match comes from a paralleled npn13G2 array with capacitive feedback, and the output match from a common-base stage with a resistive collector load. A Verilog-A model (`model/lna.va`) comes with it for system simulation.

Every figure on this page comes from `signoff run signoff/lna.toml` of 2026-12-24 23:04 UTC (the fresh-clone CI run) unless the line says otherwise. In that run the core (the input array, Cf, C1, R_col and the load PMOS) is its extracted netlist from `make layout` and Magic, and the other blocks are schematics, so we mark these figures "extracted core". Figures marked "model" come from the Verilog-A model, fitted in the same run at the same corner to the extracted core. Figures marked "budget" are estimates from `design/budget.py`. The tables under Results are written by `doc/results.py` from that run.

## Pins

| pin | type | description |
|---|---|---|
| rfin | RF input | 50 ohm, AC-coupled on chip through 127 pF |
| rfout | RF output | 50 ohm, AC-coupled on chip through 127 pF |
| vdd | supply | 1.8 to 2.2 V |
| vss | ground | ground and substrate |

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.8 to 2.2 V, typical 2.0 V |
| temperature | -40 to 85 C |
| source and load | 50 ohm |
| supply current, typical | 24.6 mA (49.1 mW at 2.0 V), extracted core |
| start-up | settled within 4.07 us (ss_cold) of the start of a 1 us supply ramp, extracted core |

The four corners are tt (2.0 V, 27 C), ss_cold (1.8 V, -40 C), ss_hot (1.8 V, 85 C) and ff_cold (2.2 V, -40 C), with the PDK's worst-case resistor, capacitor and HBT corners at ss and best-case at ff.

## Results

The first table holds every row of the specification and every row of the project's own, with its limit, the typical figure, the worst figure and its corner. The rows named model_* and iip3 come from the model. The noise figure is taken with the source at 290 K at every corner. OP1dB at 1 GHz is read from a transient of 12 periods at each available power, so it is the fast compression point; op1db_150mhz and the carrier rows are read settled, from the DC operating point with each carrier level held until col, the array's base and vg stop moving; the bias network's DC shift under a large carrier takes microseconds.

<!-- results: written by doc/results.py from the last sign-off run -->

From `signoff run signoff/lna.toml` of 2026-12-24 23:04 UTC (verdict OPEN, signoff 1.6c).

| row | limit | typical | worst (where) | from | status |
|---|---|---|---|---|---|
| s21 | at least 14 dB | 16.98 | 16.07 (ss_hot) | extracted core | met |
| nf | at most 4 dB | 0.933 | 1.366 (ss_hot) | extracted core | met |
| match | at most -7 dB | -9.967 | -8.478 (ss_hot) | extracted core | met |
| op1db | at least -9 dBm | -0.938 | -1.985 (ss_cold) | extracted core | met |
| mu | at least 1 | 1.007 | 1.007 (ss_hot) | extracted core | met |
| vce | at most 1.5 V | 1.372 | 1.403 (ss_cold temp=-40 vdd=2.2) | extracted core | met |
| power | at most 60 mW | 49.1 | 49.1 (tt) | extracted core | met |
| nf_1ghz | at most 2.5 dB | 0.788 | 0.788 (tt) | extracted core | stretch, met |
| iip3 | at least -12 dBm | -6.888 | -7.849 (ff_cold) | model | stretch, met |
| function_typical | at least 14 dB | 17.6 | 17.6 (tt) | extracted core | met |
| function | at least 14 dB | 17.6 | 16.92 (ss_hot) | extracted core | met |
| startup | at most 5 us | 2.565 | 4.073 (ss_cold) | extracted core | met |
| servo_stability | at least 45 deg | 73.6 | 69.51 (ss_hot) | extracted core | met |
| gain_mismatch | at least 14 dB | 16.53 | 16.53 (tt sample 10) | extracted core | met |
| current_mismatch | at most 60 mW | 51.39 | 51.39 (tt sample 4) | extracted core | met |
| model_agreement | at most 0.5 dB | 0.009509 | 0.0304 (ss_hot) | model | met |
| vce_carrier | at most 1.5 V | 1.214 | 1.214 (ff_cold carrier_dbm=-35 carrier_hold=3e-06 temp=-40 vdd=2.2) | extracted core | met |
| vce_carrier_30dbm | at most 1.5 V | 1.322 | 1.389 (ff_cold carrier_dbm=-30 carrier_hold=6e-06 temp=-40 vdd=2.2) | extracted core | met |
| vce_fast_ramp | at most 1.5 V | 1.472 | 1.486 (ss_cold ramp=1e-07 temp=-40 vdd=2.2) | extracted core | met |
| vce_carrier_mismatch | at most 1.5 V | - | 1.247 (ff_cold carrier_dbm=-35 carrier_hold=3e-06 sample 13) | extracted core | met |
| vce_carrier_cut | at most 1.5 V | - | 1.174 (ss_cold temp=-40 vdd=2.2) | extracted core | met |
| carrier_cut_recovery_us | at most 1 us | - | 0.8677 (ff_cold temp=-40 vdd=2.2) | extracted core | met |
| op1db_150mhz | at least -9 dBm | - | - | not run | error (pending) |
| startup_saturation_us | at most 0.1 us | 0 | 0.188 (ss_cold) | extracted core | missed (pending) |
| startup_overshoot_v | at most 0.15 V | 0.02737 | 0.148 (ss_cold) | extracted core | met |
| mu_wide | at least 1 | 1 | 1 (ff_cold) | extracted core | met |
| mu_wide_mismatch | at least 1 | - | 1 (ff_cold sample 1) | extracted core | met |
| bias_reference_stability | at least 45 deg | 76.48 | 74.3 (ss_cold) | extracted core | met |
| bias_vbe_r_stability | at least 45 deg | 68.52 | 67.16 (ff_cold) | extracted core | met |
| bias_replica_stability | at least 45 deg | 64.96 | 62.14 (ff_cold) | extracted core | met |
| model_s21 | at least 14 dB | 17.71 | 17.07 (ss_hot) | model | met |
| model_match | at most -7 dB | -12.79 | -11.35 (ss_hot) | model | met |
| model_op1db | at least -9 dBm | -0.9714 | -2.038 (ss_cold) | model | met |

| small-signal, extracted core | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| S21, least from 0.15 to 2 GHz (dB) | 16.98 | 16.77 | 16.07 | 17.75 |
| S21 at 1 GHz (dB) | 17.70 | 17.60 | 17.04 | 18.24 |
| S11, largest from 0.2 to 2 GHz (dB) | -9.97 | -9.16 | -8.48 | -11.79 |
| S22, largest from 0.2 to 2 GHz (dB) | -10.11 | -9.35 | -9.21 | -11.04 |
| mu-factor, least from 10 MHz to 10 GHz | 1.007 | 1.007 | 1.007 | 1.008 |
| least of mu and mu' from 100 kHz to 20 GHz | 1.00 | 1.00 | 1.00 | 1.00 |
| noise figure, largest from 0.15 to 2 GHz (dB) | 0.93 | 0.84 | 1.37 | 0.60 |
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
| S21 error, magnitude (dB) | 0.010 | 0.016 | 0.030 | 0.004 |
| S21 error, phase (deg) | 0.37 | 0.48 | 0.60 | 0.19 |
| S11, extracted core (dB) | -12.76 | -11.97 | -11.33 | -14.05 |
| S11, model (dB) | -12.79 | -11.99 | -11.35 | -14.09 |
| noise figure, extracted core (dB) | 0.79 | 0.68 | 1.15 | 0.52 |
| noise figure, model (dB) | 0.79 | 0.68 | 1.15 | 0.52 |
| OP1dB, extracted core (dBm) | -0.94 | -1.98 | -1.18 | -1.17 |
| OP1dB, model (dBm) | -0.97 | -2.04 | -1.23 | -1.23 |
| IIP3, model (dBm) | -6.89 | -7.79 | -6.22 | -7.85 |
| OIP3, model (dBm) | 10.82 | 9.83 | 10.85 | 10.39 |

| model parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| c_in_pad | 6.165e-13 | 6.21e-13 | 6.087e-13 | 6.199e-13 |
| c_in_series | 3.933e-11 | 4.2e-11 | 3.932e-11 | 3.753e-11 |
| l_in | 2.011e-09 | 2.03e-09 | 2.032e-09 | 1.966e-09 |
| r_in | 7.863 | 7.062 | 7.079 | 10.02 |
| g_in | 0.02453 | 0.02119 | 0.02179 | 0.03022 |
| c_in | 2.19e-12 | 2.139e-12 | 2.391e-12 | 2.138e-12 |
| gm | 0.2813 | 0.2552 | 0.2422 | 0.3327 |
| f_high_pass | 8.32e+07 | 6.895e+07 | 7.791e+07 | 9.843e+07 |
| f_pole | 2.6e+09 | 2.565e+09 | 2.434e+09 | 2.805e+09 |
| q_pole | 1.21 | 1.335 | 1.354 | 1.028 |
| c_out_series | 1.27e-10 | 1.397e-10 | 1.397e-10 | 1.143e-10 |
| g_out | 0.01488 | 0.01366 | 0.01346 | 0.01655 |
| c_out | 7.849e-13 | 7.912e-13 | 7.944e-13 | 7.772e-13 |
| noise_v | 8.395e-20 | 7.39e-20 | 1.144e-19 | 5.669e-20 |
| noise_i | 2.111e-23 | 1.752e-23 | 3.66e-23 | 1.219e-23 |
| noise_rho | 0.1697 | 0.1633 | 0.1796 | 0.1683 |
| v_limit | 0.04769 | 0.0449 | 0.05141 | 0.04129 |
| knee | 0.174 | 0.177 | 0.1853 | 0.165 |


<!-- end of results -->

Below about 0.5 GHz the stage-1 collector swing, Ic1/(w Ctot), clips first, so OP1dB at 150 MHz is 6 to 7 dB lower than in the upper band and below the -9 dBm that the specification sets at 1 GHz.

## Curves

![S-parameters at every corner](img/s_parameters.png)

![Noise figure at every corner](img/noise_figure.png)

![OP1dB against frequency at every corner](img/op1db_frequency.png)

![Output power against available power at tt](img/compression.png)

![Start-up from a 1 us supply ramp at tt and ss_cold](img/startup.png)

## Out-of-band stability

The mu-factor stays just above 1 from 10 MHz to 10 GHz at every corner (the mu row), and from 100 kHz to 20 GHz too (mu_wide, and mu_wide_mismatch over 20 samples at ff_cold). It is close to 1/|S22| at both ends because the amplifier is almost unilateral (S12 below -67 dB), and near 100 kHz both ports are coupled through capacitors, so mu tends to 1 there. Below the servo's crossover (0.53 to 0.92 MHz) the servo makes the collector look inductive, and through Cf that would give the input a negative conductance at a few megahertz. R_col, a 406 ohm resistor from the collector to ground, keeps the collector resistive there: the least input resistance from 0.5 to 10 MHz is 72 ohm at ff_cold and 92 to 145 ohm at the other corners, so a reactive source at a few megahertz cannot make the amplifier oscillate.

## Model

The model is a unilateral two-port. S12 of the amplifier is below -67 dB, so the model leaves it out. Its equations, with the parameter names of the table under Results:

| part | equation |
|---|---|
| input admittance | Yin = s c_in_pad + 1 / (1/(s c_in_series) + s l_in + r_in + 1/(g_in + s c_in)) |
| transconductance | gm shape(s) V(x), shape = s/(s + w_high_pass) w_pole^2/(s^2 + s w_pole/q_pole + w_pole^2) |
| compression | i = gm v_limit tanh(z + knee z^3/(1 + z^2)), z = shape(s) V(x)/v_limit |
| output admittance | Yout = 1 / (1/(s c_out_series) + 1/(g_out + s c_out)), the current i flows behind c_out_series |
| noise | en (noise_v, V^2/Hz) in series with rfin, in (noise_i, A^2/Hz) at the input, correlation noise_rho |

Every parameter is in SI units (F, H, ohm, S, Hz, V, V^2/Hz, A^2/Hz).

The model bench (`measure/model.py`) simulates the whole amplifier at the corner, converts its S-parameters to Y-parameters, and fits Yin, Yout and y21 from 0.1 to 2.5 GHz by least squares on the relative complex error. In the run above the worst relative error over that band was 0.9 to 1.6% for Yin, 1.1 to 1.7% for y21 and 0.2 to 0.3% for Yout, and the bench fails above 10%. The noise sources come from the input noise at 1 GHz with source resistances of 25, 50, 100 and 200 ohm, which is exactly quadratic in the source resistance, so the model's noise figure at 1 GHz equals the transistors' by construction. The compression takes its third-order term from the small-signal part of the transistors' 1 GHz power sweep and its 1 dB point from the same sweep. The bench then compiles the model with OpenVAF, simulates it in ngspice, and compares. IIP3 comes from two tones at 998 and 1002 MHz of -50 and -40 dBm each from a 50 ohm source. The intercept is taken at -50 dBm from slopes of 1 and 3, and the bench fails unless the measured slopes are within 0.1 and 0.3 of those and the two powers agree within 1 dB.

The model is fitted from 0.1 to 2.5 GHz. Above about 3 GHz it rolls off earlier than the transistors, and it holds no S12 and none of the servo's behaviour below 10 MHz, so stability out of band must be judged on the Touchstone files or the transistors. The compression is fitted at 1 GHz and is memoryless, so away from 1 GHz the model's OP1dB follows only its gain shape. It does not show the stage-1 collector clipping that lowers the transistors' OP1dB at 150 MHz. `make model-records` runs the model's IIP3 and OP1dB from 0.15 to 2 GHz at every corner and writes `doc/model_records.md`, failures included. `make s2p` writes Touchstone files of the amplifier at the four corners into `build/s2p/` for board and system simulators.

![IIP3 and OP1dB of the model from 0.15 to 2 GHz at every corner, from make model-records](img/model_records.png)

The model records above were made on commit 01a1e74 (R_col, the servo's lowpass and preset, C1 of 7.8 pF), on the extracted core.

![S21 of the model and of the extracted core](img/model_s21.png)

![Output spectrum of the model for two tones at tt](img/model_two_tone.png)

## Bias and stability

| figure | value |
|---|---|
| array current | 11.98 mA at tt, PTAT (8.43 mA at ss_cold, 12.9 mA at ss_hot), from the bias cell's own bench (`make bias`, schematic, 2026-12-24 03:59 UTC) |
| stage-2 current | 8.2 to 9.9 mA over the corners, flat in temperature, from the same bench |
| stage-1 collector | 0.7 vb2, about 0.88 V at tt, at every supply |
| largest npn13G2 VCE at 2.2 V, from the start of a 1 us ramp | 1.403 V (ss_cold, -40 C) |
| the same with a 100 ns ramp | 1.486 V (output stage, ss_cold, -40 C) |
| with a carrier at 150 MHz, settled | 1.214 V at -35 dBm and 1.389 V at -30 dBm (ff_cold, -40 C); at most 1.247 V over 20 mismatch samples at -35 dBm (ff_cold) |
| after a settled -27 dBm carrier is cut | at most 1.174 V from three carrier periods after the cut, col back within 0.87 us (ff_cold and ss_cold, -40 C) |
| start-up, settled from the start of a 1 us ramp | 2.5 us (tt) to 4.07 us (ss_cold) |
| array during start-up | the load is preset from its replica, so col rises once; the array sits saturated for at most 0.188 us (ss_cold) and col overshoots its settled value by at most 0.148 V (ss_cold) |
| servo phase margin | 69.5 deg (ss_hot) to 73.6 deg (tt), crossover 0.53 to 0.92 MHz |
| bias cell loop margins | reference follower at least 74.3 deg (ss_cold), VBE/R loop at least 67.2 deg and stage-2 replica at least 62.1 deg (ff_cold) |
| supply power over 20 mismatch samples at tt | at most 51.4 mW |
| array NFmin and Ropt at 1 GHz, tt (budget) | 0.28 dB, 102 ohm |

Note that the array's VCE during start-up is judged on the nominal circuit only. On the circuit before R_col and the load preset, two of the 20 mismatch samples at tt (2.0 V) took col to 1.53 and 1.67 V for a moment during start-up; the mismatch samples have not been run through start-up on this circuit.

## Drawn core

The core is drawn by `layout/lna_core.py` and checked on its own by `signoff run signoff/lna_core.toml` of 2026-12-24 23:05 UTC: zero DRC errors in the PDK's deck, an LVS match of 85 devices and 6 ports, and the amplifier's function row at every corner with the extracted core among the other blocks' schematics (16.92 dB at least, ss_hot). The project's own check of LU.b and the spacing beside wide lines (`make rules`) finds no violation. The core measures 21079 um2 and its extracted wiring is 535 fF in all. R_col sits between the collector bus and the vss rail. The wiring resistance shared by the bases (0.31 ohm) and by the emitters (0.029 ohm) is worked by hand in `layout/README.md`.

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
