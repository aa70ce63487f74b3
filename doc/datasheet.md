# horizon-lna datasheet

horizon-lna is a 150 MHz to 2 GHz low-noise amplifier on IHP SG13G2 for the downstream receiver of cable and fibre-access chips. It takes a 50 ohm source into a 50 ohm load with no feedback resistor. The input match comes from a paralleled npn13G2 array with capacitive feedback, and the output match from a common-base stage with a resistive collector load. A Verilog-A model (`model/lna.va`) comes with it for system simulation.

Every figure on this page comes from `signoff run signoff/lna.toml` of 2026-12-24 06:25 UTC (the fresh-clone CI run) unless the line says otherwise. In that run the core (the input array, Cf, C1 and the load PMOS) is its extracted netlist from `make layout` and Magic, and the other blocks are schematics, so we mark these figures "extracted core". Figures marked "model" come from the Verilog-A model, fitted in the same run at the same corner to the extracted core. Figures marked "budget" are estimates from `design/budget.py`. The tables under Results are written by `doc/results.py` from that run.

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
| supply current, typical | 22.0 mA (44.0 mW at 2.0 V), extracted core |
| start-up | settled within 4.34 us (ss_cold) of the start of a 1 us supply ramp, extracted core |

The four corners are tt (2.0 V, 27 C), ss_cold (1.8 V, -40 C), ss_hot (1.8 V, 85 C) and ff_cold (2.2 V, -40 C), with the PDK's worst-case resistor, capacitor and HBT corners at ss and best-case at ff.

## Results

The first table holds every row of the specification and every row of the project's own, with its limit, the typical figure, the worst figure and its corner. The rows named model_* and iip3 come from the model. The noise figure is taken with the source at 290 K at every corner. OP1dB is read from a transient of 12 periods at each available power, so it is the fast compression point; the bias network's DC shift under a large carrier takes microseconds.

<!-- results: written by doc/results.py from the last sign-off run -->

From `signoff run signoff/lna.toml` of 2026-12-24 06:25 UTC (verdict OPEN, signoff 1.6c).

| row | limit | typical | worst (where) | from | status |
|---|---|---|---|---|---|
| s21 | at least 14 dB | 16.72 | 16.02 (ss_hot) | extracted core | met |
| nf | at most 4 dB | 0.846 | 1.219 (ss_hot) | extracted core | met |
| match | at most -7 dB | -10.13 | -9.223 (ss_hot) | extracted core | met |
| op1db | at least -9 dBm | -4.52 | -6.263 (ss_cold) | extracted core | met |
| mu | at least 1 | 1.025 | 1.021 (ss_hot) | extracted core | met |
| vce | at most 1.5 V | 1.394 | 1.426 (ss_cold temp=-40 vdd=2.2) | extracted core | met |
| power | at most 60 mW | 44 | 44 (tt) | extracted core | met |
| nf_1ghz | at most 2.5 dB | 0.7407 | 0.7407 (tt) | extracted core | stretch, met |
| iip3 | at least -12 dBm | -9.438 | -11.12 (ss_cold) | model | stretch, met |
| function_typical | at least 14 dB | 17.1 | 17.1 (tt) | extracted core | met |
| function | at least 14 dB | 17.1 | 16.58 (ss_hot) | extracted core | met |
| startup | at most 5 us | 3.031 | 4.335 (ss_cold) | extracted core | met |
| servo_stability | at least 45 deg | 64.74 | 58.6 (ff_cold) | extracted core | met |
| gain_mismatch | at least 14 dB | 16.11 | 16.11 (tt sample 3) | extracted core | met |
| current_mismatch | at most 60 mW | 51.07 | 51.07 (tt sample 9) | extracted core | met |
| model_agreement | at most 0.5 dB | 0.01121 | 0.01556 (ff_cold) | model | met |
| vce_carrier | at most 1.5 V | 1.423 | 1.476 (ff_cold temp=-40 vdd=2.2) | extracted core | met |
| vce_fast_ramp | at most 1.5 V | 1.466 | 1.486 (ss_cold ramp=1e-07 temp=-40 vdd=2.2) | extracted core | met |
| vce_carrier_mismatch | at most 1.5 V | - | 1.55 (ff_cold sample 9) | extracted core | missed (pending) |
| mu_wide | at least 1 | -1.103 | -1.134 (ss_hot) | extracted core | missed (pending) |
| bias_reference_stability | at least 45 deg | 72.12 | 68.92 (ss_cold) | extracted core | met |
| bias_vbe_r_stability | at least 45 deg | 68.52 | 67.16 (ff_cold) | extracted core | met |
| bias_replica_stability | at least 45 deg | 64.97 | 62.15 (ff_cold) | extracted core | met |
| model_s21 | at least 14 dB | 17.25 | 16.72 (ss_hot) | model | met |
| model_match | at most -7 dB | -14.86 | -13.28 (ss_hot) | model | met |
| model_op1db | at least -9 dBm | -4.649 | -6.322 (ss_cold) | model | met |

