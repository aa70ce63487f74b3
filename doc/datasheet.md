# horizon-lna datasheet

horizon-lna is a 150 MHz to 2 GHz low-noise amplifier on IHP SG13G2 for the downstream receiver of cable and fibre-access chips. It takes a 50 ohm source into a 50 ohm load with no feedback resistor. The input match comes from a paralleled npn13G2 array with capacitive feedback, and the output match from a common-base stage with a resistive collector load.

Every figure on this page comes from the benches of `signoff run signoff/lna.toml` of 2026-12-24 04:21 UTC (the fresh-clone CI run) unless the line says otherwise. In that run the core (the input array, Cf, C1 and the load PMOS) is its extracted netlist from `make layout` and Magic, and the other blocks are schematics, so we mark these figures "extracted core". Figures marked "budget" are estimates from `design/budget.py`. The rows of the specification and their worst corners are in the README's results table.

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.8 to 2.2 V, typical 2.0 V |
| temperature | -40 to 85 C |
| source and load | 50 ohm, AC-coupled on chip |
| supply current, typical | 22.0 mA (44.0 mW at 2.0 V), extracted core |
| start-up | settled within 4.34 us (ss_cold) of the start of a 1 us supply ramp, extracted core |

## Small-signal performance

| figure (extracted core) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| S21, least from 0.15 to 2 GHz (dB) | 16.72 | 16.60 | 16.02 | 17.29 |
| S21 at 1 GHz (dB) | 17.26 | 17.23 | 16.72 | 17.68 |
| S11, largest from 0.2 to 2 GHz (dB) | -11.13 | -10.11 | -9.69 | -12.95 |
| S22, largest from 0.2 to 2 GHz (dB) | -10.13 | -9.36 | -9.22 | -11.07 |
| mu-factor, least from 10 MHz to 10 GHz | 1.025 | 1.023 | 1.021 | 1.031 |
| least of mu and mu' from 100 kHz to 20 GHz | -1.10 | -1.11 | -1.13 | -1.09 |
| noise figure, largest from 0.15 to 2 GHz (dB) | 0.85 | 0.74 | 1.22 | 0.56 |
| noise figure at 1 GHz (dB) | 0.74 | 0.63 | 1.08 | 0.49 |

The noise figure is taken with the source at 290 K at every corner. The mu-factor stays just above 1 at both ends of the sweep because the amplifier is almost unilateral (S12 below -67 dB), so mu is close to 1/|S22| there. Below 10 MHz the input is not stable: from about 1.3 to 5.3 MHz the servo makes the collector look inductive, Cf turns that into a negative input conductance, and S11 reaches about +0.6 dB. A source that is reactive at a few megahertz can make the amplifier oscillate there, and this is open (see the failures log).

![S-parameters](img/s_parameters.png)

![Noise figure](img/noise_figure.png)

## Compression

The output 1 dB compression point is taken from a transient at each available input power, 12 periods from the operating point, with the fundamental read over the last 4. The bias network's DC shift under a large carrier takes microseconds, so these are the fast compression figures.

| OP1dB (dBm), extracted core | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.15 GHz | -10.4 | -9.7 | -10.8 | -10.7 |
| 0.5 GHz | -3.7 | -5.4 | -3.4 | -4.9 |
| 1 GHz | -4.5 | -6.3 | -4.4 | -5.2 |
| 2 GHz | -4.7 | -5.7 | -4.4 | -5.2 |

Below about 0.5 GHz the stage-1 collector swing, Ic1/(w Ctot), clips first, so compression at 150 MHz is 6 to 7 dB lower than in the upper band.

![Compression at tt](img/compression.png)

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
