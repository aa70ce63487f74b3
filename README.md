# horizon-lna

horizon-lna is a wideband low-noise amplifier for 150 MHz to 2 GHz on IHP SG13G2, delivered as hard IP. It is the first gain block of a cable and fibre-access receiver, ahead of the tuner's mixer, and takes a 50 ohm source into a 50 ohm load from a 1.8 to 2.2 V supply.

The input stage is an array of 80 identical npn13G2 units in common emitter with their emitters straight on ground. Paralleling brings the optimum noise resistance close to the source while keeping one device's NFmin. A cap_cmim Cf from base to collector adds to Cmu, and the collector mainly drives the interstage capacitor C1, so the input conductance is y21 (Cf + Cmu) / Ctot. It is noiseless and flat across the band, and there is no feedback resistor. A 406 ohm resistor R_col from the collector to ground keeps the collector resistive where the servo would make it inductive, so the input has no negative resistance at a few megahertz. C1 feeds a common-base stage whose rppd collector resistor sets the output match.

Two CMOS-level pins set the mode. With en low every bias current is off and the amplifier draws well under 1 uA. At a 2.2 V supply the load preset's four replica npn13G2 pass 1.5 V of VCE while they conduct, on en falling and after short en-low pulses, which `signoff/pending` lists with its figures. With lg high a switched 7 dB pi attenuator at the input pad takes the gain down by about 6.7 dB and raises the input intercept by as much, because the array's VBE is the port voltage and only less voltage at the port can raise it. The attenuator's series switch stays in the path in high gain and costs 0.36 to 0.80 dB of noise figure there (low_gain bench, fresh-clone CI run of 2026-12-25 15:13 UTC, extracted core), more than the 0.3 dB we allow (see `signoff/pending`).

## Block diagram

```
 rfin ─┤lna_atten├───┤lna_coupling├──┤lna_inductor├──┬── in ──────────────────────────────┐
   lg ─┘ 7 dB pi      127 pF, plate     2.4 nH, Q 10   │                                   │
                     on the pad side                  │  lna_core                         │
                                                      │  80 x npn13G2 ──col──┬─ C1 ── e2 ─┤ lna_output
                                                      └── Cf ────────────────┤            │ 20 x npn13G2 (CB)
                                                               PMOS load ────┤            │ Re 47, Rc 65 ohm
                                                            R_col to vss ────┤            │
                                                                  │ vg       │ col        │
                                                          ┌───────┴──────────┴──┐         │
                                                          │ lna_servo           │   out ──┴──┤lna_coupling├── rfout
                                                          │ RF lowpass, OTA,    │
                                                          │ ref = 0.7 vb2,      │
                                                          │ load preset         │
                                                          └──────┬──────────────┘
                                                                 │ ibias, start, vb2
                                                          ┌──────┴──────────────┐
                                                          │ lna_bias            │ constant-gm core with start-up,
                                                          │ in (through R_B),   │ array reference, vb2 replica
                                                          │ vb2, ibias, start,  │
                                                   en ────┤ enable sequence     │
                                                          └─────────────────────┘
```

