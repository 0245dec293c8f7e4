# Model records

The real-number model `rms_analog` (model/rms_analog.sv) stands for the channel's analog part
around the conversion logic. It holds the detector law, the test mux, the segmented ramp, the
comparator and the supply current, and it plans each crossing of RAMP and the trip level in closed
form, so a whole conversion costs a few hundred events in Icarus. `rms_monitor_model` places it
around the real `rtl/rms_ctrl.sv`, and `tb_model` converts one stimulus line a conversion. Every
figure on this page comes from the model, with parameters taken from ngspice block runs on the
extracted core (Magic, C only) and the schematic converter blocks, unless a row says otherwise.

## 1 Model

### 1.1 Ports

The module has the logic-side ports of the analog blocks and real-valued analog ports, listed
below.

| Port | Direction | Type | Function |
|---|---|---|---|
| pd_n | input | logic | powers the channel, from rms_ctrl |
| rrst | input | logic | holds RAMP at V_R0 |
| seg[3:0] | input | logic | switches the ramp's groups (thermometer) |
| sdet | input | logic | closes the DET to VIN gate |
| spad | input | logic | closes the VIN to ATEST gate |
| cmp | output | logic | comparator output |
| rf_peak | input | real | peak volts at the tapped node |
| atest_in | input | real | level that the tester drives on ATEST |
| det, vin | output | real | detector output and converter input |
| ramp | output | real | RAMP as it stood at the last event |
| atest_out | output | real | level on ATEST with the pad gate closed, else 0 |
| idd | output | real | supply current of the analog blocks |

### 1.2 Equations

The model follows the equations below, with A the tap's peak volts and T the 31.25 ns clock.

| Quantity | Law |
|---|---|
| DET | V_P + k (sqrt(A² + c²) - c)(1 - q A²), 0 V with PD_N low |
| VIN | DET with SDET high, else ATEST with SPAD high, else held |
| RAMP in reset | V_R0 + (RAMP - V_R0) exp(-t/τ) |
| RAMP counting | starts at its reset level plus the release step, rises U/T times the gain of SEG |
| SEG gain | 1 plus the weight of each high line, weights r1 - 1, r1(r2 - 1), r1 r2(r3 - 1), r1 r2 r3(r4 - 1) |
| trip level | VIN + offset(VIN) + lag(VIN), both piecewise linear |
| CMP | the decision RAMP ≥ trip level, after a delay that moves from the slow to the fast figure in log2 of the gain |
| supply current | I_test with PD_N high, I_sleep with PD_N low |

The lag is the charge that the comparator's input takes as RAMP nears VIN, given as volts of the
ramp (failure note "Model: codes two to three LSB low against the transistors").

### 1.3 Parameters

The bench `model` writes the parameter file from its own block runs at each run, and the model
reads it through `+rms_params`. A missing, repeated, unknown or unreadable entry stops it. The
table gives each parameter with the run that makes it and its value in the run of section 2.

| Parameter | Block run | tt |
|---|---|---|
| det_vp, det_k, det_c, det_q | rig.core_det with no RF and at -24, -19, -14, -9 and -4 dBm, least squares weighted by the code step | 118.4 mV, 1.355, 69.2 mV, 0.236 /V² |
| vr0 | rig.core_det with no RF | 89.45 mV |
| ramp_u, ramp_ratio1 to 4 | conv_ramp ramp deck by gear, VIN at 0.85 V | 1.0696 mV, 1.9999, 1.9998, 1.9995, 1.9960 |
| ramp_release, ramp_tau | the same run | -2.84 mV, 22.67 ns |
| ramp_lag at 0.12, 0.3 and 0.5 V | conv_ramp ramp deck by gear, VIN at each level | 0.68, 2.95, 3.23 mV |
| cmp_offset at 0.05, 0.09 and 0.75 V | conv_comp operating-point search | 0.384, 0.385, 0.417 mV |
| cmp_delay_slow, cmp_delay_fast | conv_comp ramp runs | 4.30 to 4.38 ns, 3.45 to 3.55 ns |
| idd_test | rig.core_det at -4 dBm (core, bias_gen, IBIAS pin) plus conv_ramp and conv_comp currents | 0.676 mA |
| idd_sleep | sleep.idle_ua, whole monitor with TM low and RF off | 2.5 nA |

The logic's own current is in neither supply figure.

## 2 Agreement with the transistors

The model bench fits the parameters, converts the core's DET at five powers through the transistor
converter (forced conversions through ATEST) and runs the model at the same powers. The table gives
its run at tt in the whole sign-off run named in the README (extracted core, schematic converter),
which took 4 minutes 45 seconds beside the other benches.

| Power | DET (V) | Model code | Transistor code |
|---|---|---|---|
| -24 dBm | 0.12217 | 34 | 34 |
| -19 dBm | 0.13023 | 41 | 41 |
| -14 dBm | 0.15134 | 62 | 62 |
| -9 dBm | 0.20351 | 83 | 84 |
| -4 dBm | 0.30888 | 102 | 102 |

