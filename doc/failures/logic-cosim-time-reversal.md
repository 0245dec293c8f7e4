# Logic: time reversal in the Icarus co-simulation

With 10 ps adc_bridge and d_cosim delays, the co-simulation deck of `rms_logic` at
ss_1v62_m20C printed "time reversal ... in Icarus Shim VPI" at 47 ns and at 3.83 us. ngspice had
cut back an analog step by a few picoseconds after Icarus had already advanced to the end of it.
The codes of that run were still right, but an input event inside such a step could be applied at
the wrong time. Both delays are now 100 ps, which is close to the clock-to-output delay of a kit
flop that the RTL does not model, and the tt, ss_1v62_m20C and ff_1v98_85C runs print no reversal.
Setting `irreversible=0` on the d_cosim model also silenced the message, but VALID then never rose
in a run with 20 ps steps, so the default of 1 is kept.
