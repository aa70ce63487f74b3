# Crossings

The four sign-off corners move process, supply, temperature and the passives together: slow silicon comes with a low supply and worst-case passives, fast silicon with a high supply and best-case passives. Before the corners count as closed, the specification also asks for each block's shortest bench to be run once at the crossings that its ranges allow. We run the whole amplifier at the five cases below, with the benches and cells of the sign-off configuration. These runs are not part of CI.

Every figure below was simulated on the extracted core (lna_core) and the schematics of the other blocks by `make crossings` (`python3 design/crossings.py`) on 2026-12-24 at 04:05 UTC. For each case it ran `signoff sim design/crossings.toml sp noise idle loop function bias_loops --corner CASE --samples 0 -j 1`, two cases at a time.

| case | process | supply | temperature | res, cap, hbt | run time |
|---|---|---|---|---|---|
| slow_cold_high | ss | 2.2 V | -40 C | wcs, wcs, wcs | 36 s |
| fast_hot_low | ff | 1.8 V | 85 C | bcs, bcs, bcs | 57 s |
| ss_cold_passives_bcs | ss | 1.8 V | -40 C | bcs, bcs, bcs | 295 s |
| ss_hot_passives_bcs | ss | 1.8 V | 85 C | bcs, bcs, bcs | 239 s |
| ff_cold_passives_wcs | ff | 2.2 V | -40 C | wcs, wcs, wcs | 69 s |

The five cases took 364 s of wall time together.

## Results

A value in bold misses its limit. A value in parentheses is recorded and not judged: the row is stated at typical or is a stretch row, or, for vce, the case's supply is not 2.2 V.

| row | limit | slow_cold_high | fast_hot_low | ss_cold_passives_bcs | ss_hot_passives_bcs | ff_cold_passives_wcs |
|---|---|---|---|---|---|---|
| s21 | at least 14 dB | 16.62 | 16.79 | 17.27 | 16.76 | 16.64 |
| nf | at most 4 dB | 0.7407 | 0.9026 | not measured | 0.9019 | 0.7409 |
| match | at most -7 dB | -9.386 | -10.92 | -11.04 | -10.92 | -9.385 |
| mu | at least 1 | 1.023 | 1.028 | 1.031 | 1.016 | 1.023 |
| vce | at most 1.5 V | 1.426 | (1.207) | (1.799) | (1.358) | 1.459 |
| power | at most 60 mW | (38.52) | (48.65) | (38.24) | (48.62) | (38.63) |
| nf_1ghz | at most 2.5 dB | (0.6322) | (0.8032) | not measured | (0.8024) | (0.6325) |
| function | at least 14 dB | 17.02 | 17.1 | 17.48 | 17.08 | 17.05 |
| startup | at most 5 us | 3.663 | 2.975 | 2.997 | 2.899 | 4.145 |
| servo_stability | at least 45 deg | 63.66 | 70.4 | not measured | 61.59 | 61.57 |
| mu_wide | at least 1 | **-1.119** | **-1.069** | **-1.118** | **-1.226** | **-1.086** |
| bias_reference_stability | at least 45 deg | 67.38 | 77.1 | not measured | 72.72 | 68.4 |
| bias_vbe_r_stability | at least 45 deg | 73.29 | 63.04 | not measured | 63.89 | 72.75 |
| bias_replica_stability | at least 45 deg | 70.11 | 58.19 | not measured | 59.75 | 69.07 |

## Misses

| row | case | value | limit | pending at the sign-off corners |
|---|---|---|---|---|
| mu_wide | slow_cold_high | -1.119  | at least 1 | yes |
| mu_wide | fast_hot_low | -1.069  | at least 1 | yes |
| mu_wide | ss_cold_passives_bcs | -1.118  | at least 1 | yes |
| mu_wide | ss_hot_passives_bcs | -1.226  | at least 1 | yes |
| mu_wide | ff_cold_passives_wcs | -1.086  | at least 1 | yes |

A row that is pending at the sign-off corners is open there for the reason given in the pending list.

Some figures could not be measured:

- bias_reference_stability at ss_cold_passives_bcs: the command of bench bias_loops exited with 1: bias_loops: MeasureError: ngspice exited with 1 on reference.sp; see build/crossings/ss_cold_passives_bcs/spec/bias_loops/ss_cold_passives_bcs/command.log
- bias_replica_stability at ss_cold_passives_bcs: the command of bench bias_loops exited with 1: bias_loops: MeasureError: ngspice exited with 1 on reference.sp; see build/crossings/ss_cold_passives_bcs/spec/bias_loops/ss_cold_passives_bcs/command.log
- bias_vbe_r_stability at ss_cold_passives_bcs: the command of bench bias_loops exited with 1: bias_loops: MeasureError: ngspice exited with 1 on reference.sp; see build/crossings/ss_cold_passives_bcs/spec/bias_loops/ss_cold_passives_bcs/command.log
- nf at ss_cold_passives_bcs: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 9 more; see build/crossings/ss_cold_passives_bcs/spec/noise/ss_cold_passives_bcs/run.log
- nf_1ghz at ss_cold_passives_bcs: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 9 more; see build/crossings/ss_cold_passives_bcs/spec/noise/ss_cold_passives_bcs/run.log
- servo_stability at ss_cold_passives_bcs: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 8 more; see build/crossings/ss_cold_passives_bcs/spec/loop/ss_cold_passives_bcs/run.log

## Not covered

The p1db bench is left out because its power sweep is long, so the op1db row has no figure at these cases. The carrier bench and the mismatch rows run only at the sign-off corners, and so does the vce_fast_ramp row, whose 100 ns ramp these runs do not set. The model rows have no bench yet.
