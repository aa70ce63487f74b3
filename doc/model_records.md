# Model records

These figures come from the Verilog-A model (`model/lna.va`), fitted at each corner by the model bench of the sign-off configuration, and then run at frequencies that sign-off does not cover. They are written by `make model-records` (`design/model_records.py`), run at 2026-12-25 09:02 UTC on commit bb7e9a0 in 14.4 min. The fit came from `signoff sim signoff/lna.toml model --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 4 --out build/model_records/fit`.

The model compresses on two limits in turn. The array's current limit is fitted to the transistors' compression at 1 GHz, and the collector's swing limit to their compression at 150 MHz, where the swing i/(w Ctot) clips first. Between and beyond those frequencies the model's OP1dB follows its own equations, and the sign-off bench compares it with the transistors at 0.15, 0.5, 1 and 2 GHz in both gain states. The tables below are for high gain.

IIP3 is taken from two tones 4 MHz apart at -50 and -40 dBm per tone, and OP1dB from a single-tone sweep of available power.

| IIP3 (dBm), model | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.15 GHz | -10.8 | -10.7 | -10.2 | -11.8 |
| 0.2 GHz | -9.3 | -9.4 | -8.6 | -10.2 |
| 0.3 GHz | -7.6 | -8.1 | -6.9 | -8.5 |
| 0.5 GHz | -6.3 | -7.2 | -5.6 | -7.3 |
| 0.7 GHz | -5.8 | -6.8 | -5.1 | -6.8 |
| 1 GHz | -5.4 | -6.4 | -4.6 | -6.4 |
| 1.4 GHz | -5.0 | -6.0 | -4.1 | -6.1 |
| 2 GHz | -4.7 | -5.6 | -3.5 | -5.9 |

| OP1dB (dBm), model | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.15 GHz | -6.2 | -5.6 | -6.1 | -6.7 |
| 0.2 GHz | -4.2 | -4.0 | -4.2 | -4.7 |
| 0.3 GHz | -2.3 | -2.6 | -2.3 | -2.6 |
| 0.5 GHz | -1.1 | -1.9 | -1.3 | -1.5 |
| 0.7 GHz | -0.9 | -1.7 | -1.0 | -1.1 |
| 1 GHz | -0.8 | -1.7 | -0.9 | -1.0 |
| 1.4 GHz | -0.9 | -1.8 | -0.9 | -1.0 |
| 2 GHz | -1.0 | -2.0 | -1.2 | -1.2 |

At 1 GHz the sign-off bench itself printed:

| figure at 1 GHz | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| IIP3, model (dBm) | -5.40 | -6.40 | -4.56 | -6.41 |
| OP1dB, model (dBm) | -0.74 | -1.65 | -0.87 | -0.98 |
| OP1dB, transistors (dBm) | -0.77 | -1.70 | -0.95 | -0.99 |
| S21 error, model against transistors (dB) | 0.03 | 0.04 | 0.07 | 0.01 |
| IIP3 in low gain, model (dBm) | 1.28 | 0.39 | 1.89 | 0.46 |
| OP1dB error at 0.15 to 2 GHz, both states, worst (dB) | 0.08 | 0.25 | 0.17 | 0.38 |

## Failures

None in this run.
