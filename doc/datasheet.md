# horizon-lna datasheet

horizon-lna is a 150 MHz to 2 GHz low-noise amplifier on IHP SG13G2 for the downstream receiver of cable and fibre-access chips. It takes a 50 ohm source into a 50 ohm load with no feedback resistor. The input match comes from a paralleled npn13G2 array with capacitive feedback, and the output match from a common-base stage with a resistive collector load. A Verilog-A model (`model/lna.va`) comes with it for system simulation.

Every figure on this page comes from `signoff run signoff/lna.toml` of the fresh-clone CI run of 2026-12-25 15:13 UTC on commit d8a172a (verdict FAIL there: the low-gain compression row's run at ff_cold was refused as unsettled, and that row is now in `signoff/pending`) unless the line says otherwise. In that run the core (the input array, Cf, C1, R_col and the load PMOS) is its extracted netlist from `make layout` and Magic, and the other blocks are schematics, so we mark these figures "extracted core". Figures marked "model" come from the Verilog-A model, fitted in the same run at the same corner to the extracted core. Figures marked "budget" are estimates from `design/budget.py`. The tables under Results are written by `doc/results.py` from the later fresh-clone CI run of 2026-12-27 04:30 UTC on commit 122463f, whose sign-off stamp heads them, with the same cells and layout; in that run the core's netlist is Magic's with its parallel devices merged (`layout/README.md`, "Simulated netlist"); single runs at tt with the array merged in fours moved every figure compared by at most 0.5 mV, 0.001 us or 0.001 dB against Magic's netlist as it is.

## Pins

| pin | type | description |
|---|---|---|
| rfin | RF input | 50 ohm, DC-coupled to the input attenuator's switches (20k to vss at its far side); the on-chip 127 pF coupling sits behind the attenuator |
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
| strongest 150 MHz carrier in high gain with every npn13G2 within 1.5 V of VCE at 2.2 V | -30 dBm at rfin (1.376 V at ff_cold, extracted core); a -27 dBm carrier, still below compression, takes the array to 1.569 V at ff_cold and 2.2 V and fails the VCE limit; above -30 dBm lg must be asserted |

The four corners are tt (2.0 V, 27 C), ss_cold (1.8 V, -40 C), ss_hot (1.8 V, 85 C) and ff_cold (2.2 V, -40 C), with the PDK's worst-case resistor, capacitor and HBT corners at ss and best-case at ff.

## Modes

en and lg are CMOS-level inputs between vss and vdd, and the two are independent. The table below gives each state; its figures are in the tables under Results (gain states and power-down), by corner.

| state | en | lg | what changes |
|---|---|---|---|
| high gain | high | low | the attenuator's series switch shorts its 44.8 ohm arm, its shunt arms are off |
| low gain | high | high | the 7 dB pi attenuator at the input pad is in the path; the amplifier behind it is biased as in high gain |
| powered down | low | either | every bias current off, the load's gate at vdd, stage 2's collector supply off, col held low by R_col |

On en falling the load goes off within about 10 ns, stage 2's collector header about 10 ns later, and the array's bias, stage 2's base and the mirrors some 45 ns after en. On en rising the start-up runs as from a supply ramp and the header comes on only after stage 2's base is up. At a 2.2 V supply stage 2 then stays within 1.5 V of VCE while it conducts on both edges. At ss_cold's own 1.8 V it reaches 1.777 V on en rising, and 1.763 V after a 1 us supply ramp and 1.775 V after a 10 ns one (idle bench, signoff sim of 2026-12-26 14:26 UTC, extracted core), because the vb2 start-up divider lets go of its two legs in the wrong order (`signoff/pending`, vb2_release_order). The load preset's four replica units are not bounded this way. At 2.2 V they pass 1.5 V while they conduct, on en falling and after en-low pulses shorter than the wake-up, as the power-down table under Results shows (`signoff/pending`). An lg edge reaches the switch gates through weak inverters, so the gates ramp over about 0.3 us and the charge they inject into the input moves col by some tens of millivolts only.

Low gain raises the input intercept by the attenuator's loss because the array's emitters are grounded and its input is matched, so its VBE is the port voltage. For the same reason the attenuator's series switch is in the signal path in high gain, and it costs 0.36 dB (ff_cold) to 0.80 dB (ss_hot) of noise figure against the same amplifier without it, measured by the low_gain bench in the same run (extracted core). That is more than the 0.3 dB that high gain may lose, and at ss_hot the low-gain noise figure is then 2.5 dB above the step, against 2 dB allowed. Both stand in `signoff/pending`.

![en stepped at tt (own 2.0 V supply) and lg stepped under a -30 dBm tone at tt and 2.2 V, extracted core, from the sign-off run](img/mode_changes.png)

## Results

The first table holds every row of the specification and every row of the project's own, with its limit, the typical figure, the worst figure and its corner. The rows named model_* and iip3 come from the model. The noise figure is taken with the source at 290 K at every corner. OP1dB at 1 GHz is read from a transient of 12 periods at each available power, so it is the fast compression point; op1db_150mhz and the carrier rows are read settled, from the DC operating point with each carrier level held until col, the array's base and vg stop moving; the bias network's DC shift under a large carrier takes microseconds.

<!-- results: written by doc/results.py from the last sign-off run -->

From `signoff run signoff/lna.toml` of 2026-12-27 05:36 UTC (verdict FAIL, signoff 1.6c).

| row | limit | typical | worst (where) | from | status |
|---|---|---|---|---|---|
| s21 | at least 14 dB | 16.51 | 15.48 (ss_hot) | extracted core | met |
| nf | at most 4 dB | 1.493 | 2.159 (ss_hot) | extracted core | met |
| match | at most -7 dB | -10.07 | -9.09 (ss_cold) | extracted core | met |
| op1db | at least -9 dBm | -0.8791 | -1.709 (ss_cold) | extracted core | met |
| mu | at least 1 | 1.081 | 1.055 (ff_cold) | extracted core | met |
| vce | at most 1.5 V while conducting (above 1% of its settled current) | 1.385 | 1.433 (ff_cold temp=85 vdd=2.2) | extracted core | met |
| power | at most 60 mW | 49.11 | 49.11 (tt) | extracted core | met |
| nf_1ghz | at most 2.5 dB | 1.165 | 1.165 (tt) | extracted core | stretch, met |
| iip3 | at least -12 dBm | -5.39 | -6.406 (ff_cold) | model | stretch, met |
| function_typical | at least 14 dB | 17.09 | 17.09 (tt) | extracted core | met |
| function | at least 14 dB | 17.09 | 16.26 (ss_hot) | extracted core | met |
| startup | at most 5 us | 2.499 | 3.966 (ss_cold) | extracted core | met |
| servo_stability | at least 45 deg | 74.17 | 71.24 (ss_hot) | extracted core | met |
| gain_mismatch | at least 14 dB | 15.96 | 15.96 (tt sample 8) | extracted core | met |
| current_mismatch | at most 60 mW | - | - | not run | error (pending) |
| model_agreement | at most 0.5 dB | 0.0327 | 0.07172 (ss_hot) | model | met |
| op1db_150mhz | at least -9 dBm | -6.128 | -6.43 (ff_cold) | extracted core | met |
| op1db_150mhz_lg | at least -9 dBm | - | - | not run | error (pending) |
| lg_switch_settle_us | at most 1 us | 0.505 | 0.557 (ss_cold vdd=2.2) | extracted core | met |
| vce_lg_switch | at most 1.5 V while conducting (above 1% of its settled current) | 1.227 | 1.246 (ff_cold vdd=2.2) | extracted core | met |
| vce_supply_step | at most 1.5 V while conducting (above 1% of its settled current) | 1.288 | 1.304 (ss_cold vdd=2.2) | extracted core | met |
| supply_step_gain_recovery_us | at most 1 us | 0.01 | 0.01 (tt vdd=2.2) | extracted core | met |
| vce_enable_sequence | at most 1.5 V while conducting (above 1% of its settled current) | - | - | not run | error (pending) |
| iip3_transistors | at least -12 dBm | -5.799 | -6.994 (ss_cold) | extracted core | met |
| iip3_rise | at least 6 dB | 6.507 | 6.283 (ss_hot) | extracted core | met |
| ip1db_rise | at least 6 dB | 6.592 | 6.418 (ss_hot) | extracted core | met |
| gain_step | at least 6 dB | 6.589 | 6.367 (ss_hot) | extracted core | met |
| lg_match | at most -7 dB | -10.1 | -9.097 (ss_hot) | extracted core | met |
| lg_noise | at most 2 dB | 1.609 | 2.536 (ss_hot) | extracted core | missed (pending) |
| lg_mu_wide | at least 1 | 1 | 1 (ff_cold) | extracted core | met |
| hg_nf_cost | at most 0.3 dB | 0.5602 | 0.7987 (ss_hot) | extracted core | missed (pending) |
| hg_match_cost | at most 1 dB | 0.02769 | 0.225 (ss_cold) | extracted core | met |
| vce_carrier_cut | at most 1.5 V while conducting (above 1% of its settled current) | - | 1.179 (ff_cold temp=-40 vdd=2.2) | extracted core | met |
| carrier_cut_recovery_us | at most 1 us | - | 0.8457 (ff_cold temp=-40 vdd=2.2) | extracted core | met |
| vce_carrier | at most 1.5 V while conducting (above 1% of its settled current) | 1.219 | 1.219 (ff_cold carrier_dbm=-35 carrier_hold=3e-06 temp=-40 vdd=2.2) | extracted core | met |
| vce_carrier_30dbm | at most 1.5 V while conducting (above 1% of its settled current) | 1.312 | 1.376 (ff_cold carrier_dbm=-30 carrier_hold=6e-06 temp=-40 vdd=2.2) | extracted core | met |
| vce_fast_ramp | at most 1.5 V while conducting (above 1% of its settled current) | 1.383 | 1.435 (ff_cold ramp=1e-07 temp=85 vdd=2.2) | extracted core | met |
| vce_carrier_mismatch | at most 1.5 V while conducting (above 1% of its settled current) | - | 1.315 (ff_cold carrier_dbm=-35 carrier_hold=3e-06 sample 7) | extracted core | met |
| pd_current | at most 1 uA | 0.07679 | 0.1365 (ss_cold temp=85 vdd=2.2) | extracted core | met |
| wake_settle_us | at most 5 us | 1.889 | 3.302 (ss_cold) | extracted core | met |
| vce_enable | at most 1.5 V while conducting (above 1% of its settled current) | 1.628 | 1.683 (ff_cold temp=85 vdd=2.2) | extracted core | missed (pending) |
| off_time_us | at most 2 us | 0.04759 | 0.068 (ss_cold) | extracted core | met |
| startup_saturation_us | at most 0.1 us | 0 | 0.08 (ss_cold) | extracted core | met |
| startup_overshoot_v | at most 0.15 V | 0.06647 | 0.1251 (ss_hot) | extracted core | met |
| mu_wide | at least 1 | 1 | 1 (ff_cold) | extracted core | met |
| mu_wide_mismatch | at least 1 | - | 1 (ff_cold sample 1) | extracted core | met |
| bias_reference_stability | at least 45 deg | 76.43 | 74.21 (ss_cold) | extracted core | met |
| bias_vbe_r_stability | at least 45 deg | 68.92 | 68.03 (ff_cold) | extracted core | met |
| bias_replica_stability | at least 45 deg | 63.16 | 58.56 (ff_cold) | extracted core | met |
| bias_replica_headroom | at least 0.4 V | 0.6681 | 0.4502 (ss_cold) | extracted core | met |
| model_s21 | at least 14 dB | 17.23 | 16.45 (ss_hot) | model | met |
| model_match | at most -7 dB | -11.23 | -10.22 (ss_hot) | model | met |
| model_op1db | at least -9 dBm | -0.738 | -1.651 (ss_cold) | model | met |
| model_op1db_error | at most 1 dB | 0.07905 | 0.3825 (ff_cold) | model | met |
| model_lg_agreement | at most 0.5 dB | 0.03408 | 0.03965 (ss_cold) | model | met |

| small-signal, extracted core | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| S21, least from 0.15 to 2 GHz (dB) | 16.51 | 16.27 | 15.48 | 17.38 |
| S21 at 1 GHz (dB) | 17.20 | 17.08 | 16.38 | 17.85 |
| S11, largest from 0.2 to 2 GHz (dB) | -10.07 | -9.09 | -9.23 | -11.62 |
| S22, largest from 0.2 to 2 GHz (dB) | -10.10 | -9.32 | -9.10 | -11.12 |
| mu-factor, least from 10 MHz to 10 GHz | 1.081 | 1.078 | 1.120 | 1.055 |
| least of mu and mu' from 100 kHz to 20 GHz | 1.00 | 1.00 | 1.00 | 1.00 |
| noise figure, largest from 0.15 to 2 GHz (dB) | 1.49 | 1.30 | 2.16 | 0.97 |
| noise figure at 1 GHz (dB) | 1.16 | 0.99 | 1.73 | 0.74 |

| OP1dB (dBm), extracted core | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.15 GHz | -6.1 | -5.6 | -6.1 | -6.6 |
| 0.5 GHz | -1.2 | -2.2 | -1.2 | -1.9 |
| 1 GHz | -0.9 | -1.7 | -1.0 | -1.0 |
| 2 GHz | -1.0 | -2.3 | -1.2 | -1.5 |

| at 1 GHz, model against extracted core | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| S21, extracted core (dB) | 17.20 | 17.08 | 16.38 | 17.85 |
| S21, model (dB) | 17.23 | 17.12 | 16.45 | 17.86 |
| S21 error, magnitude (dB) | 0.033 | 0.042 | 0.072 | 0.008 |
| S21 error, phase (deg) | 0.68 | 0.80 | 1.11 | 0.35 |
| S11, extracted core (dB) | -11.24 | -10.33 | -10.24 | -12.54 |
| S11, model (dB) | -11.23 | -10.32 | -10.22 | -12.55 |
| noise figure, extracted core (dB) | 1.16 | 0.99 | 1.73 | 0.74 |
| noise figure, model (dB) | 1.16 | 0.99 | 1.73 | 0.74 |
| OP1dB, extracted core (dBm) | -0.77 | -1.70 | -0.95 | -0.99 |
| OP1dB, model (dBm) | -0.74 | -1.65 | -0.87 | -0.98 |
| IIP3, model (dBm) | -5.39 | -6.40 | -4.56 | -6.41 |
| OIP3, model (dBm) | 11.84 | 10.73 | 11.89 | 11.45 |

| gain states, extracted core | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| supply current, either state (mA) | 24.55 | 19.82 | 24.36 | 24.26 |
| gain at 1 GHz, high gain (dB) | 17.19 | 17.07 | 16.37 | 17.85 |
| gain at 1 GHz, low gain (dB) | 10.56 | 10.34 | 9.99 | 10.99 |
| gain step, least from 0.15 to 2 GHz (dB) | 6.59 | 6.71 | 6.37 | 6.81 |
| noise figure, largest from 0.15 to 2 GHz, high gain (dB) | 1.49 | 1.30 | 2.16 | 0.97 |
| the same without the attenuator (dB) | 0.93 | 0.83 | 1.36 | 0.61 |
| noise figure, largest, low gain (dB) | 8.24 | 7.52 | 9.00 | 7.30 |
| worse of S11 and S22, high gain (dB) | -10.07 | -9.09 | -9.10 | -11.12 |
| worse of S11 and S22, low gain (dB) | -10.10 | -9.32 | -9.10 | -11.11 |
| OP1dB at 0.15 GHz, high gain (dBm) | -6.0 | -5.6 | -6.1 | -6.5 |
| OP1dB at 0.5 GHz, high gain (dBm) | -1.2 | -2.1 | -1.0 | -1.8 |
| OP1dB at 1 GHz, high gain (dBm) | -0.8 | -1.7 | -0.9 | -1.0 |
| OP1dB at 2 GHz, high gain (dBm) | -0.9 | -1.9 | -1.0 | -1.2 |
| OP1dB at 0.15 GHz, low gain (dBm) | -6.1 | -5.6 | -6.1 | -6.7 |
| OP1dB at 0.5 GHz, low gain (dBm) | -1.2 | -2.1 | -1.0 | -1.8 |
| OP1dB at 1 GHz, low gain (dBm) | -0.8 | -1.8 | -1.0 | -1.0 |
| OP1dB at 2 GHz, low gain (dBm) | -0.8 | -1.7 | -1.0 | -1.1 |
| OP1dB at 0.15 GHz settled, low gain (dBm) | -6.12 | -5.50 | -6.31 | refused (pending) |
| input P1dB at 0.15 GHz settled, low gain (dBm) | -15.77 | -15.14 | -15.67 | refused (pending) |
| input P1dB at 1 GHz, high gain (dBm) | -17.07 | -17.78 | -16.41 | -17.86 |
| input P1dB at 1 GHz, low gain (dBm) | -10.48 | -11.20 | -9.99 | -11.16 |
| IIP3 at 1 GHz, high gain, transistors (dBm) | -5.80 | -6.99 | -5.26 | -6.78 |
| IIP3 at 1 GHz, low gain, transistors (dBm) | 0.71 | -0.38 | 1.03 | -0.13 |
| IIP3 at 1 GHz, high gain, model (dBm) | -5.39 | -6.40 | -4.56 | -6.41 |
| IIP3 at 1 GHz, low gain, model (dBm) | 1.28 | 0.39 | 1.89 | 0.46 |
| lg change settled, 2.2 V (us) | 0.51 | 0.56 | 0.47 | 0.23 |
| col's excursion on an lg change, 2.2 V (V) | 0.054 | 0.068 | 0.034 | 0.082 |

| power-down, extracted core | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| supply current with en low, own supply (uA) | 0.045 | 0.067 | 0.230 | 0.009 |
| wake-up from en rising, own supply (us) | 1.89 | 3.30 | 2.69 | 2.21 |
| current under 1% after en falls, own supply (us) | 0.048 | 0.068 | 0.051 | 0.050 |
| largest VCE while conducting over the en edges, own supply (V) | 1.373 | 1.775 | 1.271 | 1.571 |
| the same at 2.2 V and -40 C (V) | 1.513 | 1.453 | 1.453 | 1.571 |
| the same at 2.2 V and 85 C (V) | 1.628 | 1.575 | 1.575 | 1.683 |
| largest VCE while conducting over 50 to 150 ns en-low pulses and 10 us en edges, 2.2 V, -40 C (V) | stopped at its time limit (pending) | stopped at its time limit (pending) | not run | 2.185 |
| the same at 85 C (V) | 2.193 | 2.190 | not run | 2.186 |

| model parameter, high-gain card | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| lg | 0 | 0 | 0 | 0 |
| r_att | 39.28 | 42.52 | 41.15 | 37.3 |
| c_att | 4.248e-13 | 3.784e-13 | 4.566e-13 | 3.423e-13 |
| g_att_in | 0.006611 | 0.006086 | 0.005233 | 0.008214 |
| c_att_in | 1.191e-14 | 2.804e-14 | 1e-16 | 5.77e-14 |
| g_att_out | 0.009265 | 0.008937 | 0.008545 | 0.009843 |
| c_att_out | 2.051e-13 | 2.118e-13 | 3.179e-13 | 1.905e-14 |
| c_in_pad | 1.186e-12 | 1.188e-12 | 1.168e-12 | 1.187e-12 |
| c_in_series | 3.979e-11 | 4.239e-11 | 3.979e-11 | 3.795e-11 |
| l_in | 2.104e-09 | 2.125e-09 | 2.147e-09 | 2.026e-09 |
| r_in | 12.67 | 11.56 | 12.91 | 14.65 |
| g_in | 0.02608 | 0.02224 | 0.02292 | 0.03328 |
| c_in | 2.477e-12 | 2.38e-12 | 2.678e-12 | 2.53e-12 |
| gm | 0.2662 | 0.2432 | 0.2247 | 0.3189 |
| f_high_pass | 7.824e+07 | 6.517e+07 | 7.161e+07 | 9.408e+07 |
| f_pole | 2.509e+09 | 2.472e+09 | 2.354e+09 | 2.701e+09 |
| q_pole | 1.101 | 1.203 | 1.173 | 0.9657 |
| v_limit | 0.05058 | 0.04818 | 0.05612 | 0.04338 |
| knee | 0.213 | 0.2044 | 0.219 | 0.2083 |
| c_col | 7.094e-12 | 7.852e-12 | 7.656e-12 | 6.513e-12 |
| v_swing | 0.9242 | 0.8909 | 0.8131 | 1.004 |
| swing_softness | 0.2 | 0.2 | 0.2 | 0.2 |
| c_out_series | 1.269e-10 | 1.395e-10 | 1.393e-10 | 1.143e-10 |
| g_out | 0.01487 | 0.01362 | 0.01331 | 0.0167 |
| c_out | 7.876e-13 | 7.944e-13 | 7.989e-13 | 7.787e-13 |
| noise_v | 1.334e-19 | 1.111e-19 | 2.033e-19 | 8.234e-20 |
| noise_i | 3.207e-23 | 2.685e-23 | 5.167e-23 | 1.948e-23 |
| noise_rho | 0.1585 | 0.1544 | 0.1827 | 0.1478 |


<!-- end of results -->

Below about 0.5 GHz the stage-1 collector swing, Ic1/(w Ctot), clips first, so OP1dB at 150 MHz is 3.9 to 5.6 dB lower than at 1 GHz. Read settled (the op1db_150mhz row: each step of a stepped 150 MHz carrier held until col, the array's base and vg stop moving, with the -21 dBm step held 6 us), it is -6.13 dBm at tt, -5.40 dBm at ss_cold, -6.28 dBm at ss_hot and -6.43 dBm at ff_cold, above the -9 dBm that the project sets for the low band. Compression does not set the largest carrier at 150 MHz, though. The VCE limit is shown in high gain only up to a -30 dBm carrier at rfin (vce_carrier_30dbm, 1.376 V at ff_cold and 2.2 V), and the carrier-cut bench's own -27 dBm carrier, still below the compression point, takes the array to 1.569 V at ff_cold and 2.2 V. Above -30 dBm lg must be asserted, and low gain's own carrier limit has no row yet (`signoff/pending`, vce_carrier_lg). The 150 MHz line of the table above is the p1db bench's 12-period sweep, which lies within 0.21 dB of the settled figures.

## Curves

![S-parameters at every corner](img/s_parameters.png)

![Noise figure at every corner](img/noise_figure.png)

![OP1dB against frequency at every corner](img/op1db_frequency.png)

![Output power against available power at tt](img/compression.png)

![Start-up from a 1 us supply ramp at tt and ss_cold](img/startup.png)

## Out-of-band stability

The mu-factor stays just above 1 from 10 MHz to 10 GHz at every corner (the mu row), and from 100 kHz to 20 GHz too (mu_wide, and mu_wide_mismatch over 20 samples at ff_cold). It is close to 1/|S22| at both ends because the amplifier is almost unilateral (S12 below -67 dB), and near 100 kHz both ports are coupled through capacitors, so mu tends to 1 there. Below the servo's crossover (0.53 to 0.95 MHz) the servo makes the collector look inductive, and through Cf that would give the input a negative conductance at a few megahertz. R_col, a 406 ohm resistor from the collector to ground, keeps the collector resistive there: the least input resistance from 0.5 to 10 MHz is 81 ohm at ff_cold and 96 to 147 ohm at the other corners, so a reactive source at a few megahertz cannot make the amplifier oscillate.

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
| largest npn13G2 VCE at 2.2 V while conducting (above 1% of its settled current), from the start of a 1 us ramp | 1.281 V (ff_cold, -40 C) |
| the same with a 100 ns ramp | 1.281 V (ff_cold, -40 C) |
| the same with a carrier at 150 MHz, settled | 1.219 V at -35 dBm (ff_cold, -40 C) and 1.376 V at -30 dBm (ff_cold, -40 C); at most 1.251 V over 20 mismatch samples at -35 dBm (ff_cold) |
| after a settled -27 dBm carrier is cut | at most 1.179 V from three carrier periods after the cut, col back within 0.85 us (ff_cold and ss_cold, -40 C) |
| after a supply step of 2.2 to 1.8 V in 10 ns and back, from the DC operating point | at most 1.304 V while conducting (ss_cold); the 1 GHz gain within 0.5 dB of its settled value within 0.01 us of either edge, at every corner |
| start-up, settled from the start of a 1 us ramp | 2.50 us (tt) to 3.97 us (ss_cold) |
| array during start-up | the load is preset from its replica, so col rises once; the array sits saturated for at most 0.08 us (ss_cold), and col overshoots its settled value by at most 0.125 V (ss_hot) |
| servo phase margin | 71.2 deg (ss_hot) to 74.2 deg (tt), crossover 0.53 to 0.95 MHz |
| bias cell loop margins | reference follower at least 74.2 deg (ss_cold), VBE/R loop at least 68.0 deg (ff_cold) and stage-2 replica at least 58.6 deg (ff_cold) |
| stage-2 replica VCE at the operating point | at least 0.450 V (ss_cold), out of soft saturation |
| supply power over 20 mismatch samples at tt | at most 54.3 mW |
| array NFmin and Ropt at 1 GHz, tt (budget) | 0.28 dB, 102 ohm |

Note that the array's VCE during start-up is judged on the nominal circuit only. On the circuit before R_col and the load preset, two of the 20 mismatch samples at tt (2.0 V) took col to 1.53 and 1.67 V for a moment during start-up; the mismatch samples have not been run through start-up on this circuit.

## Drawn core

The core is drawn by `layout/lna_core.py` and checked on its own by `signoff run signoff/lna_core.toml` of 2026-12-25 18:00 UTC: zero DRC errors in the PDK's deck, an LVS match of 85 devices and 6 ports, and the amplifier's function row at every corner with the extracted core among the other blocks' schematics (16.92 dB at least, ss_hot). The project's own check of LU.b and the spacing beside wide lines (`make rules`) finds no violation. The core measures 21079 um2 and its extracted wiring is 535 fF in all. R_col sits between the collector bus and the vss rail. The wiring resistance shared by the bases (0.31 ohm) and by the emitters (0.029 ohm) is worked by hand in `layout/README.md`.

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
