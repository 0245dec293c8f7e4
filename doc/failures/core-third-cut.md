# Core: third cut of node X, gain, pair bias and pedestal

## 1 Design

The common-source stage, its replica stack and the DC servo are those of the repaired core. Of
the 45 reference units of class-A DC, eleven now enter n below the NMOS cascode through a
four-unit PMOS cascode, and 34 feed X through a twelve-unit cascode. The NMOS cascode at X
shrinks from 24 to 17 units and the tail from 48 to 45, so the servo's trim keeps its range. The
rectifier mirrors both halves into DET at 6/7, the positive half through a 2/7 NMOS mirror and a
1:3 PMOS mirror. A pair current loop holds a dummy pair, biased by its own replicas, at a
reference of 3/19 of a long-channel copy of IREF, and sets the current of every replica from it.
A cascode on the NMOS sense copy of the servo holds its drain near the diode's. The layout does
not follow this cut, so the core bench still adds the 11.52 fF of X wiring from the drawn
repaired core, and the layout script refuses the new device list until its placement plan holds
xpn, xpnc and the devices of the loop.

The table below lists the devices that changed.

| Device | Repaired core | This cut | Reason |
|---|---|---|---|
| vi.xpn, vi.xpnc | none | 11 and 4 units | class-A share below the cascode |
| vi.xps, vi.xpsc | 48 and 16 units | 34 and 12 units | less DC through X |
| vi.xmc | 24 units | 17 units | about 300 uA near gm/ID 7 |
| vi.xm2 | 48 units | 45 units | tail follows the 45 source units |
| rect.xmpo, rect.xmpzo | 2 units | 6 units | k of 1.6 to 1.9 V/V |
| rect.xpgn, rect.xngp | gates on IREF and gnr | gates on ctl and gpc | pair current loop |
| rect.xpgd to rect.xks, rect.xcctl | none | dummy pair, replicas, reference, integrator | pair current loop |
| rect.xspc | none | cascode on the sense copy xsp | servo balance |

## Outcome

This cut was not adopted, and the schematic of the repaired core stays. Through the whole
converter (acc bench, schematic core, 07:20 runs at ss_1v62_m20C and ff_1v98_85C), the no-RF
conversion read 81 and 73 against 71 at -20 dBm, so the three-reading law could not be solved at
either corner. The pedestal of 70 to 85 mV puts the no-RF code in the ramp's second segment,
where a step is 2 U, and -4 dBm runs past full scale. The cut's gains on C_X, g_X, the pair
current and k stand as the direction of the next core, which must first take the rectifier's
quiescent lift off DET.

## 2 Figures

The table below compares the core bench's figures of the repaired core with this cut (signoff
sim of bench core, schematic blocks with the drawn wiring of X and RFIN, no mismatch). The
pedestal row is DET with no RF less V_R0, before the comparator's offset.

| Figure | Budget | tt before | tt now | ss before | ss now | ff before | ff now |
|---|---|---|---|---|---|---|---|
| C_X (fF) | ≤ 16 | 45.7 | 39.5 | 44.3 | 38.6 | 48.7 | 41.1 |
| g_X (uS) | ≤ 60 | 227 | 178 | 185 | 139 | 299 | 231 |
| Gain flatness (%) | ≤ 3 | 4.51 | 6.13 | 5.95 | 7.85 | 3.87 | 5.16 |
| F | ≥ 2.4 at ff | 1.15 | 1.25 | 1.23 | 1.31 | 0.92 | 1.03 |
| Ib, In and Ip (uA) | 3 to 5 | 4.17, 3.25 | 3.95, 4.10 | 2.58, 1.80 | 3.52, 3.51 | 5.68, 4.90 | 4.39, 4.78 |
| DC on X (Ib) | ≤ 1 | 0.28 | 0.04 | 0.43 | 0.00 | 0.16 | 0.09 |
| Class-A current (uA) | 280 to 500 | 420 | 398 | 353 | 336 | 484 | 457 |
| Core current at -4 dBm (mA) | ≤ 0.7 | 0.588 | 0.618 | 0.494 | 0.533 | 0.670 | 0.691 |
| Saturation margin (mV) | ≥ 50 at ss | -151 | -172 | -81 | -53 | -160 | -216 |
| k (V/V) | 1.5 to 2.2 | 0.63 | 1.94 | 0.60 | 1.92 | 0.52 | 1.60 |
| Pedestal before offset (mV) | 2 to 18 | 31.5 | 78.2 | 23.5 | 69.6 | 38.5 | 85.1 |
| Core error (dB) | ≤ 0.3 | 0.39 | 0.31 | 0.58 | 0.50 | 0.33 | 0.23 |

