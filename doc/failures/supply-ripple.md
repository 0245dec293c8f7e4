# Channel: supply ripple through the bias references

The supply_ripple row reads 2 LSB at tt against 1 LSB. With RF off, DET moved 23 mV for each volt
of supply at 1 MHz at tt (AC analysis on the schematic, psrr bench 31 to 33 dB). Replacing single
devices by ideal sources, for diagnosis only, located the paths. The pedestal source of bias_gen
gave 9 mV/V, because its gate pg tracks VDD only to 0.986 through the finite output resistance of
the nfet that feeds its diode. In the rectifier the replica feeds xpgn, xpxr and xngp changed 1.6,
3.8 and 1.5 uA/V at 4 to 10 uA, since vgn sits near VDD and vgp near VSS, so the pair currents
moved 3.2 and 2.1 uA/V and the mirrors copied that into DET. With all four ideal, DET moved
1.2 mV/V.

The table below gives the one attempt made so far (psrr bench at tt, schematic, on the core with
its mirrors at 2/7).

| Attempt | psrr at tt | Ripple at tt |
|---|---|---|
| none | 32.6 dB | 2 LSB |
| cascoded IBIAS mirrors and pedestal sources in bias_gen, cascoded xr feed, xpgn from its own long-channel diode, cascoded gnr reference | 42.1 dB | 2 LSB |

The attempt met the psrr stretch row at tt but left the code movement at 2 LSB, so the converter's
own share (the reset level that the ramp freezes and the ramp current) must be measured next. It
reworks the IBIAS input and adds about twenty devices to the drawn core, and it was not adopted.
Since the mirrors run at 4/7, DET's rejection at ss is 24 dB (failure notes on the core's gain and
sleep current).
