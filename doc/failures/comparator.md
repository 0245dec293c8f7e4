# comp2: slow-slope delay, offset and bench time

## 1 Design

comp2 is an lvt pfet pair with res_high_po loads, a standard pfet pair with an nfet mirror, a
current-limited stage with a cascode, two inverters (the first of lvt devices) and the kit's hd
inverter. Every stage is biased from copies of the 5 µA IREF diode: 25 µA for the first tail and
30 µA for the second. The current-limited stage draws nothing until the trip, because OUT idles low. An
hvt header opens the supply of the lvt inverter's pfet while PD_N is low, because that pfet alone
leaks 0.4 µA at ff and 85 °C, and the comparator then draws 2.3 nA asleep there. The table below
gives how far each node lags the ramp at ss_1v62_m20C on the first-segment slope, from the time that
RAMP passes VIN by the static offset to the time that the node reaches its own level at the static
trip point.

| Node | Stage | Lag at ss (ns) |
|---|---|---|
| A less B | first stage, gain about 3 | 0.9 |
| OUT | second stage | 2.4 |
| N1 | current-limited stage | 3.9 |
| X1 | lvt inverter | 4.1 |
| X2 | second inverter | 4.3 |
| CMP | hd inverter | 4.5 |

## 2 Results

The conv_comp bench gives the figures below on the schematic, with ramp_gen charging C_R and the
comparator fed through tmux. The offset sigma comes from the five fixed-seed samples at tt, whose
offsets are 1.41, 7.76, -3.37, -2.55 and -1.49 mV.

| Figure | tt | ss_1v62_m20C | ff_1v98_85C | Limit |
|---|---|---|---|---|
| delay_slow_ns | 3.95 | 4.48 | 3.55 | at most 5 |
| delay_fast_ns | 3.11 | 3.48 | 2.84 | at most 5 |
| trips (modes) | 3 | 3 | 3 | at least 3 |
| offset_mv, nominal | 0.46 | 0.27 | 0.92 | |
| offset sigma, five samples (mV) | 4.52 | | | at most 3 |
| i_comp_ua | 53.7 | 50.5 | 56.9 | at most 60 |

The offset row is missed (section 5). A maximum step of 0.2 ns read the slow-slope delay 0.05 ns
short at ss against 0.1 and 0.02 ns, so the bench runs at 0.1 ns. The comparator's load on RAMP is
that of the first cut, and conv_ramp reads the same step, ratios and reset residual as before
(U of 1.061, 0.928 and 1.215 mV, reset residual 0.092 U at ss, worst ratio deviation 0.24 % at ff).

## 3 Bench run time

The bench took about 12 CPU-minutes at tt, more at ss, and never finished within its 10-minute
time-out in the whole sign-off run. Most of it was the 1500-point DC sweep of each run. Under the
sign-off's HSPICE compatibility mode ngspice fell back to gmin stepping at nearly every point of
a sweep of this deck (about 40 s of CPU for 300 points), while the same sweep converged directly
in the default mode. The static offset is now found by bisection, 16 steps of one operating point
each over 30 mV about VIN, which resolves it to 0.5 µV (0.02 ns at the first-segment slope). The
transient holds the ramp in reset 10 mV under the trip point found by the search, opens the reset
after 60 ns, and stops once CMP has risen to 80 % of VDD. A whole corner takes 27 to 40 s of CPU
with two ngspice processes on a loaded machine, and the five-sample run about 145 s.

## 4 Slow-slope delay

The first cut tripped 7.9, 9.7 and 7.3 ns after RAMP passed VIN at tt, ss and ff. The attempts
below were run on this bench. The delays of the first four rows were taken with a 0.2 ns step,
which reads about 0.05 ns short.

