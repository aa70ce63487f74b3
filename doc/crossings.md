# Crossings

The four sign-off corners move process, supply, temperature and the passives together: slow silicon comes with a low supply and worst-case passives, fast silicon with a high supply and best-case passives. Before the corners count as closed, the specification also asks for each block's shortest bench to be run once at the crossings that its ranges allow. We run the whole amplifier at the five cases below, with the benches and cells of the sign-off configuration. These runs are not part of CI.

Every figure below was simulated on the schematic by `make crossings` (`python3 design/crossings.py`) on 2026-12-24 at 02:59 UTC. For each case it ran `signoff sim design/crossings.toml sp noise idle loop function bias_loops --corner CASE --samples 0 -j 1`, two cases at a time.

| case | process | supply | temperature | res, cap, hbt | run time |
|---|---|---|---|---|---|
| slow_cold_high | ss | 2.2 V | -40 C | wcs, wcs, wcs | 33 s |
| fast_hot_low | ff | 1.8 V | 85 C | bcs, bcs, bcs | 21 s |
| ss_cold_passives_bcs | ss | 1.8 V | -40 C | bcs, bcs, bcs | 24 s |
| ss_hot_passives_bcs | ss | 1.8 V | 85 C | bcs, bcs, bcs | 25 s |
| ff_cold_passives_wcs | ff | 2.2 V | -40 C | wcs, wcs, wcs | 21 s |

The five cases took 66 s of wall time together.

## Results

A value in bold misses its limit. A value in parentheses is recorded and not judged: the row is stated at typical or is a stretch row, or, for vce, the case's supply is not 2.2 V.

| row | limit | slow_cold_high | fast_hot_low | ss_cold_passives_bcs | ss_hot_passives_bcs | ff_cold_passives_wcs |
|---|---|---|---|---|---|---|
| s21 | at least 14 dB | 16.36 | 16.4 | 16.87 | 16.37 | 16.38 |
| nf | at most 4 dB | 0.7629 | 0.9638 | 0.5988 | 0.9603 | 0.7646 |
| match | at most -7 dB | -9.386 | -10.92 | -11.04 | -10.92 | -9.386 |
| mu | at least 1 | 1.027 | 1.033 | 1.039 | 1.016 | 1.027 |
| vce | at most 1.5 V | **2.2** | (1.74) | (1.8) | (1.799) | **2.2** |
| power | at most 60 mW | (38.57) | (48.6) | (37.92) | (48.32) | (38.76) |
| nf_1ghz | at most 2.5 dB | (0.6691) | (0.8617) | (0.5242) | (0.8582) | (0.6711) |
| function | at least 14 dB | 16.66 | 16.61 | 17 | 16.57 | 16.69 |
| startup | at most 5 us | 3.719 | 2.931 | 3.091 | 2.867 | 3.8 |
| servo_stability | at least 45 deg | 65.55 | 72.2 | 66.71 | 63.14 | 63.49 |
| bias_reference_stability | at least 45 deg | 68.04 | 76.82 | 69.11 | 72.51 | 69.77 |
| bias_vbe_r_stability | at least 45 deg | 73.28 | 62.99 | 67.88 | 63.94 | 72.7 |
| bias_replica_stability | at least 45 deg | 69.97 | 58.09 | 64.02 | 59.02 | 69.53 |

## Misses

| row | case | value | limit | pending at the sign-off corners |
|---|---|---|---|---|
| vce | slow_cold_high | 2.2 V | at most 1.5 V | yes |
| vce | ff_cold_passives_wcs | 2.2 V | at most 1.5 V | yes |

A row that is pending at the sign-off corners is open there for the reason given in the pending list.

## Not covered

The p1db bench is left out because its power sweep is long, so the op1db row has no figure at these cases. The carrier bench and the mismatch rows run only at the sign-off corners, and the model rows have no bench yet.
