# Benches: bypass and interp corrupted the whole-channel runs

The whole-channel runs had `.option interp klu bypass=1`. Both options falsified figures that the
sign-off judged, and both are now off in every run.

## 1 Bypass

Bypass skips the evaluation of a device whose terminal voltages moved less than a tolerance since
the last step. In an RF run the step is 40 ps, so the ramp's current sources and switches see
RAMP move a few microvolts a step and are skipped with stale currents. The ramp's rise per clock,
read at the clock edges of the first 16 counts of a -14 dBm run at tt, was:

| Run | Rise per clock |
|---|---|
| RF, bypass | 0.47 to 2.54 mV |
| RF, no bypass | 1.05 mV at every clock |
| no RF, 1 ns step, bypass | 1.01 to 1.08 mV |

The code of every RF conversion therefore carried a random error of several LSB, which the forced
(no RF) calibration conversions did not share, and the supply ripple bench compared two such
codes. Without bypass the same 2.4 us run took 78 s against 68 s, so bypass saved 12 %, not the
quarter measured earlier on DET alone.

## 2 Interp

With `interp`, ngspice writes its output on the `tran` step. Where the maximum step (1 ns in the
forced runs) is above that output step (0.5 ns), ngspice 45 wrote samples far outside the circuit's
range: VDD at -8 V and RAMP at -2.9 V in a run whose real VDD stayed within 1.774 to 1.825 V. The
reset residual of 2900 U, the runt RRST edge and the sleep current of 16.8 uA at ff came from such
samples. The RF runs, whose 40 ps step is below the output step, wrote the same values with and
without it. The runs now write ngspice's own time points.

## 3 Figures before and after

The table gives the top and ripple benches at tt on the same netlist (extracted core of the first
drawn cut, schematic converter), run through the benches' own code with the old and the new
options.

| Figure | bypass and interp | neither |
|---|---|---|
| top, -14 dBm, code and error | 6 dB | code 48, 0.41 dB |
| top, -24 dBm, error | below the calibrated range | code 34, 0.92 dB |
| top, -4 dBm, error | 0.27 dB | code 87, 0.00 dB |
| top, t_valid | 10.2 us, no good code | 5.89 us |
| top, reset residual | 2900 U | 0.016 U |
| ripple, dcode_lsb | 6 LSB | 2 LSB |

The ngspice time of one RF conversion (6.02 us) is 183 to 250 s without bypass.