| small-signal, extracted core | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| S21, least from 0.15 to 2 GHz (dB) | 16.72 | 16.60 | 16.02 | 17.29 |
| S21 at 1 GHz (dB) | 17.26 | 17.23 | 16.72 | 17.68 |
| S11, largest from 0.2 to 2 GHz (dB) | -11.13 | -10.11 | -9.69 | -12.95 |
| S22, largest from 0.2 to 2 GHz (dB) | -10.13 | -9.36 | -9.22 | -11.07 |
| mu-factor, least from 10 MHz to 10 GHz | 1.025 | 1.023 | 1.021 | 1.031 |
| least of mu and mu' from 100 kHz to 20 GHz | -1.10 | -1.11 | -1.13 | -1.09 |
| noise figure, largest from 0.15 to 2 GHz (dB) | 0.85 | 0.74 | 1.22 | 0.56 |
| noise figure at 1 GHz (dB) | 0.74 | 0.63 | 1.08 | 0.49 |

| OP1dB (dBm), extracted core | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.15 GHz | -10.4 | -9.7 | -10.8 | -10.7 |
| 0.5 GHz | -3.7 | -5.4 | -3.4 | -4.9 |
| 1 GHz | -4.5 | -6.3 | -4.4 | -5.2 |
| 2 GHz | -4.7 | -5.7 | -4.4 | -5.2 |

| at 1 GHz, model against extracted core | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| S21, extracted core (dB) | 17.26 | 17.23 | 16.72 | 17.68 |
| S21, model (dB) | 17.25 | 17.23 | 16.72 | 17.67 |
| S21 error, magnitude (dB) | 0.011 | 0.001 | 0.000 | 0.016 |
| S21 error, phase (deg) | 0.20 | 0.24 | 0.31 | 0.12 |
| S11, extracted core (dB) | -14.84 | -13.75 | -13.26 | -16.15 |
| S11, model (dB) | -14.86 | -13.78 | -13.28 | -16.17 |
| noise figure, extracted core (dB) | 0.74 | 0.63 | 1.08 | 0.49 |
| noise figure, model (dB) | 0.74 | 0.63 | 1.08 | 0.49 |
| OP1dB, extracted core (dBm) | -4.52 | -6.26 | -4.41 | -5.18 |
| OP1dB, model (dBm) | -4.65 | -6.32 | -4.42 | -5.21 |
| IIP3, model (dBm) | -9.44 | -11.12 | -8.28 | -10.89 |
| OIP3, model (dBm) | 7.81 | 6.12 | 8.44 | 6.78 |

| model parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| c_in_pad | 5.627e-13 | 6.027e-13 | 5.667e-13 | 5.556e-13 |
| c_in_series | 7.392e-11 | 8.144e-11 | 6.195e-11 | 7.713e-11 |
| l_in | 1.257e-09 | 1.378e-09 | 1.317e-09 | 1.164e-09 |
| r_in | 11.37 | 8.101 | 9.078 | 15.89 |
| g_in | 0.02604 | 0.02102 | 0.02248 | 0.03464 |
| c_in | 1.722e-12 | 1.487e-12 | 1.745e-12 | 1.948e-12 |
| gm | 0.2618 | 0.2395 | 0.229 | 0.3025 |
| f_high_pass | 4.358e+07 | 3.511e+07 | 4.941e+07 | 4.624e+07 |
| f_pole | 3.655e+09 | 3.616e+09 | 3.426e+09 | 3.938e+09 |
| q_pole | 1.178 | 1.288 | 1.284 | 1.032 |
| c_out_series | 1.267e-10 | 1.393e-10 | 1.393e-10 | 1.142e-10 |
| g_out | 0.01488 | 0.01366 | 0.01347 | 0.01655 |
| c_out | 7.814e-13 | 7.875e-13 | 7.905e-13 | 7.74e-13 |
| noise_v | 8.111e-20 | 7.257e-20 | 1.116e-19 | 5.407e-20 |
| noise_i | 1.822e-23 | 1.424e-23 | 3.155e-23 | 1.079e-23 |
| noise_rho | 0.1829 | 0.1725 | 0.1837 | 0.1898 |
| v_limit | 0.03286 | 0.02844 | 0.03621 | 0.02797 |
| knee | 0.2032 | 0.2047 | 0.2199 | 0.1876 |


