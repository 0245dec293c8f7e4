# Channel: supply ripple through the bias references

The supply_ripple row reads 2 LSB at tt and ss against 1 LSB (whole run on 4909912, extracted
core). Two paths move the code, and they are of the same size.

The first is DET. In the rippled runs of that whole run, DET moved +1.22 and -2.45 mV as the
supply stepped +25 and -25 mV at tt, and 2.9 mV each way at ss. The core's own DET run with its
supplies 25 mV off gives 1.67 mV at tt at -14 dBm, 0.63 mV with no RF and 6.7 mV at -4 dBm, so
most of it is the gain k moving with the supply (about 1.3 % per 10 mV), not the pedestal.
Replacing single devices by ideal sources or holding single nodes, for diagnosis only, located the
paths.

- At tt the PMOS cascode gate vcp follows VDD by 17 mV of 25, so the DC source's drain f moves with
  it, and DET follows the voltage across the cascode xpsc at X. With vcp held, DET moved 0.85 mV
  at -14 dBm. Moving f by 55 mV at a fixed supply moved DET at -4 dBm by 16 to 19 mV, so the
  path is the cascode's operating point, not its saturation at the peaks.
- The DC source's reference turn-around xnq2 sees its drain follow VDD while xnq's does not, so
  the class-A current moves 0.37 % per 10 mV. The stage's held gain does not follow it (1.2614 and
  1.2645 mS at 1.8 and 1.775 V, -4 dBm), so this path is small.
- At ss the nfet replica feed xpgn works 0.08 V under VDD and moves 2.1 % per 10 mV, and the xr
  feed moves X by 14 mV for 25 mV. With xr, vgn, vgp, the DC source's reference and vcp all
  ideal, DET still moved 1.1 mV at ss.
- The pedestal source of bias_gen gives about 9 mV/V with no RF (AC analysis, schematic).

The second is RAMP. Against the level that it froze at the end of its reset, RAMP moved 3.0 mV
for each 50 mV supply step at tt and 2.6 mV at ss. A ramp deck with the step on one block's
supply alone traced 2.6 mV of it to comp2. Its input pair had its well on VDD, so the body
effect moved TAIL about 15 mV per 50 mV, and the pair's gate capacitance coupled that onto RAMP.
The ramp's own switches gave 0.37 mV. In the bench's phases at tt the ramp's reset and its trip
fall in the same half of the ripple, so this path cancels there; at ss they do not, and it partly
offset DET's movement.

The table below gives the three attempts. Ripple figures are the ripple bench's dcode_lsb.

| Attempt | Change | Ripple | Cost |
|---|---|---|---|
| 1 | cascoded IBIAS mirrors and pedestal sources in bias_gen, cascoded xr feed, xpgn from its own long-channel diode, cascoded gnr reference (core with mirrors at 2/7) | 2 LSB at tt, schematic (psrr 42.1 dB at tt) | about twenty more core devices and a reworked IBIAS input |
| 2 | comp2 input pair's well tied to TAIL | 2 LSB at tt, 3 at ss (RAMP 0.56 mV per 50 mV step), extracted core | comp_delay_slow 5.03 ns at ss against 5 ns |
| 3 | attempt 2, plus vcp as a 10 uA copy of the reference into a resistor to VSS (0.52 V at tt) and a cascode on the xr feed | 1 LSB at tt, 3 at ss, schematic | k 1.20 to 0.95 V/V, core error 0.38 to 0.54 dB, flatness 5.04 to 5.59 %, Ib 3.32 to 2.94 uA, all at tt |

None was adopted. Attempt 2 takes a met comparator row past its limit and alone moves the code
more at ss, since the coupling that it removes had offset DET there. Attempt 3 meets the row at tt
but not at ss, where DET still moves 2 to 2.8 mV, and it costs the core's gain and error and a
redraw. To close the row at ss, DET's rejection with RF must improve about fourfold. That needs
xpgn out of the top 0.1 V of the supply, which means a lower vgn (a wider pair and replica, which
adds to C_X) or a regulated replica feed, and vcp referred to X without starving the DC source at
1.62 V.
