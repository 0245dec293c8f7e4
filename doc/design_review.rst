.. ---------------------------------------------------------------------------
.. design_review.rst : faults found in the plan and where they are tested
.. ---------------------------------------------------------------------------

===========================
Design review of the plan
===========================

1 Scope
=======

The plan was reviewed before design work by readers who took no part in it and worked from the
specification and the plan alone. Each finding below came with a failing case. The table keeps the
case, its severity, the change made to the plan and the test or run that now covers it. A second
reading of the plan later added the cases S1 and S2. The second review, made after the first
channel ran at typical, gave the cases D1 to D7, C1 to C8 and P1 of section 3, to which later
readings of the benches and the datasheet added N1 and N2.

2 Findings
==========

The table lists every finding that held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the rectifier's quiescent current sized by the 6 Ib rule alone, DET at -4 dBm lands near
       1.3 V, above the ramp and the comparator range.
     - serious
     - A pedestal current I_P into R_f sets V_P near 0.1 V, the rectifier quiescent term stays under
       20 mV and V_R0 tracks V_P through the same resistor type.
     - own rows pedestal and pedestal_mismatch (acc.pedestal_mv within 2 to 18 mV at every corner and
       in the five-sample run), and the accuracy rows, which fail if DET leaves the converter's range
   * - R2
     - A 7 GHz pole at node X needs C_X under 3 fF within the current budget. The real pole is
       0.5 to 2 GHz and the charge lost at each crossing is a level-dependent gain error.
     - serious
     - Class A is sized for -4 dBm, C_X is held to 12 fF, the 6 Ib rule holds at the worst corner and
       the core's own error before quantisation is measured.
     - own rows core_cx and core_error of the second review (D1), and the locked accuracy rows
   * - R3
     - Start-of-step decoding and 2 % segment ratios push the quantisation and ratio error past 1 dB.
     - serious
     - Codes decode at mid-step, the pedestal is held to 2 to 18 mV and the ramp units are cascoded in
       one common-centroid array for 2 +- 0.5 % ratios.
     - rows accuracy and accuracy_mismatch (acc.err_db, mid-step decode and three-reading law on the
       transistor converter), the segment ratio row in mismatch (C1), and the unit tests of the decode
   * - R4
     - A 4-clock reset through a resistive V_R0 leaves tens of LSB on C_R at the next conversion.
     - serious
     - 8 reset clocks and (R_R0 + R_on) C_R at most 30 ns.
     - own rows code_repeat (top.dcode) and reset_residual (top.reset_residual_u at most 0.1 U)
   * - R5
     - An IBIAS pin shunted to VSS in sleep draws the SoC's 10 uA.
     - serious
     - The IBIAS pin is opened by a series switch in sleep, so the SoC source collapses.
     - bench sleep, which feeds IBIAS from a PMOS mirror on VDD and counts its current
   * - R6
     - Three conversions of a 2.4 GHz whole-circuit ripple run exceed the CI time.
     - serious
     - The ripple bench runs one clean and several rippled first conversions as separate runs, and the
       CPU time per simulated microsecond is recorded from the first typical top run.
     - bench ripple; figure cpu_s_per_us of bench top; table of RF runs in the README
   * - R7
     - A trip already present in the reset, or in counts 126 and 127, is misread as full scale.
     - serious
     - CMP is sampled in the last reset clock (high gives code 0), only a rising edge counts, and the
       window is 130 clocks.
     - row logic_bench (rtl.failures), which runs the Icarus bench on the RTL and on the Yosys mapping
       that ngspice simulates (underflow, counts 126 and 127, overflow)
   * - R8
     - 0 dBm cannot fit the code range at ss, so room for 0 dBm was a false claim.
     - minor
     - The claim is dropped and the wide-range row is a stretch row.
     - bench acc, figure err_wide_db (stretch row)
   * - S1
     - VALID comes from the counter, so the wake time reads 5.9 us whatever the analog does, and one of
       the two codes of the top run was held to no limit. A comparator that recovers late in the
       reset would read code 0 in every later conversion with both rows passing.
     - serious
     - t_valid_us is the time of the first code within 1 dB, and a run with none gives the next
       conversion's time, which fails. CMP must fall within six clocks of the reset that follows a
       full ramp (forced conversions with no RF).
     - rows main_typical, main_corners and wake_time (top.err_db, top.t_valid_us), own rows
       comp_recovery and code_repeat
   * - S2
     - The rippled runs put the supply level, never a supply edge, at the trip. An edge a few ns before
       the clock edge ahead of the trip can move VIN against RAMP for a few ns and trip early.
     - serious
     - The ripple bench adds a rising-edge and a falling-edge run with the supply edge 3 ns before the
       clock edge that precedes the clean trip, and reports the largest movement of all runs.
     - bench ripple, figures dcode_rise_before_edge, dcode_fall_before_edge and dcode_lsb

3 Second review
===============

