# Converter blocks: failure notes

The converter is ramp_gen, comp2, tmux and bias_gen. Their own rows are in the converter
configuration fragment and run at tt, ss_1v62_m20C and ff_1v98_85C through the block benches
conv_ramp, conv_comp and conv_tmux. Each note below gives the missed figure, its cause and the
fix or the attempts so far. Earlier notes on the first cut (mirror ratio, steering charge, sleep
leakage, comparator input load) are kept in their own files.

## 1 comp2: delay at the first-segment slope

The first cut tripped 15.2 ns after RAMP passed VIN by its static offset at the first-segment
slope and 10.0 ns at the last-segment slope (tt, ramp_gen charging C_R, comparator driven through
tmux). Its second stage drove OUT through two L 2 mirrors, about 1.4 Mohm with 10 fF, so OUT lagged
the input by about 10 ns. The delay is measured against the static offset of a DC sweep of the
same circuit in the direction of the ramp, because 1 mV of offset is 30 ns at the first-segment
slope.

| Attempt | Change | tt slow, fast (ns) | ss slow, fast (ns) | ff slow, fast (ns) |
|---|---|---|---|---|
| 1 | wide weak-inversion diode loads, L 0.5 second stage | 9.9, 8.8 | 18.9, 12.9 | not run |
| 2 | res_high_po loads on the first stage, standard pfet second stage, L 0.25 nfet mirror | 3.9, 3.3 | 12.8, 5.7 | 3.7, 2.8 |
| 3 | attempt 2 with a current-limited stage ahead of the hd inverter | 8.5, 4.7 | 9.3, 5.2 | 7.2, 4.5 |

Attempt 2 met the delay at tt and ff, but OUT idles near 1 V, so the hd inverter drew about 15 µA
of crowbar current and the comparator 72 µA at ff. Attempt 3 is the present cut: 45 to 52 µA. A
weak feedback from CMP onto OUT (hysteresis) and cross-coupled loads in the second stage were also
tried and gave no gain at ss.

The delay at ss stays near 9 ns. At 1.62 V and -20 °C the hd inverter switches with both devices
in weak inversion (about 1 µA at its threshold), and at the first-segment slope OUT moves only
about 3 mV/ns, so the inverter's input must travel about 30 mV past the static point. The next
step is a regenerative output stage, or more second-stage current within the 60 µA budget.

## 2 comp2: RAMP input in triode at ff

With diode loads the first stage's outputs sat above 0.4 V at ff, above the lvt pair's source
less its saturation voltage while RAMP was near V_R0. The RAMP device went into triode and its gate
capacitance moved with the ramp level, so the first segment ratio read 2.016 at ff (0.78 %) with no
mismatch. The resistor loads hold A and B near 0.23 V, and the worst nominal ratio deviation is now
0.10 % at tt and 0.25 % at ff.

## 3 bias_gen: comparator reference and pedestal match

The comparator reference was one W 10 L 8 device against W 4 L 8 units. It is now five W 2 L 8
half units. V_P less V_R0 spread from 6.9 to 12.2 mV over the five fixed-seed samples with W 1 L 2
pfet units for I_P and I_V_R0. W 2 L 8 units gave 7.8 to 11.0 mV, but their gate area on pg
(21 units) was still settling at the end of the wake at ss and moved V_R0 by 0.24 U between the
first and the second reset. W 1 L 4 units give 7.5 to 11.3 mV and 0.09 U.

V_R0 sits 9.2 mV under V_P at tt, not 10 mV, because the ramp's always-on unit (77 nA) flows into
R_R0 during reset.

## 4 tmux: off leakage

The lvt pfet of L 0.35 in each gate leaked 2.4 µA from an ATEST pad at VDD into VIN at ff and
85 °C (DIBL at 1.9 V across it), against 1 nA. Each gate is now an lvt nfet W 6 L 0.5 with a
standard pfet W 8 L 0.35: 0.2 nA at ff, and R_on 1.4 kohm at 0.75 V at ss.

## 5 ramp_gen: reset residual at ss

With a W 2 L 0.5 reset switch, RAMP ended the reset after a full ramp 0.147 U away from its level
after the wake at ss ((R_R0 + R_on) C_R = 29.2 ns). The switch is now W 6 with a half-size dummy
driven from the inverted RRST: 0.092 U and 27.8 ns at ss. R_R0 (about 10.9 kohm at ss) is most of
the time constant, so little margin is left. The step that the opening switch leaves on RAMP is
-0.6 mV at tt and -1.7 mV at ss and ff (release_mv, printed by conv_ramp), which adds to the
pedestal.

## 6 ramp_gen: step across corners

U is 1.061 mV at tt, 0.928 mV at ss and 1.215 mV at ff. C_R's area capacitance moves +11.5 % and
-11 % in the kit's cap corners, so the unit current itself moves by about -3 % at ss and +2.6 % at
ff. IREF_RAMP moves by -0.9 % and +0.8 % (bias_gen), and the rest is the ramp's reference, 13
single L 10 halves against unit stacks of two halves in series. A reference of 26 whole stacks
made the ratio exact by construction but put four times the gate area on the bias node, so the
first conversion after the 48-clock wake read U 1.2 % off and the reset residual grew to 0.78 U at
tt. It was taken back.

## 7 ramp_gen: segment ratios in mismatch

The worst ratio deviation over the five fixed-seed samples at tt is 0.58 to 1.34 % against 0.5 %.
The kit's pfet mismatch is threshold only, 5.856 mV·µm, so a unit's current spread is gm/ID times
5.856 mV over the root of its gate area, and the first ratio (A and B, one unit each) sees √2 of
it. The first cut (W 1 L 20 per unit, gm/ID 8.3) gives 1.5 % sigma on that ratio. Four times the
area at gm/ID 4.4 (W 1 L 80) gives 0.41 %, and 0.2 % needs W 2 L 160.

Two things bind. At gm/ID 4.4 the unit's VSG is 1.47 V at ss, which leaves the bias_gen sink on
IREF_RAMP 0.15 V, close to its saturation voltage. The bias node settles with the diode's own
time constant, the unit's gate capacitance over its gm times (16 + 26)/26; that is 0.3 µs for the
first cut, 2 µs for W 1 L 80 and 8 µs for W 2 L 160, against the 1.5 µs wake. A larger array
therefore needs an active driver on the bias node or a longer wake, which the logic sets.

| Attempt | Unit | Reference | Worst ratio deviation, five samples at tt | Result |
|---|---|---|---|---|
| 1 (first cut) | W 1, two L 10 in series | 13 single L 10 | 0.57 to 1.36 % | present cut |
| 2 | the same | 26 whole stacks | not run | wake 1.2 %, reset 0.78 U at tt |
| 3 | W 1, four L 20 in series | 26 whole stacks | not run | bias node still slewing 1.75 µs after PD_N, U 0.0004 mV in the first conversion |