| cell | file | contents |
|---|---|---|
| lna_core | `cells/lna_core.spice` | 80 npn13G2 Nx=1 units, Cf (14.8 um square), C1 (72 um square, 7.8 pF), R_col (rppd, 406 ohm from col to vss), sg13_hv PMOS load (1000/0.45 um in two halves), drawn by `layout/lna_core.py` |
| lna_servo | `cells/lna_servo.spice` | RF lowpass (20k, 1 pF) from col, weak-inversion NMOS pair, two 60 uA tails, 1 Mohm degeneration, PMOS mirror, 34 pF on the load gate, reference at 0.7 vb2 from a 35k divider with 1 pF, load preset at start-up from a 1:20 replica of the load, a PMOS that pulls the load gate to vdd while en is low |
| lna_output | `cells/lna_output.spice` | 20 npn13G2 units in common base, rppd Re and Rc, 17 pF base decoupling split 10 pF to vdd and 7 pF to vss, a 3000 um PMOS header above Rc that switches stage 2's collector supply |
| lna_bias | `cells/lna_bias.spice` | delta-VBE core, start-up and flag, array reference with R_B = 2 kohm, vb2 replica with a 600 um cascode, 1.2k and 2k vb2 start-up divider, servo tail current, NMOS cascodes on the four reference devices, the enable sequence (load off first, the bias tens of nanoseconds later, the header last on and first off) with a switch or clamp on every path that would conduct while en is low |
| lna_atten | `cells/lna_atten.spice` | 7 dB pi attenuator at the pad: 44.8 ohm series arm shorted in high gain by a 700 um sg13_hv NMOS, two shunt arms switched in for low gain, gates ramped over about 0.3 us by weak inverters through 20k |
| lna_coupling | `cells/lna_coupling.spice` | 15 cap_cmim of 75 by 75 um and the bottom plate's 0.669 pF to the substrate |
| lna_inductor | `cells/lna_inductor.spice` | 2.4 nH with a loss resistor for Q = 10 at 1 GHz (the PDK has no inductor model) |
| lna | `cells/lna.spice` | top level, wiring only |

| port | use |
|---|---|
| rfin | 50 ohm input, DC-coupled to the input attenuator (20k to vss at its far side); the 127 pF coupling sits behind the attenuator |
| rfout | 50 ohm output, AC-coupled |
| vdd | 1.8 to 2.2 V, typical 2.0 V |
| vss | ground and substrate |
| en | CMOS level, high: amplifier on, low: powered down |
| lg | CMOS level, high: low gain |

## Results

The tables below are written by `doc/results.py` from the last whole sign-off runs. In `signoff/lna.toml` the core is simulated from its extracted netlist, with its parallel devices merged (`layout/README.md`, "Simulated netlist"), and the other blocks from their schematics ("extracted core"), over the four corners of the specification: tt (2.0 V, 27 C), ss_cold (1.8 V, -40 C), ss_hot (1.8 V, 85 C) and ff_cold (2.2 V, -40 C), with 20 fixed-seed mismatch samples where a row asks for them. The VCE rows run at 2.2 V and both temperature ends at each corner. The rows iip3 and model_* come from the Verilog-A model, which the model bench fits at each corner to the same extracted amplifier ("model"). The planted circuit faults follow, each caught on the row it names. The last table is the drawn core's own configuration.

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

| planted fault | patch | result |
|---|---|---|
| input_inductor_ten_times | `tests/faults/input_inductor_ten_times.patch` | pass: caught by spec:match: -0.768107 dB (at most -7) at ff_cold; 4 values from -0.93041 to -0.76811, 4 outside |
| servo_inputs_swapped | `tests/faults/servo_inputs_swapped.patch` | pass: caught by spec:function_typical: -28.1595 dB (at least 14) at tt |
| attenuator_shunt_gates_on_the_wrong_driver | `tests/faults/attenuator_shunt_gates_on_the_wrong_driver.patch` | pass: caught by spec:gain_step: -0.476722 dB (at least 6) at ff_cold; 4 values from -0.47672 to 0.1685, 4 outside |

From `signoff run signoff/lna_core.toml` of 2026-12-27 05:37 UTC (verdict PASS), with the core drawn and extracted and the other blocks as schematics.

| check | result |
|---|---|
| drc | pass: no violation |
| lvs | pass: 85 devices and 6 ports match |
| pex | pass: 534.7 fF and 0 resistors of wiring in build/signoff/lna_core/netlists/lna_core.spice |
| faults | pass: caught by lvs:lna_core: npn13g2: 11 in the layout, 1 in the schematic (parallel ones as one) |
| function at tt | 17.09 dB (at least 14 dB), extracted core |
| function at ss_cold | 16.97 dB (at least 14 dB), extracted core |
| function at ss_hot | 16.26 dB (at least 14 dB), extracted core |
| function at ff_cold | 17.75 dB (at least 14 dB), extracted core |
| area | 21079 um2 |
| extracted wiring capacitance | 535 fF |