| Attempt | Change | tt, ss, ff slow-slope delay (ns) |
|---|---|---|
| 1 | W 1 L 0.25 pull-up in the current-limited stage in place of a W 10 L 1 bias copy | 5.48, 7.44, not run |
| 2 | attempt 1 with a cascode on the stage's nfet, gated from VDD | 5.24, 6.83, 4.84 |
| 3 | attempt 2 with an lvt inverter pair ahead of the hd inverter | 5.00, 5.40, 4.84 |
| 4 | attempt 3 with a W 40 L 1.5 pair, an L 0.2 mirror and 35 µA in the second stage | 4.24, 4.78, 3.69 |
| 5 | present cut: W 20 L 1 pair, W 8 L 0.35 second stage, L 0.2 mirror, 25 µA first tail | 3.95, 4.48, 3.55 |

By hand estimate the bias copy in the current-limited stage put about 7 fF on N1, and the stage's
nfet added about 8 fF of Miller capacitance to OUT. At 1.62 V and -20 °C the hd inverter switches
with both devices in weak inversion, and took 2 ns to follow N1. A larger hd inverter (inv_2) gave
no gain at ss. The nfet mirror's length sets OUT's impedance, so it trades delay against offset
directly (section 5).

## 5 Offset

The kit's threshold mismatch is 10.89 mV·µm for pfet_01v8_lvt, 5.856 mV·µm for pfet_01v8 and
3.356 mV·µm for nfet_01v8. The table below gives each pair's share of the present cut's offset
sigma at tt, from the sensitivity of the trip point to a 1 mV step on each gate and the kit's
mismatch coefficients. The first cut's estimate was 5.6 mV, and it read 4.75 mV over the five
samples.

| Pair | Size | Threshold sigma each (mV) | Offset sigma (mV) |
|---|---|---|---|
| xin1, xin2 | lvt W 20 L 1 | 2.44 | 3.45 |
| xp1, xp2 | W 8 L 0.35 | 3.50 | 1.68 |
| xn1, xn2 | W 1.5 L 0.2 | 6.13 | 3.0 |
| all | | | 4.9 |

The input pair alone exceeds the 3 mV limit, so the row needs about 90 µm² of lvt gate a side.
That pair adds about 85 fF to RAMP, and the ramp's own rows then move. The attempts below were run
on this bench and on conv_ramp.

| Attempt | Change | Result |
|---|---|---|
| 1 | W 40 L 1.5 pair, W 6 L 1 second stage, W 1 L 2 mirror | 2.3 mV estimated, slow-slope delay 13.2 ns at ss |
| 2 | a second resistively loaded stage ahead of the mirror stage | 3.0 mV estimated, 7.6 ns at ss |
| 3 | L 0.5 mirror, res_high_po from OUT to D setting the gain | 3.5 mV estimated, 7.9 mV systematic, 12.0 ns at ss |
| 4 | present cut with a W 60 L 1.5 pair | 2.89 mV over the five samples, 4.39, 4.91 and 3.96 ns, but U 1.019, 0.892 and 1.164 mV, reset residual 0.126 U at ss and ratio deviation 0.49 % at ff in conv_ramp |
| 5 | attempt 4 with C_R drawn 31.4 µm square (ramp_gen copy outside the project) | U 0.923 mV and reset residual 0.096 U at ss, but ratio deviation 0.62 % at ff (0.52 % with a 20 µA first tail) |

The W 60 pair's gate capacitance changes with the ramp level at ff, where the RAMP device carries
the whole tail current with A near 0.47 V, and it bends the segment ratios. Meeting the offset row
therefore needs a joint change of the comparator and the ramp, which is a plan decision.

## 6 Bias start-up

The start-up row read 2.66 to 3.94 µs with the comparator's IREF diode as the slowest bias. The
diode itself settles within 0.3 µs of TM. The W 10 L 1 bias copy that fed the current-limited stage
coupled N1's full swing into IREF through its drain overlap at each trip and moved the diode's
current by up to 3 %, so every trip in a conversion restarted the settling time. With the W 2
L 0.25 pull-up the diode settles 0.28 µs after TM at tt and 0.31 µs at ss. The startup bench then
reads 1.81 and 2.25 µs, set by the core's rectifier, with the ramp's reference next at 1.50 and
1.53 µs. Those runs used the schematic of every block, because the drawn core no longer matched its
schematic.