The second review read the first channel's own netlists and runs. Each case below is covered by a
row that the sign-off judges at every corner (and in the five-sample run where the row says so),
or by the recorded run named. Whether a row is met today is in ``signoff/pending`` and the README.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The crossing charge in C_X sets the core error, and a straight line reads -24 dBm 2 to 3 dB high.
     - serious
     - Three-reading calibration, C_X at most 16 fF and g_X at most 60 uS.
     - own rows core_cx, core_gx and core_error (core bench), and accuracy (acc.core_err_db and err_db)
   * - D2
     - The stacked Vtn + Vtp replica starves the pfet common-gate device at ss (Ib about 0.3 uA).
     - serious
     - One nfet and one pfet replica, each referred to the X level.
     - own rows core_ib_min, core_ib_max and their mismatch rows (core.ib_min_ua, core.ib_max_ua)
   * - D3
     - DC left on X is several times Ib.
     - serious
     - DC source sized for the least load on X, fed from the tail's reference with matched drains.
     - own rows core_dc_x and core_dc_x_mismatch (core.dc_x_per_ib at most 1)
   * - D4
     - No headroom at ss: source units in triode, k falls to 0.79 V/V, ripple moves the code 53 LSB.
     - serious
     - X near 0.95 V at ss, 50 mV of saturation margin on every device with the -4 dBm peaks.
     - own row core_saturation (core.sat_margin_mv), locked rows supply_ripple and psrr_stretch
   * - D5
     - Raising G alone cannot reach F = 10.
     - serious
     - F stops binding under the three-reading law and is budgeted at 2.4 at ff.
     - own row core_f_ratio (core.f_ratio)
   * - D6
     - A complementary current-reuse stage does not fit 1.62 V.
     - serious
     - The nfet stage with a cascode onto X is kept.
     - own row core_saturation at ss_1v62_m20C, which that stage would fail
   * - D7
     - A straight line cannot read a soft low end, and the V-I stage loses gain with level.
     - serious
     - Law x = x0 + b(sqrt(A^2 + c^2) - c) per part, gain flat within 3 %.
     - unit tests of the law (tests/cal), own row core_flatness (core.flatness_pct), rows accuracy,
       accuracy_mismatch and main_typical through the law
   * - C1
     - Segment ratios miss 2 +- 0.5 % in mismatch, and no row checks them.
     - serious
     - Four times the unit area, A and B split about the centroid, a row with samples.
     - own rows ramp_ratio and ramp_ratio_mismatch (conv_ramp.ratio_dev_pct)
   * - C2
     - The comparator's delay is 3 to 4 times its budget, and the ramp came from a voltage source.
     - serious
     - Delay at most 5 ns at both slopes with the ramp driven as a current into C_R, common mode rows.
     - own rows comp_delay_slow, comp_delay_fast and comp_common_mode (conv_comp)
   * - C3
     - The pedestal window is checked nowhere, and R_f and R_R0 share no segment.
     - serious
     - Row on the pedestal at every corner and sample, R_f and R_R0 from one res_high_po segment.
     - own rows pedestal and pedestal_mismatch (acc.pedestal_mv), reset_level and
       reset_level_mismatch (conv_ramp.vp_vr0_mv)
   * - C4
     - The test current is partly an unnamed allowance, averaged over a short window.
     - serious
     - Average over a whole conversion, the logic's share named an allowance.
     - locked row test_current (idd.i_ma, which prints analog_ma and logic_allowance_ma)
   * - C5
     - The logic that ngspice runs is never checked against the RTL, and five inputs enter ideal bridges.
     - serious
     - The Icarus bench also runs on Yosys's mapped netlist, and hd cells stand on every input.
     - row logic_bench (rtl.failures counts both runs); the unit tests of the mapping in tests/flow
   * - C6
     - code_repeat cannot show the reset budget.
     - serious
     - Row on RAMP at the end of the reset, second conversion against the first, at most 0.1 U.
     - own rows reset_residual (top.reset_residual_u) and ramp_reset_residual (conv_ramp.reset_u)
   * - C7
     - Pending list and review table overstate coverage; the replica loops have no stability row.
     - serious
     - Locked rows loop_stability and startup, every missed budget in pending, judged coverage.
     - locked rows loop_stability (loops.pm_deg) and startup (startup.t_bias_us); this table
   * - C8
     - No converter budget is run at its binding corner, and the block decks fix tt.
     - serious
     - Block benches through the sign-off's corner, own rows at every corner.
     - own rows ramp_step, ramp_leakage, ramp_reset_tau, tmux_leakage and tmux_ron at every corner
   * - P1
     - The sign-off takes 36 minutes and single runs up to 19.
     - serious
     - m=N mult=N on plain copies, KLU, one RF conversion in top, clean and rippled runs stopped at
       the trip, one ngspice process per bench, no bypass (which also falsified the ramp).
     - CPU table of the README, from the CI run that it names
   * - N1
     - At 40 ps the core runs read DET up to 2.8 mV (2.7 code steps) low.
     - serious
     - Core runs at 10 ps, reltol 1e-4. Whole-monitor runs stay at 40 ps, calibrated at 40 ps.
     - own row rf_step
   * - N2
     - The datasheet held single conversions to 1 dB, whatever the supply, temperature or ATEST load.
     - serious
     - 1 dB claimed for the settled transfer alone. Median codes, and calibration repeated per supply,
       temperature and ATEST load.
     - datasheet text only
