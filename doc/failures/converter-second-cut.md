# Converter second cut: ramp and comparator

## 1 Design

The second cut changes ramp_gen and comp2 together, because the comparator's input pair is part
of the ramp capacitance. The comparator's input pair is an lvt pfet pair of W 60 L 1.5 (90 µm² a
side against 20 µm² in the first cut), which adds about 85 fF to RAMP. The ramp gives that back in
C_R, which is drawn 30.9 µm square, and in a junction trim of nine off nfets (W 5 L 0.5) on RAMP.
The ramp's reference is one W 4 L 4 pfet in parallel with three hvt W 1 L 2.25 pfets in place of
13 unit halves. The unit array, the steering, the reset switch and the ports are unchanged, and
bias_gen is unchanged.

## 2 Results

The table below gives the block benches on the schematic at the three corners, with the
comparator and bias_gen on the ramp and tmux ahead of the comparator.

| Row | Figure | tt | ss_1v62_m20C | ff_1v98_85C | Limit |
|---|---|---|---|---|---|
| ramp_step | u_mv | 1.0696 | 0.9729 | 1.1653 | 0.952 to 1.192 |
| ramp_ratio | ratio_dev_pct | 0.201 | 0.150 | 0.415 | at most 0.5 |
| ramp_wake | wake_pct | 0.00004 | 0.00001 | 0.0003 | at most 0.5 |
| ramp_reset_tau | tau_ns | 22.68 | 27.57 | 18.32 | at most 30 |
| ramp_reset_residual | reset_u | 0.013 | 0.085 | 0.002 | at most 0.1 |
| ramp_leakage | leak_pct | 0.029 | 0.028 | 0.230 | at most 1 |
| ramp_current | i_ramp_ua | 3.77 | 3.74 | 3.76 | at most 5 |
| reset_level | vp_vr0_mv | 9.20 | 9.88 | 8.35 | 7 to 13 |
| bias_current | i_bias_ua | 30.8 | 30.2 | 31.2 | at most 50 |
| comp_delay_slow | delay_slow_ns | 4.38 | 4.88 | 4.02 | at most 5 |
| comp_delay_fast | delay_fast_ns | 3.55 | 3.90 | 3.28 | at most 5 |
| comp_common_mode | trips | 3 | 3 | 3 | at least 3 |
| comp_current | i_comp_ua | 53.8 | 50.6 | 56.9 | at most 60 |

The five fixed-seed mismatch samples at tt give the figures below.

| Sample | 1 | 2 | 3 | 4 | 5 | Limit |
|---|---|---|---|---|---|---|
| ratio_dev_pct | 0.913 | 0.896 | 0.900 | 0.729 | 1.652 | at most 0.5 in each |
| vp_vr0_mv | 11.30 | 10.79 | 10.05 | 10.52 | 7.50 | 7 to 13 in each |
| offset_mv at 0.09 V | -3.18 | 2.10 | -1.49 | 13.34 | -4.17 | sigma at most 3 |

The offset sigma of the five samples is 7.13 mV, so comp_offset and ramp_ratio_mismatch are
missed (sections 5 and 6). The startup bench from every node at zero gives the following
settling times of the ramp's reference diode after TM, which is the channel's slowest bias at tt
and ff.

| Corner | Ramp reference (µs) | Slowest of the channel (µs) |
|---|---|---|
| tt | 1.19 | 1.19, the ramp |
| ss_1v62_m20C | 1.22 | 1.41, the core's rectifier |
| ff_1v98_85C | 1.19 | 1.19, the ramp |

The first cut's reference settled at 1.50 µs at tt and 1.53 µs at ss.

## 3 Ramp step across corners

U is I_unit·T/C. In the first cut the ramp's capacitance (C_R with the junctions and the
comparator input) rose 11.8 % at ss_1v62_m20C and fell 11.1 % at ff_1v98_85C, so even a unit
current with no corner dependence would have left U at 0.949 and 1.194 mV from 1.061 mV at tt,
outside the row at both ends. The unit current
must therefore rise at ss and fall at ff. An hvt pfet in weak inversion beside the reference
diode takes a share of the 2 µA that grows with temperature and with the fast corner, and the
unit stacks, which mirror only the standard device's part, then carry less current when hot and
fast. The table below gives the unit current from an operating point of ramp_gen and bias_gen
with RAMP at 0.4 V.