In the fixed-seed mismatch run at tt (five samples) the DC on X stays within 0.002 to 0.20 Ib,
Ib ranges from 3.08 to 5.04 uA (one sample 0.7 % over 5 uA, against 2.43 to 6.17 uA before), k
from 1.59 to 2.01 V/V and the core error from 0.30 to 0.46 dB. A reference 2.6 % lower gave
2.96 to 4.85 uA, so the spread of the samples, set by the pair against its dummy, just fills the
window.

The loops bench gives at least 76.2 degrees of phase margin at the three corners, and the pair
current loop crosses unity at 2.6 to 4.1 MHz with 87 to 90 degrees. The startup bench gives
1.50, 1.53 and 1.50 us at tt, ss_1v62_m20C and ff_1v98_85C, set by the ramp's reference as
before. With a 1.25 pF integrator the loop slewed for 1 us at ss and the core took 2.06 us, so
the capacitor is 0.4 pF.

The acc bench at tt, with the schematic core and therefore no drawn wiring at X, reads within
0.43 dB from -24 to -4 dBm through the transistor converter (core error 0.43 dB). DET rises from
0.168 V with no RF (code 70) to 0.579 V at -4 dBm (code 123), a k of 2.29 V/V, and the pedestal
is 80.1 mV. Codes 127 from -2 dBm leave 2.9 dB at 0 dBm. The drawn wiring of X will lower k
towards the core bench's 1.94 V/V.

## 3 Node X

At tt and -4 dBm the repaired core passed only 50 uA of mean pair current against the 150 uA
that a lossless node would rectify. X swings from 0.69 to 1.20 V, and the PMOS cascode at X
moves by ±67 uA with it. Three attempts at the node follow.

1. A share of the class-A DC was fed into n below the NMOS cascode. Twelve units there, with 36
   at X, brought C_X to 39.4 fF and g_X to 184 uS at tt. Twenty-one units, with 27 at X, brought
   them to 34.6 fF and 151 uS, but the NMOS cascode fell to 36 uA at the negative peak, its gm
   sagged against the capacitance at n, and the flatness rose to 7.9 %. The cascode current must
   stay well above the -4 dBm peak, so the share below the cascode is small.
2. The PMOS cascode at X was made of pfet_01v8 units (W 0.84, L 0.15), which carry twice the
   current per micrometre of the lvt units. Its higher threshold pushed the DC source units into
   triode, the class-A current fell to 308 uA and the flatness rose to 7.6 %.
3. Bounds with ideal parts at tt: an ideal DC feed into f left the rms_vi side at 25.1 fF and
   87 uS, and an ideal current source at X left it at 9.3 fF and 56 uS. With the ideal source and
   no drawn wiring (about 18 fF at X in all) the mean pair current at -4 dBm rose to 106 uA of
   126 uA. A pair twice as wide cut the swing of X by only 0.14 V and added 4.9 fF.

Every device at X that carries DC must carry more than the -4 dBm peak of about 250 uA, because
the current into X changes sign. F ≥ 2.4 at ff with 16 fF needs G of at least 1.2 mS, and
therefore such a peak. The two devices that carry it, the rectifier pair and the drawn wiring
(11.5 fF in the repaired core) cannot fit into 16 fF together, and no cut of this topology met
C_X, g_X or F. The saturation margin is bound by the swing of X, about 0.5 V from peak to peak,
which leaves no room for a cascoded PMOS source at 1.62 V.

## 4 Gain and pedestal

The mirror ratio sets k and the rectifier's quiescent lift of DET together, so k of 1.6 to 1.9
brings the pedestal to 70 to 85 mV. Three attempts to take the quiescent current out in the core
follow. The first two were made before the pair current loop, the third with it.

