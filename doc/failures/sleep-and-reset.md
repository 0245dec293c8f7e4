# Whole monitor: false sleep current and reset residual

The sleep and top benches read the whole monitor from ngspice waveforms made by the bench rig.
Two rows were missed on those waveforms: sleep_current at 16.8 uA at ff_1v98_85C, and
reset_residual at 2900 U at tt and 43 U or more at the other corners. Neither figure came from the
circuit. Both came from the run options that the failure note "Benches: bypass and interp
corrupted the whole-channel runs" describes, and this note gives the trace of the two rows and
what is left once the options are off.

## 1 Interpolated output

The runs without RF had a 1 ns maximum step and a 0.5 ns output step under `.option interp`. A deck
of one 1.8 V pulse through 50 ohm into 100 fF, run with `tran 0.5n 100n 0 1n` and interp, wrote
the capacitor node between -211 V and +188 V, and showed it high 5.5 ns before the source's edge
at 20 ns. With a maximum step of 0.5 ns, or without interp, the node stayed between 0 and 1.80 V.
The RF runs use 40 ps, below the output step, which is why the 0 dBm sleep run read a sound figure
while the RF-off run did not.

The table compares the monitor's own runs read both ways (extracted core, schematic converter).

| Run | Interpolated output | ngspice time points |
|---|---|---|
| sleep, RF off, ff_1v98_85C | 15.95 uA | 1.680 uA |
| sleep, 0 dBm, ff_1v98_85C | 1.62 uA | 1.680 uA |
| forced conversions, tt, end of the first reset | RRST falls twice, 10 ns apart, at 1646 ns | one RRST fall at 1844.8 ns |
| forced conversions, tt, whole run | RRST from -13.8 kV to 14.9 kV, RAMP from -53 V to 167 V | RRST from -0.03 V to 1.81 V, RAMP from -0.8 mV to 0.694 V |

The runt edge on RRST, the negative RAMP and the pairing of two falls of one reset were therefore
artefacts of the output. The XSPICE gates, the bridges and the kit buffers drove one clean edge at
the end of every reset.

## 2 Bypass of latent devices

With correct samples, the residual at tt still depended on the bypass option, as the table below
shows. Bypass left a few tenths of a millivolt of error on RAMP at the end of a reset, which is
several times the row's limit.

| Maximum step | Bypass | Output | Residual at tt |
|---|---|---|---|
| 1 ns | on | time points | 0.66 U |
| 0.5 ns | on | interpolated | 0.22 U |
| 1 ns | off | time points | 0.016 U |
| 0.5 ns | off | time points | 0.016 U |
| 0.5 ns | off | time points, reltol 1e-4 | 0.016 U |

## 3 Residual measurement

`reset_residual_u` now refuses RRST or RAMP more than 0.3 V outside the supply, and any RRST pulse
shorter than one clock, because neither is circuit behaviour. A waveform like those of section 1
then fails the top bench with that reason instead of giving a residual. The real runs stay within
30 mV of the rails on RRST.

## 4 Results

The sleep current below is the sleep bench's figure with the rig's current options (extracted
core, schematic converter, logic from the library's ff_100C_1v95 leakage).

| Corner | Analog, RF off | Analog, 0 dBm | Logic | Total | Limit |
|---|---|---|---|---|---|
| tt | 0.006 uA | 0.006 uA | 0.855 uA | 0.861 uA | 2.0 uA |
| ss_1v62_m20C | 0.000 uA | 0.000 uA | 0.855 uA | 0.855 uA | 2.0 uA |
| ff_1v98_85C | 1.680 uA | 1.680 uA | 0.855 uA | 2.535 uA | 2.0 uA |

The reset residual below comes from the forced conversions of the top bench with the same
options, with ATEST forced to the tt levels at every corner. At ss the reset decays with a time
constant of about 28 ns, so about 0.09 U of the full ramp is still left after the eight reset
clocks, and the row has little margin there.

| Corner | Residual | Limit |
|---|---|---|
| tt | 0.016 U | 0.1 U |
| ss_1v62_m20C | 0.094 U | 0.1 U |
| ff_1v98_85C | 0.003 U | 0.1 U |

## 5 Sleep current left at the fast corner

No node of the monitor is bistable in sleep. The RF-off and 0 dBm runs agree within 0.001 uA, and
a run from every node at zero with the supply rising, and a run that leaves test mode after 2.3 us,
both settle at 1.681 uA at ff_1v98_85C. The converter, the mux, bias_gen and the logic's kit cells
draw 2.7 nA together there. The core draws 1.677 uA, nearly all of it as subthreshold leakage of
the lvt pfet mirrors on IREF, which sleep holds at zero gate drive with IREF pulled to VDD. The
table lists its paths (extracted core).

| Path in sleep | Current |
|---|---|
| xps, xpsc, X, xmcgp, w, xmsw | 1.048 uA |
| xpb and xpbx, pbr, xpbc, gn, xmsgn | 0.148 uA |
| xpa, vg, xmsvg | 0.104 uA |
| xpc, vgc, xmsgc | 0.104 uA |
| xpxr, xr, R_XR | 0.104 uA |
| xmpb, gnr, xmsgr | 0.073 uA |
| xmpc, vcnr, xncn | 0.059 uA |

X sits at 0.30 V, where the leakage of the DC source stack (xps and its lvt cascode xpsc, with
1.58 V across xpsc) meets the conduction of the common-gate pfet xmcgp into w, which xmsw holds at
VSS. Pulling X and vgp to VDD instead moved the leakage into xmcgp and xpr and raised the core to
3.0 uA (schematic). With xpsc and xpbc as standard pfets (W 0.84, L 0.15), the first path fell to
0.29 uA and the sleep current to 0.824 uA analog and 1.679 uA in all at ff_1v98_85C (schematic
core). That cascode's headroom at ss has not been checked.

Two cuts with standard pfets for the cascode xpsc and its replica xpbc were run through the core
bench at ss_1v62_m20C and the sleep bench at ff_1v98_85C (schematic core). Neither was adopted,
because the higher threshold takes the DC source's drain room at ss.

| Cascode and replica | Sleep, total at ff | Class A at ss | Flatness at ss | k at ss |
|---|---|---|---|---|
| lvt, W 1.33 L 0.35 (drawn core) | 2.52 uA | 353 uA | 5.95 % | 0.60 V/V |
| standard, W 1.33 L 0.35 | 1.33 uA | 79 uA | 30.6 % | 0.22 V/V |
| standard, W 0.84 L 0.15 | 1.67 uA | 208 uA | 12.3 % | 0.63 V/V |

A sleep cut that holds the class-A current at ss needs a switch that opens the DC source's stack
in sleep without standing in it while awake, or a core whose DC does not cross X.
