# Core: signal lost at node X

The first cut of the detector core gave a DET slope of 0.14 V/V at 2.4 GHz (DET 0.1235 V at
-24 dBm and 0.1481 V at -4 dBm). After the two-point line through -20 and -4 dBm the reading was
+3.1 dB off at -24 dBm and -2.6 dB off at -14 dBm.

The class-AB pair could not take the signal current near each zero crossing. Only about 14 uA
peak reached X at -4 dBm, because the gate divider (Cc 18 fF against 72 fF) left 0.19 of the RF
peak on the gate and a PMOS helper branch took 45 uA of the input current. Against that, X held
12.9 fF and 118 uS of real conductance on the rms_vi side (short cascodes carrying 126 uA) and
4 fF on the rectifier side. The charge that X needs to cross from one device to the other at each
crossing is then comparable with the half-cycle charge, and the loss depends on the level.

The second cut removes the helper, puts 0.9 of the peak on the gate (Cc 40 fF), runs M1 at
150 uA with a 1:2 cascoded PMOS mirror, and removes the 300 uA of DC at X with a cascoded
2 x tail mirror. The small-signal current into a shorted X is 1.17 mS times the RF peak at
2.4 GHz (235 uA at -4 dBm), and the slope rose to about 1.0 V/V at tt.

This fix is not complete. X still carries about 20 fF from rms_vi (mostly the drain junctions of
the 20 um output cascode, which must carry 300 uA plus the peaks) and about 8 fF from the
rectifier. The core error at tt is 2.5 dB at -24 dBm against the specification's 0.33 dB
allocation, so the capacitance at X remains the binding limit.