| Reference | Unit at tt (nA) | ss/tt | ff/tt |
|---|---|---|---|
| 13 unit halves W 1 L 10 (first cut) | 73.4 | 0.977 | 1.018 |
| 8 halves and three hvt W 1 L 3.25 | 74.1 | 1.023 | 0.979 |
| W 4 L 4 and three hvt W 1 L 2.25 (present) | 73.6 | 1.014 | 0.973 |

The small W 4 L 4 device replaces 80 µm² of gate with 16 µm². Its own mismatch moves U in each
part but not the segment ratios, and it is small beside the spread of U that bias_gen already
gives (σ 3.1 % over the five samples).

## 4 Segment ratio at ff

The W 60 pair is saturated over the whole ramp (0.30 V of VSD against a 0.17 V saturation voltage
at ff with RAMP at 0.05 V). The last segment ratio at ff still fell from 1.9952 with the W 20 pair
to 1.9895 (0.52 %) with the W 60 pair and C_R drawn 31.4 µm square. The likely cause is the top
of the ramp at ff, which comes within about 0.14 V of VIN (0.85 V in the testbench). The tail
current then starts to move to the VIN side, TAIL stops following RAMP, and less of the pair's
gate capacitance is bootstrapped. The junction trim on RAMP falls from 36 to
30 fF as RAMP rises from 0.1 to 0.7 V at ff and brings the worst ratio to 0.41 %. A larger reset
switch (W 10 L 0.35) also helped the ratio (0.44 %) but raised the residual at ss to 0.134 U.

## 5 comp_offset

The offset sigma estimated from the sensitivity of the trip point to each gate and the kit's
threshold mismatch is 3.52 mV at tt, against 4.9 mV for the first cut. The input pair now gives
1.62 mV, the second-stage pfet pair 1.50 mV and the nfet mirror (W 1.5 L 0.2) 2.73 mV. Sample 4
reads 13.3 mV, 3.8 times the estimated sigma, so five samples resolve the sigma poorly. Every change that shrinks the
second stage's share slowed the comparator at ss, where the slow-slope delay is 4.88 ns against
5 ns. The table below gives the attempts, each on the W 60 pair.

| Attempt | Change | Estimated sigma (mV) | Slow-slope delay at ss (ns) |
|---|---|---|---|
| 1 | nfet mirror W 3 L 0.4 | 2.66 | 6.05 |
| 2 | nfet mirror W 3 L 0.4, second-stage pair W 16 L 0.35 | 2.30 | 7.44 |
| 3 | nfet mirror W 0.75 L 0.4 | 2.70 | 5.66 |
| 4 | first-stage loads L 75, nfet mirror W 2 L 0.3 | 2.59 | 5.84 |
| 5 | first-stage loads L 90 with 4 µA nfet sinks on A and B | 2.87 | 5.48 |

The row therefore needs a faster second stage within the 60 µA budget (the current at ff is
56.9 µA), for example a regenerative output stage after the nfet mirror, so that the mirror can be
made four times larger.

## 6 ramp_ratio_mismatch

A unit's current spread is gm/ID times the threshold sigma, 5.856 mV·µm over the root of its gate
area, and the first ratio sees √2 of it. Holding 0.5 % in five samples needs about 0.15 % per
unit, which at gm/ID 4 is about 250 µm² of gate per unit. At 74 nA, gm/ID 4 needs a W/L of
about 1/100, so such a unit is about W 1.6 L 160. At ss the unit's VSG is then 1.56 V at 1.62 V,
which leaves the bias_gen sink in triode. The sixteen units' gate is also the reference line's
load, and that line settles with its own C/gm after the wake. The table below gives the attempts.

| Attempt | Units and reference | Worst ratio deviation, five samples at tt | Start-up of the reference at tt |
|---|---|---|---|
| 1 | W 1, two L 10 in series, present reference | 0.73 to 1.65 % | 1.19 µs |
| 2 | four such stacks in parallel per unit, reference four times larger | 25 to 50 %, the line still settling in the first conversion (wake 29 %) | 3.28 µs |
| 3 | W 1, four L 20 in series, 26 whole stacks as reference (Converter blocks: failure notes, section 7) | not run | bias line still slewing 1.75 µs after PD_N |

Larger units therefore need an active driver on the reference line, a larger unit current with a
lower R_R0 (bias_gen, and the V_R0 branch then exceeds the bias current budget), or a longer wake,
which the logic sets. The row stays open with its best figure, 0.73 to 1.65 %.
