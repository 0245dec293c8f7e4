# ramp_gen: sleep current of the gate drivers

The SEG inverters and the steering delay chain were built from minimum-length devices. In power down at ff, 1.98 V and 85 °C each off pfet leaked 37 nA, and the ramp generator drew 0.30 µA from VDD with no bias present. The drivers now use pfet_01v8_hvt pull-ups (as the kit cells do) and L 0.25 nfet pull-downs, and the power-down devices use L 0.5. The ramp generator now draws 0.8 nA and the comparator 0.3 nA in power down at that corner.
