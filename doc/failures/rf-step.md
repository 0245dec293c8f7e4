# Benches: the core's settled DET read low at a 40 ps step

Every reading error, the code table and the model's DET law rested on runs of the core with the
2.4 GHz tone at a 40 ps maximum step, about ten points a cycle, and ngspice's reltol of 1e-3. At
that step the extracted core's settled DET read 1.1 to 2.8 mV low, up to 2.7 first-segment steps,
and the error grew with level, so it bent the transfer as well as shifting it. No RF run had been
checked against a finer step.

## Runs

The deck was `rig.core_det`: the extracted core with bias_gen, the SoC's PMOS source on IBIAS,
DET loaded by the open test mux and a 50 ohm source into the tap's own 50 ohm, DET averaged from
250 to 300 ns. Only the maximum step and the options changed. The table gives DET at -14 dBm in
millivolts.

| Corner, options | 40 ps | 20 ps | 10 ps | 5 ps | 2.5 ps | 1.25 ps |
|---|---|---|---|---|---|---|
| tt, reltol 1e-3 | 150.607 | 154.172 | 153.415 | 152.355 | 151.677 | 151.297 |
| tt, reltol 1e-3, gear | | | 152.411 | | 151.459 | |
| tt, reltol 1e-4 | 149.986 | 150.800 | 151.343 | 151.836 | 151.675 | |
| ss_1v62_m20C, reltol 1e-3 | 137.974 | 139.159 | 140.192 | 140.799 | 140.028 | |
| ss_1v62_m20C, reltol 1e-4 | | 138.910 | 139.280 | 139.294 | 139.471 | |

With reltol at 1e-3 DET does not settle as the step falls. A smaller step alone (10 against
2.5 ps, and 5 against 1.25 ps, 1.7 and 1.1 mV at tt), gear (0.95 mV at tt) and reltol 1e-4 at
20 ps (20 against 5 ps, 1.0 mV at tt) each left more than half a step. Reltol 1e-4 at 10 ps
leaves 0.2 to 0.4 mV, and one such run takes about 19 s against 5 s at 40 ps.

## Fix

The row rf_step (bench rfstep) runs the core at -20 and -14 dBm at its step and at a quarter of
it, and holds the shift to half the code step at that level. At 40 ps and reltol 1e-3 it read
2.72, 2.34 and 0.79 steps at tt, ss_1v62_m20C and ff_1v98_85C. Every run of the core alone (acc,
core, model and rfstep) now uses 10 ps and reltol 1e-4, and the row reads 0.35, 0.33 and 0.23
steps. At tt the acc bench's codes at -24, -22, -20, -18 and -14 dBm rose by one, and the core
bench's error through the law fell from 0.378 to 0.098 dB.

The whole-monitor RF runs (top, ripple, idd) stay at 40 ps, because one conversion already takes
about 5 minutes there and a 30 ps step stopped at a clock edge. The top bench calibrates its
reading with forced codes of core runs at the same 40 ps and reltol, so the step's error falls on
the calibration as on the reading. The ripple bench compares runs at the same settings.

## CPU

A 10 ps core run takes about four times as long as one at 40 ps. The first whole `.ci/run` with
the finer step took 36 minutes 23 seconds: the core bench's twelve settled-DET runs also ran in its
five mismatch samples and three times over in its planted fault (362 s on two cores), and rf_step
was started last. The settled-DET runs became a bench of their own (core_rf, at the corners of its
rows), rf_step moved to the core's rows, and the next whole run took 25 minutes 6 seconds with the
same figures in every row.
