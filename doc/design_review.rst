Design review
=============

The plan was reviewed before any circuit was built, and each finding below was fixed in the plan. This table keeps each finding's failing case, its severity, the fix, and the test or run in the project that now covers it, with that run's result. Results are from ``signoff run signoff/lna.toml`` of the fresh-clone CI run of 2026-12-25 15:13 UTC on commit d8a172a (the core drawn and extracted, the other blocks as schematics, the modes built), read from its values and bench folders, unless stated, and "every corner" means tt, ss_cold, ss_hot and ff_cold. A fix describes the plan's change; where a later finding changed a size, the row says so.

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
     - 80 units at 12 mA, 20-unit common-base stage at 9 mA, Rc = 68 ohm (65 ohm in series with the power-down header's 2.7 ohm since finding 28). C1 grew to 4 pF to keep k near 0.72 against the load's 0.6 pF drain (7.8 pF since finding 21).
     - sp at every corner (row s21); ``make budget`` gain rows
     - least S21 15.48 dB (ss_hot); budget 16.96 dB there (``make budget`` of 2026-12-25 05:19 UTC)
   * - 2
     - Output current at compression follows the PTAT Ic1, so OP1dB falls about 2 dB at -40 C, to -10.2 dBm at ss_cold with the old sizing.
     - fatal
     - Stage 1 sized for the cold corners, stage 2 temperature-flat.
     - p1db at every corner (row op1db); the budget's array power sweep at -40 C
     - least OP1dB at 1 GHz -1.709 dBm (ss_cold)
   * - 3
     - The coupling plate (0.60 to 0.76 pF) plus the Miller term gave 1.44 to 1.81 pF at the input, S11 of -6.2 to -6.8 dB at 2 GHz.
     - serious
     - Pi section: pad-side plate, 1.6 nH lumped inductor with Q = 10 (2.2 nH since finding 21, 2.4 nH since finding 26, for the attenuator's switch capacitance), amplifier input capacitance.
     - sp at every corner with the plate's 0.669 pF in the coupling cell (row match)
     - worst match -9.09 dB (S11 at ss_cold); S11 at most -9.09 dB, S22 at most -9.10 dB
   * - 4
     - A PTAT stage-2 current gave vce2 of 1.52 V at 2.2 V and -40 C; a VCE read over the whole ramp equals vdd before the bias starts.
     - serious
     - Temperature-flat stage-2 current, Ve2 near 0.42 V. The idle bench now reads VCE from the start of the ramp for every group whose VBE is above 0.55 V, which is stricter than the settled reading, and a switched divider holds vb2 near 0.59 vdd until the replica is up.
     - idle at 2.2 V, -40 and 85 C, every corner (row vce)
     - met: at most 1.281 V (output stage, ff_cold, -40 C), settled at most 1.180 V; the row was missed at 2.20 V by the bias cell's array reference during start-up until the fix of finding 14
   * - 5
     - One 120 pF cap_cmim breaks MIM.g (5625 um2 at most, about 8.4 pF).
     - serious
     - 15 cap_cmim of 75 by 75 um (127 pF) on one bottom plate; MIM area in the datasheet.
     - ``cells/lna_coupling.spice``, read for this table; datasheet area table
     - 15 devices at 5625 um2; 0.169 mm2 for both coupling capacitors
   * - 6
     - With Rc at its wcs value (82 to 83 ohm at ss) and 1.1 pF at the output, S22 is -6.8 to -6.9 dB.
     - serious
     - Rc = 68 ohm nominal (65 ohm beside the power-down header since finding 28) and at most 0.9 pF at the output.
     - sp at ss_cold and ss_hot (row match)
     - S22 -9.32 dB (ss_cold) and -9.10 dB (ss_hot)
   * - 7
     - A loop gain of 30 with a 0.5 us lowpass left 44 deg against the collector pole; the lowpass holds the load gate at vdd at power-up, and tau is 1.6 times longer at ss_cold.
     - serious
     - In the plan, loop gain at most 10 and a start-up bypass. As built, the servo is an integrating OTA into 34 pF (see the failures log for why), with unity gain at 0.53 to 0.95 MHz since R_col (finding 31).
     - loop at every corner (row servo_stability); function at every corner (row startup)
     - phase margin 71.2 to 74.2 deg; settled within 3.97 us (ss_cold)
   * - 8
     - 8.9 uA of base current through a 2 kohm feed drops 17.8 mV and halves the array's current.
     - serious
     - The reference runs two units at the array's density through a 40 times larger base resistor, so both bases see the same drop.
     - ``make bias`` (the bias cell's bench at four corners); idle and its 20 mismatch samples (rows power, current_mismatch)
     - array 11.98 mA at tt in the bias bench (``make bias`` of 2026-12-25 05:17 UTC); supply 49.1 mW at tt, at most 54.3 mW over the samples
   * - 9
     - Series degeneration of about 13 kohm a leg drops 1.3 V and cuts the servo pair off.
     - serious
     - Two tails with the degeneration between the sources, no DC in it. As built, the pair and tails run in weak inversion so the tails still conduct with 0.2 V at ss_cold.
     - loop and idle at ss_cold
     - phase margin 71.6 deg at ss_cold; collector settles at the reference
   * - 10
     - The collector swing clips a 150 MHz carrier near -21.5 dBm out, below any judged frequency.
     - serious
     - Compression recorded at 0.15, 0.5, 1 and 2 GHz; C1 as large as the Miller term allows.
     - p1db at every corner (recorded figures, datasheet)
     - OP1dB at 0.15 GHz -5.6 to -6.6 dBm from 12 periods and -5.40 to -6.43 dBm settled (row op1db_150mhz, met), at 0.5 GHz -1.2 to -2.2 dBm
   * - 11
     - The base node charges through R_B into the coupling capacitor in 8.5 R_B Cc, 5.2 us at ss_cold with 3.5 kohm.
     - minor
     - R_B = 2 kohm.
     - function at ss_cold (row startup)
     - met: 3.97 us
   * - 12
     - Ropt cannot reach 50 ohm at 7 mA, and the output stage costs about 0.25 dB of noise.
     - minor
     - M chosen for gain and input capacitance, Ropt recorded.
     - noise at every corner (row nf); ``make budget`` prints Ropt and NFmin
     - NF at most 2.16 dB (ss_hot); Ropt 102 ohm, NFmin 0.28 dB at tt (budget)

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
     - The case held before the fix: 1.50 V with the carrier at tt and 1.79 V collector overshoot at ss_cold. With the fix the array and output stage reach at most 1.46 V (idle) and 1.49 V (carrier, ff_cold, -40 C). Both rows were then still missed, because the bias cell's reference device reached 2.20 V during start-up. Since the fix of finding 14 both are met (1.281 V idle and 1.219 V with the carrier held until settled).

No clamp was added on the stage-1 collector, because the lower reference alone keeps the carrier case under 1.5 V.

Review of the bias cell and servo as built
------------------------------------------

The integrating servo, its reference at 0.7 vb2, the vb2 start-up divider and the bias cell's three follower loops were read by a reviewer who had no part in them. Each finding below was first run as its shortest case, then mended where it failed and kept as a row. Results are from ``signoff run signoff/lna.toml`` of the fresh-clone CI run of 2026-12-25 15:13 UTC, with the core drawn and extracted and the other blocks as schematics. The failing cases before the fix are from ``signoff sim`` runs of the schematic, which the failures log gives in full.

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
     - met: vce at most 1.281 V (ff_cold, -40 C), vce_carrier at most 1.219 V (ff_cold, -40 C), settled
   * - 15
     - The servo's offset is larger than the carrier case's margin: 20 samples of the carrier bench at ff_cold read 1.449 to 1.523 V, four above 1.5 V.
     - serious
     - The offset was left as it is. The margin came back instead: the servo senses col's mean through an RF lowpass, so col no longer walks up under the carrier, and C1 of 7.8 pF lowers the carrier's swing on col (findings 20, 21 and 24).
     - carrier from the DC operating point with 20 mismatch samples at ff_cold (row vce_carrier_mismatch)
     - met: at most 1.251 V over the 20 samples (sample 9), 1.219 V without mismatch
   * - 16
     - A 100 ns supply ramp to 2.2 V puts conducting devices near vdd: 1.94 V on the output stage, 1.76 V on the core's eight-unit device and 2.20 V on the reference at tt, -40 C.
     - serious
     - Cascodes from the 0.85 vdd divider on the core's eight-unit device, the VBE/R device and the reference, and one on vdd for the stage-2 replica. The stage-2 base decoupling is split 10 pF to vdd and 7 pF to vss, in the start-up divider's ratio, so vb2 follows about 0.6 of a fast edge, and the divider is 1.2k and 2k (finding 23).
     - idle with a 100 ns ramp at 2.2 V, -40 and 85 C, every corner (row vce_fast_ramp)
     - met: at most 1.281 V (output stage, ff_cold, -40 C)
   * - 17
     - Below the servo's unity gain col looks inductive, and Cf turns that into a negative input conductance: mu of -1.10 at tt, below 1 from about 1.3 to 5.3 MHz.
     - serious
     - R_col, a 406 ohm rppd from col to vss in the drawn core, keeps col resistive wherever the servo is inductive. Cf and C1 were resized with it and the crossover left at 0.5 to 0.9 MHz.
     - sp from 100 kHz to 20 GHz, every corner (row mu_wide) and 20 mismatch samples at ff_cold (row mu_wide_mismatch); the sp bench also prints the least input resistance from 0.5 to 10 MHz
     - met: mu_wide at least 1.00003 at every corner and 1.00003 in every sample at ff_cold; the least input resistance from 0.5 to 10 MHz is 81 ohm (ff_cold) to 147 ohm (ss_hot)
   * - 18
     - The bias cell's three follower loops had no stability evidence.
     - serious
     - A loop-gain bench (bias_loops) that breaks each loop at its follower's gate in the whole amplifier. No circuit change was needed.
     - bias_loops, every corner (rows bias_reference_stability, bias_vbe_r_stability, bias_replica_stability)
     - met: at least 74.2, 68.0 and 58.6 deg
   * - 19
     - The array saturates while the load is held off, then col overshoots: settled at 4.17 us at ss_cold.
     - serious
     - The load is preset from a 1:20 replica of the load on four array units until about 1.3 us after the start flag falls, so it follows the array's current as the base comes up. The preset's pass gate has a 200 um NMOS, so vg follows the replica at 1.8 V, the replica's sink is 4.5 times ibias, and the servo's reference divider is 35k with 1 pF, so the release does not kick ref (fourth attempt; the earlier ones are in the failures log). With the bias repairs of findings 23 and 25 the array still sits saturated for 0.04 us at ss_cold, where the vb2 divider's release (finding 22) pulls e2, and col through C1, down as the array comes up.
     - function and idle, every corner (rows startup, function, vce, startup_saturation_us, startup_overshoot_v)
     - met: startup at most 3.97 us (ss_cold), startup_saturation_us 0.08 us at ss_cold and 0 at the other corners, startup_overshoot_v at most 0.125 V (ss_hot)

The cascodes, the stage-2 base decoupling to vdd and the stiffer start-up divider came in after this review. The third round of review read them: it found the cascodes sound and raised the divider and the decoupling as findings 22 and 23. Finding 23 is fixed, and finding 22 is open at 1.8 V (the failures log has the attempts).

Third round: the amplifier as built, and the plan's new sections
----------------------------------------------------------------

After the core was drawn and the model fitted, the whole amplifier was read again by reviewers who had no part in it, and the plan's new sections (the servo's third version, the modes, the whole amplifier drawn) were read against the as-built netlists. Some findings came from simulations of the sign-off netlist run outside the project, and the first trials of the servo's third version added findings 31 to 37. Results are from ``signoff run signoff/lna.toml`` in the fresh-clone CI run of 2026-12-25 15:13 UTC, with the core drawn and extracted, unless another run is named. The drawing of every block is not built yet, so finding 30 has no covering run. It stands in ``signoff/pending`` under lna_top and the four layout keys of the undrawn blocks. Findings 26 to 28 and 32 to 34 cite the same run, read from its bench folders.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 22 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - result
   * - 20
     - Under a steady 150 MHz carrier the servo's pair is hard-limited by col's swing and walks col's mean up: 1.518 V at ff_cold, -40 C, 2.2 V with a -35 dBm carrier, against 1.476 V after 100 ns.
     - serious
     - An RF lowpass (20k rhigh, 1 pF cap_cmim, corner near 6 MHz) ahead of the pair, so it senses col's mean. The carrier bench starts from the DC operating point and holds the carrier until col, the base and vg have settled, and refuses a run that has not.
     - carrier, every corner, at -35 and -30 dBm (rows vce_carrier, vce_carrier_30dbm) and its mismatch row
     - met: vce_carrier at most 1.219 V (ff_cold, -40 C) and vce_carrier_30dbm at most 1.376 V (ff_cold, -40 C), with col's mean within 1 mV of its value before the carrier; vce_carrier_mismatch at most 1.251 V
   * - 21
     - The low band compresses on col's swing, and the 12-period sweep reads it before the servo and base network settle: -12.9 dBm settled at tt against -10.4 dBm from 12 periods.
     - serious
     - C1 from 4.4 to 7.8 pF and Cf from 9.6 to 14.8 um, so Ctot grew by about 1.6 times with Rin held; the input coil went to 2.2 nH for the larger Miller term. A stepped-carrier bench reads the compression settled, with the -21 dBm step held 6 us and Gear integration.
     - compression, every corner (row op1db_150mhz); p1db records 0.15 to 2 GHz
     - met: op1db_150mhz -6.13 dBm at tt, -5.40 at ss_cold, -6.28 at ss_hot and -6.43 at ff_cold, every step settled; the 12-period sweep at 1 GHz gives at least -1.709 dBm (row op1db)
   * - 22
     - The vb2 start-up divider lets go in the wrong order: 1.799 V on stage 2 at ss, -40 C, bcs passives, 1.8 V.
     - serious
     - None kept. Both legs from one squared edge fixed the crossing on the circuit before R_col (1.354 V). On the present circuit the whole amplifier's DC operating point then fails in ngspice, also with the servo's preset taken out, so it stays out (three attempts in the failures log).
     - ``make crossings`` at ss, -40 C, bcs, at 1.8 and 2.2 V; no sign-off row, because signoff's ``at`` key cannot switch the passive and HBT libraries
     - open at 1.8 V and pending (vb2_release_order): ``make crossings`` of 2026-12-25 01:25 UTC on this circuit reads 1.779 V at 1.8 V and 1.379 V at 2.2 V, where the vce row is stated (met)
   * - 23
     - With the stage-2 base decoupling on vdd, a 2.2 to 1.8 V supply step in 10 ns leaves stage 2 near 1.6 V VCE and the step back saturates it.
     - serious
     - The 17 pF split 10 pF to vdd and 7 pF to vss, in the start-up divider's ratio, with the divider's top leg at 1.2k. A supply-step bench, started from the DC operating point, steps vdd 2.2 to 1.8 V in 10 ns and back with a -40 dBm tone at 1 GHz.
     - supply_step, every corner (rows vce_supply_step, supply_step_gain_recovery_us)
     - met: at most 1.304 V while conducting (output stage, ss_cold); the gain within 0.5 dB in the first 10 ns window after either edge at every corner
   * - 24
     - The array's VCE limit holds only for carriers below about -34 dBm.
     - serious
     - The mean-sensing servo (finding 20) and the larger collector capacitance (finding 21), with no clamp.
     - carrier at -30 dBm, every corner (row vce_carrier_30dbm)
     - met: at most 1.376 V (ff_cold, -40 C)
   * - 25
     - The start switch lifts vg only to a threshold below vdd, the stage-2 replica sits in soft saturation at ss_cold and 1.8 V, the VCE benches count conduction by VBE above 0.55 V, and CI stops on an externally managed Python.
     - minor
     - The start switch is replaced by the load preset (finding 19). Conduction is judged by current, above 1% of each group's settled current. CI installs into ``build/venv`` where pip is refused. The stage-2 replica's cascode is 600 um, so its VGS is lower.
     - function and idle (rows startup_saturation_us, vce); bias_loops, every corner (row bias_replica_headroom); the fresh-clone CI run on the distribution's Python
     - met: conduction by current and CI (this run took ``/usr/bin/python3`` and ``build/venv``); the replica keeps at least 0.450 V of VCE (ss_cold, 1.8 V)
   * - 26
     - A gain step at or after the array cannot raise the input intercept, because the array's VBE is the port voltage.
     - serious
     - lg switches a 7 dB pi attenuator (``lna_atten``) in at the pad, ahead of the input coupling, with the amplifier biased in both states; the section below says why not a bypass.
     - low_gain (rows gain_step, lg_match, lg_noise, lg_mu_wide, hg_nf_cost, hg_match_cost), gain_states_p1db (ip1db_rise), two_tone (iip3_transistors, iip3_rise) and compression in low gain (op1db_150mhz_lg), every corner
     - CI run of 2026-12-25 15:13 UTC: gain step at least 6.37 dB (ss_hot), input P1dB at 1 GHz raised by at least 6.42 dB, IIP3 by at least 6.28 dB, settled OP1dB at 150 MHz in low gain at least -6.31 dBm (ss_hot; ff_cold refused as unsettled, pending), S11 and S22 in low gain at most -9.10 dB, mu and mu' at least 1, all met; missed and pending: high gain loses 0.36 (ff_cold) to 0.80 dB (ss_hot) of noise figure to the attenuator (limit 0.3 dB, hg_nf_cost), and the low-gain noise figure reaches the step plus 2.54 dB (ss_hot, limit 2 dB, lg_noise); the match loses at most 0.23 dB; fresh-clone CI run of 2026-12-27 04:30 UTC (core's parallel devices merged): settled OP1dB at 150 MHz in low gain -6.12 (tt), -5.50 (ss_cold) and -6.31 dBm (ss_hot), ff_cold refused as unsettled at 2.53 mV (pending)
   * - 27
     - Power-down leaves 7 to 50 uA flowing through the cascode-gate divider, the start-up pull-up and floating follower gates.
     - serious
     - Each path switched or clamped by en: a header on the cascode divider, the start-up pull-up's gate on the late enable, x1, x2, k, vbb, vb2, sense and ibias clamped low, the mirror gates and y1 to y3 pulled to vdd.
     - enable at 2.2 V, -40 and 85 C, every corner (row pd_current)
     - CI run of 2026-12-25 15:13 UTC: met, at most 0.137 uA with en low (ss_hot, 85, 8 runs)
   * - 28
     - Stage 2 and the array conduct above 1.5 V VCE on en edges at 2.2 V.
     - serious
     - Stage 2's collector supply switched by a 3000 um PMOS header above Rc (Rc trimmed to 65 ohm), on only after its base bias is up and off first; col held low by R_col while off.
     - enable, en stepped 0-1-0 with 1 ns edges at 2.2 V, -40 and 85 C, every corner (row vce_enable); wake_settle_us and off_time_us at each corner's own supply
     - CI run of 2026-12-25 15:13 UTC: met at 2.2 V, at most 1.352 V while conducting (ff_cold, -40); settled within 3.44 us of en rising, current under 1% within 0.073 us of en falling. At ss_cold's own 1.8 V stage 2 reads 1.777 V on en rising, the vb2 release of finding 22 (pending as vb2_release_order, not a row)
   * - 29
     - A slower servo cannot follow the array's mean current, and a -27 dBm carrier that leaves lifts col by up to a volt for microseconds.
     - serious
     - The servo stays fast, and R_col bounds the step.
     - carrier cut at ff_cold and ss_cold, -40 C, 2.2 V (rows vce_carrier_cut, carrier_cut_recovery_us); mu_wide
     - met: VCE at most 1.179 V from three carrier periods after the cut (ff_cold), col back within 0.846 us (ff_cold)
   * - 30
     - Drawing every block fails LVS on ideal elements in the schematics.
     - serious
     - Wire and plate estimates move into an include used only while a block is a schematic.
     - each block's own configuration, not built yet
     - not built
   * - 31
     - Restoring the servo's crossover after R_col brings the negative input resistance back.
     - serious
     - The crossover is left at 0.5 to 0.9 MHz (Gm and the 34 pF unchanged), and R_col is 406 ohm (at most 450 ohm at wcs).
     - loop, every corner (row servo_stability); sp (rows mu_wide, mu_wide_mismatch, and the least input resistance from 0.5 to 10 MHz)
     - met: phase margin 71.2 to 74.2 deg with the crossover at 0.53 to 0.95 MHz; mu_wide met (finding 17)
   * - 32
     - Power-down with R_col leaves the load on, 5.7 mA at ff_cold.
     - serious
     - An sg13_hv PMOS from vdd to vg, on while en is low.
     - enable, every corner (row pd_current)
     - CI run of 2026-12-25 15:13 UTC: met, at most 0.137 uA with en low (ss_hot, 85)
   * - 33
     - On en falling col passes 1.5 V while the array still conducts.
     - serious
     - The load off first (vg at vdd within about 10 ns), the header next, the array's bias about 45 ns after en; R_col then holds col low.
     - enable at 2.2 V, every corner, ff_cold and ss_cold among them (row vce_enable)
     - CI run of 2026-12-25 15:13 UTC: met, at most 1.352 V while conducting over both edges (ff_cold, -40)
   * - 34
     - A bypass with the amplifier powered down cannot return to high gain within 1 us.
     - serious
     - lg acts through a switched attenuator at the port, with the amplifier biased in both states; the switch gates ramp over about 0.3 us so their charge moves col only some tens of mV.
     - lg_switch, lg stepped up and back under a -30 dBm tone at 1 GHz at 2.2 V, every corner (rows lg_switch_settle_us, vce_lg_switch)
     - CI run of 2026-12-25 15:13 UTC: met at every corner, settled within 0.56 us (ss_cold), col's excursion at most 82 mV, VCE at most 1.246 V
   * - 35
     - R_col placed at the top level would miss the loop bench, which copies the top level's wiring.
     - minor
     - R_col is in lna_core, and a test checks the loop bench's copy against ``cells/lna.spice`` but for the servo's input.
     - ``tests/test_loop_bench_wiring.py``; loop, every corner
     - test passed in the CI run's pytest; loop as in finding 31
   * - 36
     - The budget table was stale: R_col's current and the servo row.
     - minor
     - ``design/budget.py`` carries R_col, the preset's replica current and the new plate and coil sizes.
     - ``make budget`` (run once, not in CI); power row
     - budget 50.0 mW at typical, servo crossover 0.675 MHz; power 49.1 mW at tt, at most 54.3 mW over 20 mismatch samples
   * - 37
     - The ramp-started carrier bench refuses both carrier rows at ss_cold, and a pending reason was stale.
     - serious
     - The carrier bench starts from the DC operating point and refuses an operating point in the wrong state or a transient one. Every pending reason was rewritten from the runs of this circuit.
     - carrier rows at every corner; ``signoff/pending`` read against the CI run
     - met: every carrier row has a figure at every corner, ss_cold included; every line of the pending list was read against this run
   * - 38
     - The load preset's replica units pass 1.5 V while conducting on en edges.
     - serious
     - None yet: three cascode attempts.
     - rows vce_enable, vce_enable_sequence; ``tests/test_vce_groups.py``
     - missed: 1.683 V on en falling, 2.193 V after 80 ns (2.2 V, CI 2026-12-26 20:26 UTC)
   * - 39
     - An en-low pulse shorter than the release leaves the preset unarmed.
     - minor
     - Not built: power-down made atomic, or the preset re-armed on load_on rising.
     - enable with 20, 100 and 1000 ns pulses, saturation and overshoot printed, not built (``signoff/pending``: enable_pulse_preset)
     - not built; the enable_sequence bench's 50, 80 and 150 ns pulses read VCE only
   * - 40
     - High gain passes 1.5 V of VCE below its input compression, and no row says where lg must take over.
     - serious
     - The datasheet names -30 dBm at 150 MHz as the strongest high-gain carrier shown within 1.5 V. The low-gain carrier row at -24 dBm is not built.
     - carrier rows (vce_carrier_30dbm); low-gain carrier row not built (``signoff/pending``: vce_carrier_lg)
     - vce_carrier_30dbm met, at most 1.376 V (ff_cold, -40 C); the datasheet names the level
   * - 41
     - The thick-oxide series switch costs high gain more noise than its on-resistance.
     - serious
     - Not built: a thin-oxide series switch on a gate rail of about 1.07 V.
     - low_gain at every corner (rows hg_nf_cost, lg_noise)
     - missed: hg_nf_cost 0.36 (ff_cold) to 0.80 dB (ss_hot), lg_noise 2.54 dB (ss_hot); pending
   * - 42
     - CI is at two thirds of its limit before the other blocks are drawn.
     - serious
     - Partly built: the slowest runs first, the enable sequence's steps capped at 10 ns, KLU at 85 C in the sp, low_gain and model benches, the core simulated with its parallel devices merged (load in two instances, array in 16 of five units). Holds not cut.
     - the fresh-clone CI time, at most 45 minutes (``signoff/pending``: ci_time)
     - missed: the fresh-clone CI run of 2026-12-27 04:30 UTC took 66 minutes in all, 3577 s in its spec phase; pending
   * - 43
     - A 1.2 V gate supply leaves the thin oxide no margin.
     - serious
     - Not built: a rail of about 1.07 V from VBE and a PTAT drop, with a thin-oxide stress row.
     - not built (``signoff/pending``: thin_oxide_switch)
     - not built
   * - 44
     - The pad is DC-coupled to the attenuator, while the port tables called rfin AC-coupled.
     - serious
     - The port tables now say that rfin reaches the attenuator's switches at DC. The DC window, or a DC block at the pad, is not built.
     - not built (``signoff/pending``: rfin_dc_window)
     - not built
   * - 45
     - The thin-oxide switch alone leaves lg_noise and the high-gain noise without margin.
     - serious
     - Not built: the coil retuned, thin-oxide shunt switches on the same rail.
     - low_gain at every corner, with the thin-oxide switch (``signoff/pending``: thin_oxide_switch)
     - not built
   * - 46
     - The switch's driver on a 1.2 V rail is too weak.
     - minor
     - Not built: every driver sg13_hv, with a stronger pull-up on the rail.
     - lg_switch at ss_cold and ss_hot, with the thin-oxide switch (``signoff/pending``: thin_oxide_switch)
     - not built
   * - 47
     - MOS fingers wider than the cards are fitted for (10 um a finger).
     - serious
     - Not built: every MOS at most 10 um a finger, and a test that fails on a wider one.
     - not built (``signoff/pending``: mos_finger_width)
     - not built

The low-gain state: attenuator or bypass
----------------------------------------

Finding 26 leaves two ways to raise the input intercept: a switched attenuator ahead of the input coupling, or a matched bypass from rfin to rfout with the amplifier powered down through en. We worked both by hand before building either.

The bypass is the better amplifier in high gain. Its switch is off there, so it adds only its off capacitance at both pads, about 0.3 pF a side for a 700 um sg13_hv NMOS, which the input coil and the output's pi section can absorb, and no series resistance. In low gain it passes the signal with about 0.5 dB of loss, so the step is some 17 dB and the intercept becomes the switch's own. It fails on the way back. The array's base recharges through R_B (1.97 kohm) into the 127 pF coupling, 0.25 us a time constant, and reaching 2 mV of its VBE takes about six of them. The servo then slews the load's gate about 1.2 V at 1.8 V/us. That is about 2.2 us in all (finding 34), against the 1 us that a change of state may take.

The attenuator keeps the amplifier biased in both states, so a change of state moves only the switches. It costs high gain its series switch. By on-resistance alone that is about 0.25 dB of noise figure for 1.5 mm at ss_hot. In the PDK's model the on switch also loses signal to the substrate through its channel and junctions, and that loss grows with frequency. Between 50 ohm ports no width from 700 to 2000 um dissipates less than 0.38 dB at 2.15 GHz at tt. We chose the attenuator, because it meets the 1 us change (0.50 us at tt and 2.2 V, lg_switch bench) and the bypass cannot, and we carry its noise cost as a miss. High gain loses 0.36 to 0.80 dB of largest noise figure against the same amplifier without the attenuator (hg_nf_cost, limit 0.3 dB), and at ss_hot the low-gain noise figure then sits 2.5 dB above the step (lg_noise, limit 2 dB). Both are in ``signoff/pending`` with three recorded attempts in the failures log.