1. A sink from DET copied 6/7 of the two replica currents. The pedestal became 9.3 mV at tt but
   -13 mV at ss and 31.6 mV at ff, because the pair did not follow its replicas. The core error
   rose from 0.27 to 0.38 dB at tt.
2. Sinks on the mirror outputs above the DET cascodes, one per half, have headroom, but where a
   half is over-cancelled its cascode turns off and the low end gets a dead zone. DET then rose
   only 5.4 mV from no RF to -20 dBm at tt and the three-reading law could not be solved.
3. A dummy pair's current, mirrored 12:7 out of DET, left 19.4 mV at tt but raised the core
   error from 0.32 to 0.80 dB. An ideal 6.3 uA sink in its place gave 0.32 dB. The dummy then
   shared vgn and vgp with the real pair, and its sink stood on DET near 0.1 V. Which of the two
   caused the loss was not isolated.

A sink from DET needs DET well above 0.1 V with no RF, which V_P sets in bias_gen, and a sink
per half needs a pair that matches its dummy within a few percent in every sample. The pedestal
also cannot be met by a fixed V_R0 ratio in bias_gen, because DET with no RF stays at 166 to
168 mV over the three corners while V_R0 moves from 81 to 96 mV. None of the
three was kept, and the pedestal is missed.

## 5 Pair bias

In the repaired core the NMOS replica's source xpgn left saturation at ss, where vgn sits
83 mV under VDD, and carried 2.2 uA. The two replicas differed by 45 % at every corner, and the
pair followed neither, because its drains sit at the mirror diodes and the replicas' at their
own gates. The pair current loop measures a dummy pair whose drains sit on copies of the mirror
diodes, and drives both replicas to equal currents, so the replica level xr takes none of their
current. A first loop that shared vgn and vgp with the real pair moved with the RF level and
raised the core error to 0.75 dB at tt, so the dummy has its own replicas. The servo's NMOS sense
copy without a cascode left In 25 % above Ip at balance.

The table below gives the loop's currents with no RF in this cut.

| Corner | ctl (V) | Reference copy (uA) | Dummy pair (uA) | xpgn (uA) | In (uA) | Ip (uA) |
|---|---|---|---|---|---|---|
| tt | 1.21 | 6.97 | 4.04 | 3.98 | 3.95 | 4.10 |
| ss_1v62_m20C | 0.84 | 6.54 | 3.56 | 4.77 | 3.52 | 3.51 |
| ff_1v98_85C | 1.58 | 7.68 | 4.60 | 3.46 | 4.39 | 4.78 |

A first reference copy of W 3 um and L 0.5 um, with its drain 0.6 V below the reference diode's,
moved by ±16 % with the supply and gave Ib of 3.38 to 4.84 uA over the corners. At L 2 um the
copy stays within 8 %.

## 6 Budgets still missed

The table below gives every core budget that this cut misses on the schematic.

| Budget | Worst figure | Corner | Cause |
|---|---|---|---|
| C_X ≤ 16 fF | 41.1 fF | ff_1v98_85C | DC source and cascode at X carry 300 uA, drawn wiring 11.5 fF (section 3) |
| g_X ≤ 60 uS | 231 uS | ff_1v98_85C | PMOS cascode at X with a heavily loaded source (section 3) |
| F ≥ 2.4 at ff | 1.03 | ff_1v98_85C | follows C_X |
| Gain flatness ≤ 3 % | 7.85 % | ss_1v62_m20C | class-A share below the cascode, lower class-A current |
| Saturation margin ≥ 50 mV | -53 mV | ss_1v62_m20C | swing of X at the -4 dBm peaks (section 3) |
| Ib 3 to 5 uA in mismatch | 5.04 uA | tt, sample 2 | pair against its dummy pair, about ±24 % |
| Pedestal 2 to 18 mV | 85.1 mV | ff_1v98_85C | quiescent lift at a mirror ratio of 6/7 (section 4) |
| Core error ≤ 0.3 dB | 0.50 dB | ss_1v62_m20C | knee at X and the stage's gain loss |
