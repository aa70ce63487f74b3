# Model records

These figures come from the Verilog-A model (`model/lna.va`), fitted at each corner by the model bench of the sign-off configuration, and then run at frequencies that sign-off does not cover. They are written by `make model-records` (`design/model_records.py`), run at 2026-12-25 05:18 UTC on commit 6eb92d9 in 11.4 min. The fit came from `signoff sim signoff/lna.toml model --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 4 --out build/model_records/fit`.

The model's compression is fitted to the transistors' power sweep at 1 GHz and is memoryless, so away from 1 GHz it follows only the model's gain shape. Below about 0.5 GHz the transistors compress earlier than the model, because the stage-1 collector swing clips there (compare the OP1dB of the extracted core at 0.15 GHz in the datasheet).

IIP3 is taken from two tones 4 MHz apart at -50 and -40 dBm per tone, and OP1dB from a single-tone sweep of available power.

| IIP3 (dBm), model | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.15 GHz | -6.9 | -7.9 | -6.3 | -7.7 |
| 0.2 GHz | -7.0 | -8.0 | -6.4 | -7.8 |
| 0.3 GHz | -7.1 | -8.0 | -6.5 | -7.9 |
| 0.5 GHz | -7.1 | -8.0 | -6.5 | -8.0 |
| 0.7 GHz | -7.0 | -8.0 | -6.4 | -7.9 |
| 1 GHz | -6.9 | -7.8 | -6.2 | -7.9 |
| 1.4 GHz | -6.7 | -7.6 | -6.0 | -7.7 |
| 2 GHz | -6.4 | -7.2 | -5.5 | -7.6 |

| OP1dB (dBm), model | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0.15 GHz | -0.9 | -2.0 | -1.2 | -1.2 |
| 0.2 GHz | -0.9 | -2.0 | -1.1 | -1.2 |
| 0.3 GHz | -0.9 | -2.0 | -1.1 | -1.2 |
| 0.5 GHz | -0.9 | -2.0 | -1.2 | -1.2 |
| 0.7 GHz | -0.9 | -2.0 | -1.2 | -1.2 |
| 1 GHz | -1.0 | -2.0 | -1.2 | -1.2 |
| 1.4 GHz | -1.1 | -2.1 | -1.3 | -1.3 |
| 2 GHz | -1.3 | -2.2 | -1.5 | -1.4 |

At 1 GHz the sign-off bench itself printed:

| figure at 1 GHz | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| IIP3, model (dBm) | -6.90 | -7.80 | -6.24 | -7.86 |
| OP1dB, model (dBm) | -0.98 | -2.05 | -1.24 | -1.24 |
| OP1dB, transistors (dBm) | -0.95 | -2.00 | -1.19 | -1.19 |
| S21 error, model against transistors (dB) | 0.01 | 0.02 | 0.03 | 0.00 |

## Failures

None in this run.