<!-- end of results -->

Below about 0.5 GHz the stage-1 collector swing, Ic1/(w Ctot), clips first, so OP1dB at 150 MHz is 6 to 7 dB lower than in the upper band and below the -9 dBm that the specification sets at 1 GHz.

## Curves

![S-parameters at every corner](img/s_parameters.png)

![Noise figure at every corner](img/noise_figure.png)

![OP1dB against frequency at every corner](img/op1db_frequency.png)

![Output power against available power at tt](img/compression.png)

![Start-up from a 1 us supply ramp at tt and ss_cold](img/startup.png)

## Out-of-band stability

The mu-factor stays just above 1 from 10 MHz to 10 GHz at every corner (the mu row). It is close to 1/|S22| at both ends of that sweep because the amplifier is almost unilateral (S12 below -67 dB). Below 10 MHz the input is not stable. From about 1.3 to 5.3 MHz the servo makes the collector look inductive, Cf turns that into a negative input conductance, and S11 reaches about +0.6 dB. A source that is reactive at a few megahertz can make the amplifier oscillate there. This is the mu_wide row, which is open (see the failures log).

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

![S21 of the model and of the extracted core](img/model_s21.png)

![Output spectrum of the model for two tones at tt](img/model_two_tone.png)

## Bias and stability

| figure | value |
|---|---|
| array current | 11.98 mA at tt, PTAT (8.43 mA at ss_cold, 12.9 mA at ss_hot), from the bias cell's own bench (`make bias`, schematic, 2026-12-24 03:59 UTC) |
| stage-2 current | 8.2 to 9.9 mA over the corners, flat in temperature, from the same bench |
| stage-1 collector | 0.7 vb2, about 0.88 V at tt, at every supply |
| largest npn13G2 VCE at 2.2 V, from the start of a 1 us ramp | 1.426 V (array during start-up, ss_cold, -40 C) |
| the same with a 100 ns ramp | 1.486 V (output stage, ss_cold, -40 C) |
| with a -35 dBm carrier at 150 MHz | 1.476 V (array, ff_cold, -40 C); 1.409 to 1.550 V over 20 mismatch samples at ff_cold, which misses 1.5 V |
| start-up, settled from the start of a 1 us ramp | 2.79 us (ff_cold) to 4.34 us (ss_cold) |
| largest array VCE during start-up | 1.426 V at 2.2 V (ss_cold, -40 C); at the corners' own supply the array saturates for 0.3 to 0.6 us while its base comes up and col then overshoots to about 1.2 V |
| servo phase margin | 58.6 deg (ff_cold) to 68.8 deg (ss_hot), unity gain 1.5 to 2.4 MHz |
| bias cell loop margins | reference follower 68.9 to 78.3 deg, VBE/R loop 67.2 to 73.3 deg, stage-2 replica 62.1 to 71.1 deg |
| supply power over 20 mismatch samples at tt | 39.8 to 51.1 mW |
| array NFmin and Ropt at 1 GHz, tt (budget) | 0.28 dB, 102 ohm |

Note that the array's VCE is judged on the nominal circuit only. In two of the 20 mismatch samples at tt (2.0 V) col rose to 1.53 and 1.67 V for a moment during start-up, while the array had just begun to conduct.

## Drawn core

The core is drawn by `layout/lna_core.py` and checked on its own by `signoff run signoff/lna_core.toml` of 2026-12-24 06:25 UTC: zero DRC errors in the PDK's deck, an LVS match of 84 devices and 6 ports, and the amplifier's function row at every corner with the extracted core among the other blocks' schematics (16.58 dB at least, ss_hot). The project's own check of LU.b and the spacing beside wide lines (`make rules`) finds no violation. The core measures 18157 um2 and its extracted wiring is 505 fF in all. The wiring resistance shared by the bases (0.31 ohm) and by the emitters (0.029 ohm) is worked by hand in `layout/README.md`.

![Drawn core](img/lna_core_layout.png)

## Area

| item | MIM area |
|---|---|
| two coupling capacitors, 15 x 75 x 75 um each | 0.169 mm2 |
| servo integrating capacitor, 4 x 75 x 75 um | 0.023 mm2 |
| stage-2 base decoupling, 2 x 75 x 75 um | 0.011 mm2 |
| C1, Cf and the bias cell's compensation and delay capacitors | 0.009 mm2 |
| total | 0.211 mm2 |

Each coupling capacitor's Metal5 bottom plate faces its port and adds 0.669 pF to the substrate, taken from the PDK's Metal5 area and fringe capacitances (7.136 aF/um2 and 27.527 aF/um).
