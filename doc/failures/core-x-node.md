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

The third cut drops the output mirror. M1 (nfet_01v8_lvt, 4.5 um) drives X through its own
4 um lvt cascode, and a cascoded PMOS source (32 x 1.5 um at L 0.5, 12 um cascode) supplies its
285 uA of DC. The tail and the PMOS source are both copies of the same 10 uA units with matched
drain voltages, so the residual DC into X is about 1 uA at tt, 6 uA at ss and 4 uA at ff. By AC at
tt, X carries 14.3 fF and 90 uS at 2.4 GHz from rms_vi and 8.6 fF from the rectifier, and the
signal current into a held X is 1.26 mS times the RF peak (about 250 uA at -4 dBm). The core
draws 415 uA at -4 dBm.

The error at -24 dBm fell to 2.0 dB at tt but is still outside the allocation. It is 3.2 dB at
ss_1v62_m20C, where k falls to 0.75 V/V, and 2.0 dB at ff_1v98_85C. The 12 um PMOS cascode,
which has to carry the full DC, and the conductance it shows through its heavily loaded source
node are now the largest shunt terms at X. A narrower cascode needs a matching replica below
the 0.42 um minimum width, and a mismatched replica left 22 uA of DC at X, which was worse.
