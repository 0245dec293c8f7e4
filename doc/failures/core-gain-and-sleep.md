# Core: sleep leakage of the DC source, and k doubled with an offset sink

## 1 Sleep current

The repaired core drew 1.68 uA asleep at ff_1v98_85C, and with the logic's 0.855 uA of library
leakage the sleep current read 2.52 uA against 2 uA. Of the core's share, 1.05 uA ran through the
DC source stack (48 lvt units and their lvt cascode) into X and out through the common-gate pfet,
because lvt pfets at zero gate drive leak about a thousand times more than standard pfets at
85 °C (one 48-unit array at 1.98 V: 201 nA lvt against 0.09 nA standard, at 27 °C). Two cuts
with a standard-pfet cascode starved the class-A current at ss and were not kept (failure notes on
sleep and reset, section 5).

The third attempt makes the DC source itself of standard pfets. A standard source needs its own
diode, so the 48 source units and the six units of the tail's replica branch copy a standard
diode (xpsd), fed by an nfet turn-around from an lvt copy of xp0 (xpq, with the DC source's
cascode gate so that it sits at the source units' drain voltage). Nine of the turn-around's ten
units feed the diode. Their drain room is that of the lvt units, because the gate voltage does
not enter it.

The table below gives the figures of the steps (sleep bench at ff_1v98_85C, core bench at the
corners, schematic).

| Cut | Sleep at ff | Class A ss, tt, ff (uA) | Flatness at ss | Core current at ff |
|---|---|---|---|---|
| lvt DC source (repaired core) | 2.52 uA | 353, 420, 484 | 5.95 % | 0.670 mA |
| standard source, turn-around 1:1, no cascode on xpq | 1.43 uA | 419, 518, 614 | 4.79 % | 0.846 mA |
| with the cascode on xpq | | 433 at tt, 521 at ff | | 0.737 mA |
| turn-around 10:9 (kept) | 1.37 uA (extracted core) | 312, 433, 475 | 6.99 % | 0.695 mA |

The standard source spreads more over the corners than the lvt one (312 to 475 uA against 353 to
484 uA), so the class-A current at ss falls and the gain flatness at ss rises from 5.95 to 6.99 %
once ff is held under 500 uA and 0.7 mA. The sleep current is met, and the flatness row was
missed before. At the crossing of ff devices with high resistors and capacitors the source
reaches 488 uA and the core 0.705 mA at -4 dBm, just over its 0.7 mA (crossings record).

## 2 Gain and the converter's fine codes

With k near 0.6 V/V the channel read -24 dBm only one or two codes above the no-RF code, and the
accuracy row missed at ss (1.058 dB) and in two of five mismatch samples (up to 2.14 dB). The
third cut's k of 1.9 V/V pushed the pedestal to 70 to 85 mV, so the no-RF code fell in the second
segment (failure notes on the third cut). A study on the codes of the last whole run, with DET
scaled about V_P and the transistor converter's own steps, showed the condition: k doubled, and
the no-RF code kept well under 64 in every case. The accuracy then stayed under 0.92 dB for any
pedestal from 2 to 60 mV.

Both halves of the rectifier now reach DET at 4/7 instead of 2/7 (xmpo and xmpzo of four units),
and an nfet copy of the gnr reference at 0.6 of its width (xnc, W 7.2, L 1) takes about 1.7 uA of
the doubled quiescent lift back out of DET. A first sink at the full width of the reference put
DET with no RF 1.6 mV under V_R0 at ss. A fixed sink cannot follow the pair's quiescent current,
which runs from 1.8 uA at ss to 5.6 uA at ff, so the pedestal still spreads.

The table below gives the acc bench's figures (extracted core at tt with the fixed-seed
mismatch samples, schematic core at ss and ff).

| Corner | Accuracy | Before | Pedestal | Codes, no RF and -24 dBm |
|---|---|---|---|---|
| tt | 0.43 dB | 0.44 dB | 31.5 mV | 30, 33 |
| tt, five samples | 0.37 to 0.60 dB | 0.30 to 2.14 dB | 28.4 to 43.5 mV | |
| ss_1v62_m20C | 0.48 dB | 1.058 dB | 14.0 mV | 14, 19 |
| ff_1v98_85C | 0.55 dB | 0.86 dB | 48.4 mV | 41, 44 |

The core bench reads k of 1.12 V/V at ss and 0.99 V/V at ff, still under the 1.5 to 2.2 V/V of
the plan, and the core's own error through the law of 0.62 dB at ss. The pedestal row is still
missed at tt and ff and in every mismatch sample, and the fourth attempt at it is this sink.
DET's supply rejection at ss fell from 35 to 24 dB, because the doubled mirrors copy twice the
pair's supply-driven current into DET.