err_lsb is 1 against the model_agreement limit of 1.5 LSB, at -9 dBm, where the model reads one
code below the transistors. The row runs at tt alone, so the sign-off runs this bench at tt alone.

## 3 Commands

The records are made by `make records`, outside CI, in three steps:

1. `signoff sim model/records.toml model_corners` runs `benches/model.py --blocks --wide` at tt,
   ss_1v62_m20C and ff_1v98_85C. The DET law is fitted from no RF and -30, -24, -19, -14, -9, -4,
   -1 and +2 dBm.
2. `signoff sim model/records.toml model_samples --samples $(SAMPLES)` runs `benches/model.py
   --blocks` over the fixed-seed mismatch samples at tt (SAMPLES defaults to 100).
3. `python3 model/records.py` runs the model from each parameter file and writes
   `doc/records/*.csv`. It exits non-zero on a missing code, a corner or sample without a
   calibration, or fewer parameter sets than samples asked for.

The records below come from `make records JOBS=6`, which ran steps 1 and 2 with `-j 6` and took
55 minutes in all on six cores, while two more cores ran `make crossings`. Step 3 wrote them from
the 100 parameter sets of step 2 and the three of step 1. The core runs behind the DET law
integrate the tone at a 10 ps maximum step with reltol 1e-4, which the row rf_step holds.

## 4 Transfer

Each corner is calibrated by the three-reading law from its own no-RF, -20 and -4 dBm codes, and
read from -30 to +2 dBm in 0.5 dB steps (`transfer.csv`). The table gives the results.

| Corner | Codes, no RF, -20, -4 dBm | Worst error at the 11 powers, -24 to -4 dBm | Worst error, whole range | Worst DET fit residual |
|---|---|---|---|---|
| tt | 30, 39, 102 | 0.35 dB at -24 dBm | 1.79 dB at -28.5 dBm | 0.90 mV |
| ss_1v62_m20C | 15, 23, 102 | 0.34 dB at -10 dBm | 2.63 dB at -26.5 dBm | 3.64 mV at -1 dBm |
| ff_1v98_85C | 44, 50, 98 | 1.09 dB at -22 dBm | 2.41 dB at -25.5 dBm | 0.68 mV |

At ff the model reads -22 dBm 1.09 dB low, over the specification's 1 dB. Codes 46 and 47 each
cover more than 1 dB of tap power there, because -24 dBm lies only two codes above the no-RF code,
and in the 0.5 dB steps -23.5 dBm reads 1.38 dB low. The model is compared with the transistors at tt alone, and its
ff codes at no RF and -20 dBm may differ by a code from those of the transistor converter (the
accuracy rows). Between the 11 powers the 0.5 dB steps read within 0.36 dB at tt and 0.83 dB at
ss. Below -24 dBm every corner reads within a few codes of its no-RF code, so one code spans up
to 3.5 dB there, and -30 to -29.5 dBm at ss and -30 to -29 dBm at ff read the no-RF code itself and
have no reading. Above -4 dBm the readings fall low, by 1.05 to 1.82 dB at +2 dBm, where the core's
gain loss with level (q) grows and the law cannot follow it.

## 5 Calibration over mismatch

Each of the 100 samples is calibrated by its own no-RF, -20 and -4 dBm codes and read at the
11 powers from -24 to -4 dBm (`calibration_mismatch.csv`, sample is the seed). The table gives the
results.

| Figure | Value |
|---|---|
| samples with parameters | 100 of 100 |
| samples with no calibration | 0 |
| worst error | 0.94 dB, sample 38 at -24 dBm |
| median of the samples' worst errors | 0.39 dB |
| samples over 1 dB | 0 |
| comparator offset at 0.09 V over the samples | -12.2 to 13.7 mV, sigma 5.0 mV |
| ramp ratio 1 over the samples | 1.955 to 2.034 |

Sample 38 reads -24 dBm 0.94 dB low, and every power from -22 dBm up within 0.16 dB.

## 6 Histogram

The tap amplitude of the tt parameter set is stepped once a conversion, linearly from the amplitude
of -30 dBm to that of +2 dBm, over 6000 conversions (`histogram.csv`). Codes 31 to 118 are hit and
none is missing between them. Code 30 is the no-RF code, so the range starts one code above it, and
+2 dBm does not reach full scale at tt. The hits of the four codes above each segment start, over
those of the four below, are 1.86, 1.90, 1.98 and 2.25 at codes 64, 80, 96 and 112. They are not
exactly 2 because DET is not linear in the amplitude.

## 7 Not run

The records do not come from transistor transients of the whole channel, and the model is compared
with the transistors only at tt and five powers. Its DET law cannot follow the core beyond its
fitted powers.
