# Model records

These figures come from the Verilog-A model (`model/lna.va`), fitted at each corner by the model bench of the sign-off configuration, and then run at frequencies that sign-off does not cover. They are written by `make model-records` (`design/model_records.py`), run at 2026-12-24 05:51 UTC on commit 0f95a74 in 9.9 min. The fit came from `signoff sim signoff/lna.toml model --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 4 --out build/model_records/fit`.

The model's compression is fitted to the transistors' power sweep at 1 GHz and is memoryless, so away from 1 GHz it follows only the model's gain shape. Below about 0.5 GHz the transistors compress earlier than the model, because the stage-1 collector swing clips there (compare the OP1dB of the extracted core at 0.15 GHz in the datasheet).

IIP3 is taken from two tones 4 MHz apart at -50 and -40 dBm per tone, and OP1dB from a single-tone sweep of available power.

| IIP3 (dBm), model | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.15 GHz | -9.5 | -11.3 | -8.4 | -10.9 |
| 0.2 GHz | -9.6 | -11.3 | -8.4 | -10.9 |
| 0.3 GHz | -9.6 | -11.3 | -8.5 | -11.0 |
| 0.5 GHz | -9.6 | -11.3 | -8.4 | -11.0 |
| 0.7 GHz | -9.5 | -11.2 | -8.4 | -10.9 |
| 1 GHz | -9.4 | -11.1 | -8.3 | -10.9 |
| 1.4 GHz | -9.3 | -11.0 | -8.1 | -10.8 |
| 2 GHz | -9.1 | -10.7 | -7.8 | -10.7 |

| OP1dB (dBm), model | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.15 GHz | -4.6 | -6.3 | -4.4 | -5.2 |
| 0.2 GHz | -4.6 | -6.3 | -4.4 | -5.1 |
| 0.3 GHz | -4.6 | -6.3 | -4.4 | -5.1 |
| 0.5 GHz | -4.6 | -6.3 | -4.4 | -5.1 |
| 0.7 GHz | -4.6 | -6.3 | -4.4 | -5.2 |
| 1 GHz | -4.6 | -6.3 | -4.4 | -5.2 |
| 1.4 GHz | -4.7 | -6.4 | -4.5 | -5.3 |
| 2 GHz | -4.9 | -6.5 | -4.7 | -5.4 |

At 1 GHz the sign-off bench itself printed:

| figure at 1 GHz | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| IIP3, model (dBm) | -9.44 | -11.12 | -8.28 | -10.89 |
| OP1dB, model (dBm) | -4.65 | -6.32 | -4.42 | -5.21 |
| OP1dB, transistors (dBm) | -4.52 | -6.26 | -4.41 | -5.18 |
| S21 error, model against transistors (dB) | 0.01 | 0.00 | 0.00 | 0.02 |

## Failures

None in this run.
