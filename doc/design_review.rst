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
reading of the plan later added the cases S1 and S2.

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
     - bench acc (DET table per power, printed at every corner); bias_gen and rms_filt sizing notes
   * - R2
     - A 7 GHz pole at node X needs C_X under 3 fF within the current budget. The real pole is
       0.5 to 2 GHz and the charge lost at each crossing is a level-dependent gain error.
     - serious
     - Class A is sized for -4 dBm, C_X is held to 12 fF, the 6 Ib rule holds at the worst corner and
       the core's own error before quantisation is measured.
     - bench acc, figure core_err_db at every corner
   * - R3
     - Start-of-step decoding and 2 % segment ratios push the quantisation and ratio error past 1 dB.
     - serious
     - Codes decode at mid-step, the pedestal is held to 2 to 18 mV and the ramp units are cascoded in
       one common-centroid array for 2 +- 0.5 % ratios.
     - cal unit tests (mid-step decode), bench acc (err_db), ramp_gen block bench (segment ratios)
   * - R4
     - A 4-clock reset through a resistive V_R0 leaves tens of LSB on C_R at the next conversion.
     - serious
     - 8 reset clocks and (R_R0 + R_on) C_R at most 30 ns.
     - bench top, figure dcode (difference of the first two codes), own row code_repeat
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
     - Icarus bench of rms_ctrl (underflow, counts 126 and 127, overflow)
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
     - err_db is the larger error of the two codes, t_valid_us is the time of the first code within
       1 dB, and CMP must fall within six clocks of the reset.
     - bench top, figures err_db, t_valid_us and cmp_recover_ns; own rows comp_recovery and
       code_repeat
   * - S2
     - The rippled runs put the supply level, never a supply edge, at the trip. An edge a few ns before
       the clock edge ahead of the trip can move VIN against RAMP for a few ns and trip early.
     - serious
     - The ripple bench adds a rising-edge and a falling-edge run with the supply edge 3 ns before the
       clock edge that precedes the clean trip, and reports the largest movement of all runs.
     - bench ripple, figures dcode_rise_before_edge, dcode_fall_before_edge and dcode_lsb