<!-- end of results -->

The datasheet (`doc/datasheet.md`) has the curves and the figures that no row judges. What is still open is listed in `signoff/pending`, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on the project's machines, and does not ship it. `signoff run signoff/lna.toml` runs every bench at every corner and holds each figure to the specification's rows, with the core simulated from its extracted netlist. `signoff run signoff/lna_core.toml` checks the drawn core alone: DRC, LVS, extraction and the amplifier's function row at every corner with the other blocks as schematics. The model bench in `signoff/lna.toml` compiles `model/lna.va` with OpenVAF in each run, so nothing of the model is kept between runs. Sign-off builds nothing, so `make layout extracted` must draw the core and write its simulated netlist first (`make signoff` does both). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Commands

| command | what it does |
|---|---|
| `make` | runs every bench once at the typical corner and prints its figures |
| `make check` | the test command: pytest, `make layout` and `make rules`, then `signoff run` whole on `signoff/lna.toml` and `signoff/lna_core.toml` |
| `make layout` | draws the core with KLayout into `build/gds/lna_core.gds` |
| `make layout-plot` | redraws the picture of the drawn core, `doc/img/lna_core_layout.png` |
| `make tables` | re-runs the ngspice sweeps behind `design/tables/` |
| `make budget` | prints the noise, gain, match, compression, headroom, power and servo budget |
| `make bias` | runs the bias cell's own testbench at the four corners |
| `make crossings` | runs the short benches once at the crossings of `design/crossings.toml` and writes `doc/crossings.md` |
| `make plots` | redraws the datasheet's curves from the last sign-off run, the model's among them |
| `make results` | rewrites the results tables above and in the datasheet from the last sign-off run |
| `make s2p` | runs the sp bench at the four corners in both gain states and writes Touchstone files of the amplifier into `build/s2p/` |
| `make model-records` | fits the model at the four corners and runs its IIP3 and OP1dB from 0.15 to 2 GHz, written to `doc/model_records.md` |
| `make rules` | measures LU.b and the spacing beside wide lines (Metal1 to Metal5, TopMetal2) on the drawn core with `layout/rules.py`, and fails on any violation |

`.ci/run` installs what the checks use (the Python packages in `requirements.txt`, and `make` and `patch` from Debian where missing), then runs `make check` and prints `signoff/pending`. Where `python3` is a distribution's externally managed Python, which refuses pip, the packages go into a virtual environment in `build/venv`, which then comes first on PATH for make and signoff. ngspice, OpenVAF, KLayout, the IHP PDK in `$PDK_ROOT/ihp-sg13g2` and `signoff` come with the machine.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block |
| `benches/` | plain ngspice testbenches: sp, noise, p1db, idle, function, loop, carrier, carrier cut, stepped 150 MHz compression, supply step, both gain states (S-parameters and noise, 1 GHz compression, two tones, lg switching), en switching, and the bias cell's own bench |
| `measure/` | Python measurement code used by the benches' post scripts (S-parameters, noise figure, mu-factor, compression, settling, phase margin, VCE and power), the bias cell's loop bench, which breaks each of its three local loops at a follower's gate, and the model bench with its fit and two-tone intercept |
| `model/` | the Verilog-A model of the amplifier, `lna.va`, compiled by OpenVAF in the model bench |
| `design/` | device tables and their generator, the sizing budget, the bias cell's corner driver, the crossings driver and its configuration, the Touchstone writer and the model records driver |
| `layout/` | the KLayout script that draws the core, its picture script, the project's own check of LU.b and the wide-line spacing, and a note on the core's wiring resistance |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code, of the model's fit, compiled model and two-tone intercept, of the Touchstone writer, of the layout rule check and of the PDK's noise behaviour, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, failures log, crossings table, plot and results scripts |
