# Model: a negative offset held CMP high through the first reset

In the first run of `make records`, mismatch sample 27 read code 0 (underflow) for its no-RF
conversion, although its pedestal seen by the converter was about 29 mV (V_P 115.4 mV, V_R0
85.9 mV, release step -2.7 mV, comparator offset -3.8 mV) and its RF conversions read 31 to 103.

The fault was in the model. PD_N and VIN change in the same time step as the wake starts, but in
two events, so the model first saw RAMP at 0 V against a trip level of 0 V plus the negative
offset. The decision rose and fell again at once, and CMP followed each change after the delay of
its own common mode. The delay at 0 V came out longer than the delay at DET, so the rise landed
after the fall and CMP stayed high until the next crossing.

CMP now takes only the latest change of the decision when a delay runs out, which is the
comparator's inertial behaviour, and the test `test_wake_glitch_does_not_hold_cmp_high` holds the
case with delays of 6 and 0.2 ns. With the same 64 parameter sets, sample 27 then calibrated and no
sample underflowed.
