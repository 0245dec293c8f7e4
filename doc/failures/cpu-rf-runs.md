# Benches: CPU time of the whole-channel RF runs

The whole-channel runs with the 2.4 GHz tone took 88 to 120 s of ngspice time per simulated
microsecond at tt after the parallel copies were merged with `m=N mult=N` and KLU was set (top at
-24, -14 and -4 dBm, schematic), so one 6 us top run took 9 to 12 minutes against the 6 minutes
that a run may take. The step is held by the truncation error near 40 ps, not by the step limit: a
50 ps limit gave the same number of time points with twice the rejected ones.

Short runs of the same deck (1.2 us at -4 dBm, tt, run side by side on a loaded machine) located
the time.

| Variant | ngspice time for 1.2 us |
|---|---|
| as first run, 40 ps | 125 s |
| latent devices bypassed (`bypass=1`) | 90 s |
| bypass, ramp_gen replaced by its capacitor | 53 s, against 122 s for the bypass run beside it |
| bypass, drawn core as extracted (214 separate fingers) | about 2.2 times the schematic run |
| bypass, drawn core with its parallel fingers merged | 81 s, against 85 s for the schematic run beside it |

The cause was the converter's current DAC. Its 16 unit stacks, each a separate three-device
instance, carry current onto the moving RAMP node at every step, so bypass cannot skip them, and
ramp_gen held 118 of the channel's 210 MOS instances. The units of one group are switched together,
so each group is now one stack of `m=N mult=N` devices, which draws the group's mean mismatch as the
separate units did (conv_ramp at tt printed the same U, ratios and reset figures before and after).
The drawn core is simulated from Magic's extraction with its parallel fingers merged by
`layout/merge.py`, which keeps every extracted capacitor. Every channel run skips latent devices,
which moved DET by under 0.2 % in the measurements recorded in the tool notes.

In the first whole run with the repaired core the sign-off took 56 minutes. The ripple bench at
tt and ss did not finish within its 40-minute time-out, because the sign-off ran up to 18 ngspice
processes on 8 cores, and its time-out was raised to 60 minutes (those of top, acc and idd, whose
longest runs took 25, 20 and 16 minutes, were raised with it). The comparator bench (conv_comp)
runs six transients a corner at about 4 CPU-minutes each at tt and over 10 at ss_1v62_m20C, so it
cannot finish within its 10-minute time-out and its rows stay open. The remedy is the same as
above: fewer RF microseconds, and a comparator bench that needs fewer and shorter runs.

## Second whole run

Three changes brought the sign-off step from 56 minutes to 19 (1144 s, whole `.ci/run` 20 minutes
27 seconds). Every bench now runs one ngspice process at a time, because the sign-off already runs
one bench per core and two processes per bench had put up to 18 on the 8 cores. The comparator
bench bisects its trip point with operating points in place of a 1500-point DC sweep, which
ngspice solved by gmin stepping at nearly every point. The clean ripple run stops at its trip.
Bypass is off in every run, because it falsified the ramp (failure note on the simulator
options), which costs about 12 % per run. One RF conversion of the top bench then takes 202 to
256 s of ngspice time for 6.02 us, within the 6 minutes that a run may take.
