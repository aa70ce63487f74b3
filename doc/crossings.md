# Crossings

The four sign-off corners move process, supply, temperature and the passives together: slow silicon comes with a low supply and worst-case passives, fast silicon with a high supply and best-case passives. Before the corners count as closed, the specification also asks for each block's shortest bench to be run once at the crossings that its ranges allow. We run the whole amplifier at the 6 cases below, with the benches and cells of the sign-off configuration. These runs are not part of CI.

Every figure below was simulated on the extracted core (lna_core) and the schematics of the other blocks by `make crossings` (`python3 design/crossings.py`) on 2026-12-25 at 00:11 UTC. For each case it ran `signoff sim design/crossings.toml sp noise idle loop function bias_loops --corner CASE --samples 0 -j 1`, two cases at a time.

| case | process | supply | temperature | res, cap, hbt | run time |
|---|---|---|---|---|---|
| slow_cold_high | ss | 2.2 V | -40 C | wcs, wcs, wcs | 52 s |
| fast_hot_low | ff | 1.8 V | 85 C | bcs, bcs, bcs | 166 s |
| ss_cold_passives_bcs | ss | 1.8 V | -40 C | bcs, bcs, bcs | 56 s |
| ss_cold_high_passives_bcs | ss | 2.2 V | -40 C | bcs, bcs, bcs | 61 s |
| ss_hot_passives_bcs | ss | 1.8 V | 85 C | bcs, bcs, bcs | 61 s |
| ff_cold_passives_wcs | ff | 2.2 V | -40 C | wcs, wcs, wcs | 48 s |

The 6 cases took 227 s of wall time together.

## Results

A value in bold misses its limit. A value in parentheses is recorded and not judged: the row is stated at typical or is a stretch row, or, for vce, the case's supply is not 2.2 V.

| row | limit | slow_cold_high | fast_hot_low | ss_cold_passives_bcs | ss_cold_high_passives_bcs | ss_hot_passives_bcs | ff_cold_passives_wcs |
|---|---|---|---|---|---|---|---|
| s21 | at least 14 dB | 16.78 | 17.17 | 17.73 | 17.72 | 17.14 | 16.81 |
| nf | at most 4 dB | 0.8355 | 0.9771 | 0.6033 | 0.6033 | 0.9783 | 0.8353 |
| match | at most -7 dB | -9.175 | -10.45 | -11.02 | -11.04 | -10.23 | -9.169 |
| mu | at least 1 | 1.007 | 1.008 | 1.008 | 1.008 | 1.008 | 1.007 |
| vce | at most 1.5 V | 1.403 | (1.193) | (1.775) | 1.415 | (1.357) | 1.331 |
| power | at most 60 mW | (43.72) | (53.74) | (43.56) | (53.19) | (53.69) | (43.84) |
| nf_1ghz | at most 2.5 dB | (0.6811) | (0.8448) | (0.5167) | (0.5167) | (0.845) | (0.6811) |
| function | at least 14 dB | 17.5 | 17.66 | 18.12 | 18.11 | 17.64 | 17.53 |
| startup | at most 5 us | 4.109 | 2.948 | 3.143 | 3.098 | 2.801 | 3.763 |
| servo_stability | at least 45 deg | 69.06 | 78.6 | 69.05 | 67.31 | 65.98 | 73.67 |
| startup_saturation_us | at most 0.1 us | 0 | 0 | 0.064 | 0 | 0 | 0 |
| startup_overshoot_v | at most 0.15 V | 0.04419 | 0.09907 | 0.1081 | 0.02866 | 0.109 | 0.003419 |
| mu_wide | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| bias_reference_stability | at least 45 deg | 74.35 | 76.73 | 74 | 74.23 | 74.88 | 75.02 |
| bias_vbe_r_stability | at least 45 deg | 73.29 | 63.04 | 67.82 | 67.86 | 63.89 | 72.75 |
| bias_replica_stability | at least 45 deg | 70.1 | 58.19 | 64.73 | 63.25 | 59.76 | 69.06 |

## Misses

No judged figure misses its limit.

## Not covered

The p1db bench is left out because its power sweep is long, so the op1db row has no figure at these cases. The carrier bench and the mismatch rows run only at the sign-off corners, and so does the vce_fast_ramp row, whose 100 ns ramp these runs do not set. The model rows have no bench yet.
