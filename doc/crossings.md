# Crossings

The four sign-off corners move process, supply, temperature and the passives together: slow silicon comes with a low supply and worst-case passives, fast silicon with a high supply and best-case passives. Before the corners count as closed, the specification also asks for each block's shortest bench to be run once at the crossings that its ranges allow. We run the whole amplifier at the 6 cases below, with the benches and cells of the sign-off configuration. These runs are not part of CI.

Every figure below was simulated on the extracted core (lna_core) and the schematics of the other blocks by `make crossings` (`python3 design/crossings.py`) on 2026-12-25 at 01:25 UTC. For each case it ran `signoff sim design/crossings.toml sp noise idle loop function bias_loops --corner CASE --samples 0 -j 1`, two cases at a time.

| case | process | supply | temperature | res, cap, hbt | run time |
|---|---|---|---|---|---|
| slow_cold_high | ss | 2.2 V | -40 C | wcs, wcs, wcs | 45 s |
| fast_hot_low | ff | 1.8 V | 85 C | bcs, bcs, bcs | 43 s |
| ss_cold_passives_bcs | ss | 1.8 V | -40 C | bcs, bcs, bcs | 44 s |
| ss_cold_high_passives_bcs | ss | 2.2 V | -40 C | bcs, bcs, bcs | 45 s |
| ss_hot_passives_bcs | ss | 1.8 V | 85 C | bcs, bcs, bcs | 75 s |
| ff_cold_passives_wcs | ff | 2.2 V | -40 C | wcs, wcs, wcs | 96 s |

The 6 cases took 186 s of wall time together.

## Results

A value in bold misses its limit. A value in parentheses is recorded and not judged: the row is stated at typical or is a stretch row, or, for vce, the case's supply is not 2.2 V.

| row | limit | slow_cold_high | fast_hot_low | ss_cold_passives_bcs | ss_cold_high_passives_bcs | ss_hot_passives_bcs | ff_cold_passives_wcs |
|---|---|---|---|---|---|---|---|
| s21 | at least 14 dB | 16.79 | 17.18 | 17.73 | 17.73 | 17.15 | 16.82 |
| nf | at most 4 dB | 0.8332 | 0.9754 | 0.6017 | 0.6021 | 0.9756 | 0.8336 |
| match | at most -7 dB | -9.189 | -10.46 | -11.02 | -11.04 | -10.25 | -9.185 |
| mu | at least 1 | 1.007 | 1.008 | 1.008 | 1.008 | 1.008 | 1.007 |
| vce | at most 1.5 V | 1.372 | (1.16) | (1.779) | 1.379 | (1.36) | 1.309 |
| power | at most 60 mW | (43.71) | (53.73) | (43.54) | (53.18) | (53.67) | (43.85) |
| nf_1ghz | at most 2.5 dB | (0.6807) | (0.8447) | (0.5165) | (0.5165) | (0.8448) | (0.6808) |
| function | at least 14 dB | 17.5 | 17.66 | 18.12 | 18.11 | 17.63 | 17.53 |
| startup | at most 5 us | 4.052 | 2.931 | 3.084 | 3.062 | 2.759 | 3.676 |
| servo_stability | at least 45 deg | 70 | 78.84 | 69.79 | 68.08 | 68.31 | 74.23 |
| startup_saturation_us | at most 0.1 us | 0 | 0 | 0 | 0 | 0 | 0 |
| startup_overshoot_v | at most 0.15 V | 0.02826 | 0.1243 | 0.07575 | 0.02112 | 0.1363 | 0.002594 |
| mu_wide | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| bias_reference_stability | at least 45 deg | 74.25 | 76.71 | 73.89 | 74.11 | 74.7 | 74.97 |
| bias_vbe_r_stability | at least 45 deg | 73.54 | 63.72 | 67.97 | 68.53 | 64.06 | 73.27 |
| bias_replica_stability | at least 45 deg | 68.73 | 55.78 | 64.19 | 60.24 | 59.22 | 66.52 |
| bias_replica_headroom | at least 0.4 V | 0.7678 | 0.5588 | 0.4406 | 0.7136 | 0.4806 | 0.6992 |

## Misses

No judged figure misses its limit.

## Not covered

The p1db bench is left out because its power sweep is long, so the op1db row has no figure at these cases. The carrier bench and the mismatch rows run only at the sign-off corners, and so does the vce_fast_ramp row, whose 100 ns ramp these runs do not set. The model rows have no bench yet.
