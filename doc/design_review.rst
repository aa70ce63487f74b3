Design review
=============

The plan was reviewed before any circuit was built, and each finding below was fixed in the plan. This table keeps each finding's failing case, its severity, the fix, and the test or run in the project that now covers it, with that run's result. Results are from ``signoff run signoff/lna.toml`` of 2026-12-24 01:05 UTC on the schematic unless stated, and "every corner" means tt, ss_cold, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 22 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - 1
     - At 7 mA a stage the card's terminal y21 (re of 28.5 ohm a unit, high injection), Ze2 of 7.7 ohm and a 2.7 pF collector put S21 at 10 to 13.6 dB.
     - fatal
     - 80 units at 12 mA, 20-unit common-base stage at 9 mA, Rc = 68 ohm. C1 grew to 4 pF to keep k near 0.72 against the load's 0.6 pF drain.
     - sp at every corner (row s21); ``make budget`` gain rows
     - least S21 15.71 dB (ss_hot); budget 16.36 dB there
   * - 2
     - Output current at compression follows the PTAT Ic1, so OP1dB falls about 2 dB at -40 C, to -10.2 dBm at ss_cold with the old sizing.
     - fatal
     - Stage 1 sized for the cold corners, stage 2 temperature-flat.
     - p1db at every corner (row op1db); the budget's array power sweep at -40 C
     - least OP1dB -6.44 dBm (ss_cold)
   * - 3
     - The coupling plate (0.60 to 0.76 pF) plus the Miller term gave 1.44 to 1.81 pF at the input, S11 of -6.2 to -6.8 dB at 2 GHz.
     - serious
     - Pi section: pad-side plate, 1.6 nH lumped inductor with Q = 10, amplifier input capacitance.
     - sp at every corner with the plate's 0.669 pF in the coupling cell (row match)
     - worst match -9.22 dB (S22 at ss_hot); S11 at most -10.5 dB
   * - 4
     - A PTAT stage-2 current gave vce2 of 1.52 V at 2.2 V and -40 C; a VCE read over the whole ramp equals vdd before the bias starts.
     - serious
     - Temperature-flat stage-2 current, Ve2 near 0.42 V. The idle bench now reads VCE from the start of the ramp for every group whose VBE is above 0.55 V, which is stricter than the settled reading, and a switched divider holds vb2 near 0.59 vdd until the replica is up.
     - idle at 2.2 V, -40 and 85 C, every corner (row vce)
     - the output stage and the array stay at or below 1.46 V (ss_cold, -40 C), settled at most 1.18 V; the row was missed at 2.20 V by the bias cell's array reference during start-up, and is met since the fix of finding 14 (1.426 V in the run of 04:21 UTC)
   * - 5
     - One 120 pF cap_cmim breaks MIM.g (5625 um2 at most, about 8.4 pF).
     - serious
     - 15 cap_cmim of 75 by 75 um (127 pF) on one bottom plate; MIM area in the datasheet.
     - ``cells/lna_coupling.spice``, read for this table; datasheet area table
     - 15 devices at 5625 um2; 0.169 mm2 for both coupling capacitors
   * - 6
     - With Rc at its wcs value (82 to 83 ohm at ss) and 1.1 pF at the output, S22 is -6.8 to -6.9 dB.
     - serious
     - Rc = 68 ohm nominal and at most 0.9 pF at the output.
     - sp at ss_cold and ss_hot (row match)
     - S22 -9.36 dB (ss_cold) and -9.22 dB (ss_hot)
   * - 7
     - A loop gain of 30 with a 0.5 us lowpass left 44 deg against the collector pole; the lowpass holds the load gate at vdd at power-up, and tau is 1.6 times longer at ss_cold.
     - serious
     - In the plan, loop gain at most 10 and a start-up bypass. As built, the servo is an integrating OTA into 34 pF (see the failures log for why), with unity gain at 1.4 to 2.3 MHz.
     - loop at every corner (row servo_stability); function at every corner (row startup)
     - phase margin 60 to 70 deg; settled within 4.17 us (ss_cold)
   * - 8
     - 8.9 uA of base current through a 2 kohm feed drops 17.8 mV and halves the array's current.
     - serious
     - The reference runs two units at the array's density through a 40 times larger base resistor, so both bases see the same drop.
     - ``make bias`` (the bias cell's bench at four corners); idle and its 20 mismatch samples (rows power, current_mismatch)
     - array 12.0 mA at tt in the bias bench; supply 44.0 mW, at most 48.5 mW over the samples
   * - 9
     - Series degeneration of about 13 kohm a leg drops 1.3 V and cuts the servo pair off.
     - serious
     - Two tails with the degeneration between the sources, no DC in it. As built, the pair and tails run in weak inversion so the tails still conduct with 0.2 V at ss_cold.
     - loop and idle at ss_cold
     - phase margin 67 deg at ss_cold; collector settles at the reference
   * - 10
     - The collector swing clips a 150 MHz carrier near -21.5 dBm out, below any judged frequency.
     - serious
     - Compression recorded at 0.15, 0.5, 1 and 2 GHz; C1 as large as the Miller term allows.
     - p1db at every corner (recorded figures, datasheet)
     - OP1dB at 0.15 GHz -10.6 to -11.7 dBm, at 0.5 GHz -3.8 to -5.7 dBm
   * - 11
     - The base node charges through R_B into the coupling capacitor in 8.5 R_B Cc, 5.2 us at ss_cold with 3.5 kohm.
     - minor
     - R_B = 2 kohm.
     - function at ss_cold (row startup)
     - 4.17 us
   * - 12
     - Ropt cannot reach 50 ohm at 7 mA, and the output stage costs about 0.25 dB of noise.
     - minor
     - M chosen for gain and input capacitance, Ropt recorded.
     - noise at every corner (row nf); ``make budget`` prints Ropt and NFmin
     - NF at most 1.26 dB (ss_hot); Ropt 102 ohm, NFmin 0.28 dB at tt (budget)

Second review of the plan
-------------------------

A later reading of the plan raised one case, checked here by simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 22 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - 13
     - VCE read only idle and settled lets peaks above 1.5 V pass: a -35 dBm carrier at 150 MHz swings vce1 about 0.5 V around vdd/2, and at start-up the load can pull the collector to vdd before the array conducts.
     - serious
     - VCE is read from the start of the ramp for conducting devices. The servo reference is 0.7 vb2 (about 0.88 V at every supply) instead of vdd/2, and it stays at zero until the bias is up, so the load comes on after the array. A project row adds the 150 MHz carrier.
     - idle (row vce) and carrier (row vce_carrier) at 2.2 V, -40 and 85 C, every corner
     - The case held before the fix: 1.50 V with the carrier at tt and 1.79 V collector overshoot at ss_cold. With the fix the array and output stage reach at most 1.46 V (idle) and 1.49 V (carrier, ff_cold, -40 C). Both rows were then still missed, because the bias cell's reference device reached 2.20 V during start-up. Since the fix of finding 14 both are met (1.426 and 1.476 V in the run of 04:21 UTC).

No clamp was added on the stage-1 collector, because the lower reference alone keeps the carrier case under 1.5 V.

Review of the bias cell and servo as built
------------------------------------------

The integrating servo, its reference at 0.7 vb2, the vb2 start-up divider and the bias cell's three follower loops were read by a reviewer who had no part in them. Each finding below was first run as its shortest case, then mended where it failed and kept as a row. Results are from ``signoff run signoff/lna.toml`` of 2026-12-24 04:21 UTC (the fresh-clone CI run), with the core drawn and extracted and the other blocks as schematics. The failing cases before the fix are from ``signoff sim`` runs of the schematic, which the failures log gives in full.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 22 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - 14
     - The bias reference's collector follows vdd at start-up, because its follower cannot source the array base's charging current: Qr at 2.20 V VCE at 2.2 V and -40 C.
     - serious
     - An sg13_hv NMOS cascode on Qr's collectors with its gate on a 0.85 vdd divider, and a 400k bleed that keeps it conducting before Qr does.
     - idle and carrier at 2.2 V, -40 and 85 C, every corner (rows vce, vce_carrier)
     - met: vce at most 1.426 V (ss_cold, -40 C), vce_carrier at most 1.476 V (ff_cold, -40 C)
   * - 15
     - The servo's offset is larger than the carrier case's margin: 20 samples of the carrier bench at ff_cold read 1.449 to 1.523 V, four above 1.5 V.
     - serious
     - None kept. A lower reference either bought too little (0.64 vb2) or took the servo's tails out of weak inversion (0.6 vb2), and longer tails broke the operating point. C1 and Cf were resized for the drawn core, which restores the nominal case.
     - carrier with 20 mismatch samples at ff_cold (row vce_carrier_mismatch)
     - missed and pending: 1.409 to 1.550 V, five of 20 above 1.5 V; 1.476 V without mismatch
   * - 16
     - A 100 ns supply ramp to 2.2 V puts conducting devices near vdd: 1.94 V on the output stage, 1.76 V on the core's eight-unit device and 2.20 V on the reference at tt, -40 C.
     - serious
     - Cascodes from the 0.85 vdd divider on the core's eight-unit device, the VBE/R device and the reference, and one on vdd for the stage-2 replica. The stage-2 base decoupling goes to vdd, so vb2 follows about 0.6 of a fast edge, and the start-up divider is 1.4k and 2k.
     - idle with a 100 ns ramp at 2.2 V, -40 and 85 C, every corner (row vce_fast_ramp)
     - met: at most 1.486 V (output stage, ss_cold, -40 C)
   * - 17
     - Below the servo's unity gain col looks inductive, and Cf turns that into a negative input conductance: mu of -1.10 at tt, below 1 from about 1.3 to 5.3 MHz.
     - serious
     - None kept. Decoupling vbb did nothing, a damping network on col only narrowed the band, and an integrating capacitor large enough to move it below 0.5 MHz does not fit.
     - sp from 100 kHz to 20 GHz, every corner (row mu_wide)
     - missed and pending: -1.09 to -1.13 at every corner
   * - 18
     - The bias cell's three follower loops had no stability evidence.
     - serious
     - A loop-gain bench (bias_loops) that breaks each loop at its follower's gate in the whole amplifier. No circuit change was needed.
     - bias_loops, every corner (rows bias_reference_stability, bias_vbe_r_stability, bias_replica_stability)
     - met: at least 68.9, 67.2 and 62.1 deg
   * - 19
     - The array saturates while the load is held off, then col overshoots: settled at 4.17 us at ss_cold.
     - serious
     - None kept. A load preset from a replica of the array and a soft-start reference were both tried and removed (failures log).
     - function and idle, every corner (rows startup, function, vce)
     - rows met: settled at most 4.34 us (ss_cold), array VCE during start-up at most 1.426 V at 2.2 V; the saturation and overshoot remain and are pending

The cascodes, the stage-2 base decoupling to vdd and the stiffer start-up divider came in after this review. The third round of review read them: it found the cascodes sound and raised the decoupling and the divider as findings 22 and 23, which are still open (the failures log has the attempts).
