# Model: codes two to three LSB low against the transistors

The first cut of the real-number model took its ramp from the conv_ramp deck as it stands: the step
U and the segment ratios from the slopes, and the start of the ramp from V_R0 plus the step that
RAMP takes as the reset opens (`release_mv`, -0.62 mV at tt). Against forced conversions of the
core's own DET at tt, the model bench gave the codes below (run `signoff sim
signoff/rms_monitor.toml model --corner tt`, extracted core, schematic converter).

| Power | DET (V) | Model code | Transistor code |
|---|---|---|---|
| -24 dBm | 0.12171 | 31 | 33 |
| -19 dBm | 0.12892 | 38 | 40 |
| -14 dBm | 0.15061 | 58 | 61 |
| -9 dBm | 0.20181 | 82 | 83 |
| -4 dBm | 0.30604 | 101 | 102 |

That is 3 LSB against the model_agreement limit of 1.5 LSB. In the forced run the transistor ramp
stood 3.35 mV under V_R0 plus its line 0.6 ns after the reset opened, and rose 1.045 mV per clock
against 1.0696 mV in the conv_ramp deck.

## 1 Causes

Two effects showed in copies of the model bench's conv_ramp deck at tt, run with the
comparator's VIN and the integration changed.

| VIN | Integration | Maximum step | Rise per clock, counts 10 to 30 | Ramp start against its reset level |
|---|---|---|---|---|
| 0.85 V | trapezoidal | 0.5 ns | 1.0695 mV | -0.52 mV |
| 0.85 V | trapezoidal | 1 ns | 1.0695 mV | -2.30 mV |
| 0.2 V | trapezoidal | 1 ns | 1.0530 mV | -2.25 mV |
| 0.2 V | trapezoidal | 0.5 ns | 1.0528 mV | -0.49 mV |
| 0.2 V | trapezoidal | 0.25 ns | 1.0528 mV | -0.86 mV |
| 0.2 V | trapezoidal | 0.1 ns | 1.0533 mV | -5.04 mV |
| 0.2 V | trapezoidal, chgtol 1e-16 | 1, 0.5, 0.1 ns | 1.053 mV | -3.84, -1.42, -3.50 mV |
| 0.2 V | gear | 1 ns | 1.0531 mV | -3.33 mV |
| 0.2 V | gear | 0.5 ns | 1.0530 mV | -2.68 mV |
| 0.2 V | gear | 0.1 ns | 1.0530 mV | -2.71 mV |

With the trapezoidal rule the step at release does not converge as the maximum step shrinks,
because RAMP floats on C_R once the switch opens and keeps whatever charge error the switching
edge leaves. Gear settles at -2.7 mV. The release_mv figure of conv_ramp (-0.62 mV) is one of the
trapezoidal values, and the forced conversions of the channel benches (trapezoidal, 1 ns) start
their ramp near -3.35 mV.

The ramp also rises more slowly while VIN is near it, because the comparator's input takes more
charge as RAMP approaches VIN. Its slope with VIN at 0.2 V is 1.6 % under the slope with VIN at
0.85 V, and 2.3 % under it in the forced run at 0.12 V.

## 2 Fix

The model bench runs its ramp decks by gear, and reads the ramp's lag near the trip as its own
parameter. The ramp is run once with VIN at 0.85 V, which gives U, the ratios and the release
step, and once with VIN at each of 0.12, 0.3 and 0.5 V. The lag at each level is how far the first
ramp stands above the level at the time the second reaches it (0.68, 2.95 and 3.23 mV at tt). The
model adds it to the trip level, interpolated over VIN. With both, the same bench gave 34, 41, 61,
83 and 102 against 33, 40, 61, 83 and 102, which is 1 LSB. The remaining code at -24 and -19 dBm
is about the 0.6 mV by which the trapezoidal forced runs start lower than gear.

## 3 Open

The benches that convert forced levels (acc, top, ripple) still integrate the whole monitor by the
trapezoidal rule at a 1 ns step in their no-RF runs, and conv_ramp still reports the trapezoidal
release_mv. Calibration takes a constant start error into its offset reading, so the reading error
of those benches moves little, but their pedestal figure carries it.
