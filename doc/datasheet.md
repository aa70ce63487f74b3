# horizon-lna datasheet

horizon-lna is a 150 MHz to 2 GHz low-noise amplifier on IHP SG13G2 for the downstream receiver of cable and fibre-access chips. It takes a 50 ohm source into a 50 ohm load with no feedback resistor. The input match comes from a paralleled npn13G2 array with capacitive feedback, and the output match from a common-base stage with a resistive collector load.

Every figure on this page comes from the schematic (no layout is drawn yet), from the benches of `signoff run signoff/lna.toml` of 2026-12-24 01:05 UTC unless the line says otherwise. Figures marked "budget" are model estimates from `design/budget.py`. The rows of the specification and their worst corners are in the README's results table.

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.8 to 2.2 V, typical 2.0 V |
| temperature | -40 to 85 C |
| source and load | 50 ohm, AC-coupled on chip |
| supply current, typical | 22.0 mA (44.0 mW at 2.0 V) |
| start-up | settled within 4.2 us of the start of a 1 us supply ramp |

## Small-signal performance

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| S21, least from 0.15 to 2 GHz (dB) | 16.41 | 16.29 | 15.71 | 16.96 |
| S21 at 1 GHz (dB) | 16.84 | 16.81 | 16.28 | 17.26 |
| S11, largest from 0.2 to 2 GHz (dB) | -12.06 | -11.04 | -10.51 | -13.90 |
| S22, largest from 0.2 to 2 GHz (dB) | -10.13 | -9.36 | -9.22 | -11.07 |
| mu-factor, least from 10 MHz to 10 GHz | 1.030 | 1.027 | 1.025 | 1.039 |
| noise figure, largest from 0.15 to 2 GHz (dB) | 0.88 | 0.77 | 1.26 | 0.60 |
| noise figure at 1 GHz (dB) | 0.79 | 0.67 | 1.14 | 0.52 |

The noise figure is taken with the source at 290 K at every corner. The mu-factor stays just above 1 at both ends of the sweep because the amplifier is almost unilateral (S12 below -67 dB), so mu is close to 1/|S22| there.

![S-parameters](img/s_parameters.png)

![Noise figure](img/noise_figure.png)

## Compression

The output 1 dB compression point is taken from a transient at each available input power, 12 periods from the operating point, with the fundamental read over the last 4. The bias network's DC shift under a large carrier takes microseconds, so these are the fast compression figures.

| OP1dB (dBm) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.15 GHz | -11.2 | -10.6 | -11.7 | -11.5 |
| 0.5 GHz | -4.0 | -5.7 | -3.8 | -5.2 |
| 1 GHz | -4.6 | -6.4 | -4.6 | -5.3 |
| 2 GHz | -4.9 | -6.0 | -4.7 | -5.4 |

Below about 0.5 GHz the stage-1 collector swing, Ic1/(w Ctot), clips first, so compression at 150 MHz is 6 to 7 dB lower than in the upper band.

![Compression at tt](img/compression.png)

## Bias and stability

| figure | value |
|---|---|
| array current, tt | 12.0 mA, PTAT (9.4 mA at -40 C, 14.4 mA at 85 C at 2.2 V, from the bias cell's own bench) |
| stage-2 current | 8.1 to 9.9 mA over the corners, flat in temperature |
| stage-1 collector | 0.7 vb2, about 0.88 V at tt, at every supply |
| largest npn13G2 VCE at 2.2 V, from the start of the ramp | 2.20 V (bias cell reference, ss_cold, -40 C, during start-up; this misses the 1.5 V row); array and output stage 1.46 V |
| with a -35 dBm carrier at 150 MHz | array and output stage 1.49 V (ff_cold, -40 C) |
| servo phase margin | 60 deg (ff_cold) to 70 deg (ss_hot), unity gain 1.4 to 2.3 MHz |
| array NFmin and Ropt at 1 GHz, tt (budget) | 0.28 dB, 102 ohm |

## Area

| item | MIM area |
|---|---|
| two coupling capacitors, 15 x 75 x 75 um each | 0.169 mm2 |
| servo integrating capacitor, 4 x 75 x 75 um | 0.023 mm2 |
| stage-2 base decoupling, 2 x 75 x 75 um | 0.011 mm2 |
| C1, Cf and the bias cell's compensation and delay capacitors | 0.009 mm2 |
| total | 0.211 mm2 |

Each coupling capacitor's Metal5 bottom plate faces its port and adds 0.669 pF to the substrate, taken from the PDK's Metal5 area and fringe capacitances (7.136 aF/um2 and 27.527 aF/um).
