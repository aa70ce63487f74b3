# horizon-lna datasheet

horizon-lna is a 150 MHz to 2 GHz low-noise amplifier on IHP SG13G2 for the downstream receiver of cable and fibre-access chips. It takes a 50 ohm source into a 50 ohm load with no feedback resistor. The input match comes from a paralleled npn13G2 array with capacitive feedback, and the output match from a common-base stage with a resistive collector load. A Verilog-A model (`model/lna.va`) comes with it for system simulation.

Every figure on this page comes from `signoff run signoff/lna.toml` of RUN_STAMP (the fresh-clone CI run) unless the line says otherwise. In that run the core (the input array, Cf, C1 and the load PMOS) is its extracted netlist from `make layout` and Magic, and the other blocks are schematics, so we mark these figures "extracted core". Figures marked "model" come from the Verilog-A model, fitted in the same run at the same corner to the extracted core. Figures marked "budget" are estimates from `design/budget.py`. The tables under Results are written by `doc/results.py` from that run.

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
<!-- end of results -->

Below about 0.5 GHz the stage-1 collector swing, Ic1/(w Ctot), clips first, so OP1dB at 150 MHz is 6 to 7 dB lower than in the upper band and below the -9 dBm that the specification sets at 1 GHz.

## Curves

![S-parameters at every corner](img/s_parameters.png)

![Noise figure at every corner](img/noise_figure.png)

![OP1dB against frequency at every corner](img/op1db_frequency.png)

![Output power against available power at tt](img/compression.png)

![Start-up from a 1 us supply ramp at tt and ss_cold](img/startup.png)

## Stability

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

The model bench (`measure/model.py`) simulates the whole amplifier at the corner, converts its S-parameters to Y-parameters, and fits Yin, Yout and y21 from 0.1 to 2.5 GHz by least squares on the relative complex error. The noise sources come from the input noise at 1 GHz with source resistances of 25, 50, 100 and 200 ohm, which is exactly quadratic in the source resistance, so the model's noise figure at 1 GHz equals the transistors' by construction. The compression takes its third-order term from the small-signal part of the transistors' 1 GHz power sweep and its 1 dB point from the same sweep. The bench then compiles the model with OpenVAF, simulates it in ngspice, and compares. IIP3 comes from two tones at 998 and 1002 MHz of -50 and -40 dBm each from a 50 ohm source. The intercept is taken at -50 dBm from slopes of 1 and 3, and the bench fails unless the measured slopes are within 0.1 and 0.3 of those and the two powers agree within 1 dB.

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

The core is drawn by `layout/lna_core.py` and checked on its own by `signoff run signoff/lna_core.toml` of 2026-12-24 04:21 UTC: zero DRC errors in the PDK's deck, an LVS match of 84 devices and 6 ports, and the amplifier's function row at every corner with the extracted core among the other blocks' schematics (16.58 dB at least, ss_hot). The project's own check of LU.b and the spacing beside wide lines (`make rules`) finds no violation. The core measures 18157 um2 and its extracted wiring is 505 fF in all. The wiring resistance shared by the bases (0.31 ohm) and by the emitters (0.029 ohm) is worked by hand in `layout/README.md`.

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
