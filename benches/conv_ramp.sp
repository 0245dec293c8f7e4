* conv_ramp: one conversion of the segmented ramp
* ---------------------------------------------------------------------------
* conv_ramp.sp : ramp steps, segment ratios and reset
* ---------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/ramp_gen.sp
.option num_threads=1
.include conv_ramp_drive.sp

.control
tran 0.2n 6.2875e-06 0 0.2n
meas tran va0 find v(RAMP) at=1.7250e-06
meas tran vb0 find v(RAMP) at=3.5375e-06
let slope0 = (vb0 - va0)/1.8125e-06
meas tran va1 find v(RAMP) at=3.7250e-06
meas tran vb1 find v(RAMP) at=4.0375e-06
let slope1 = (vb1 - va1)/3.1250e-07
meas tran va2 find v(RAMP) at=4.2250e-06
meas tran vb2 find v(RAMP) at=4.5375e-06
let slope2 = (vb2 - va2)/3.1250e-07
meas tran va3 find v(RAMP) at=4.7250e-06
meas tran vb3 find v(RAMP) at=5.0375e-06
let slope3 = (vb3 - va3)/3.1250e-07
meas tran va4 find v(RAMP) at=5.2250e-06
meas tran vb4 find v(RAMP) at=5.6000e-06
let slope4 = (vb4 - va4)/3.7500e-07
let u_mv = slope0*31.25e-9*1e3
let ratio1 = slope1/slope0
let ratio2 = slope2/slope1
let ratio3 = slope3/slope2
let ratio4 = slope4/slope3
meas tran vrst0 find v(RAMP) at=1.5990e-06
meas tran vrst1 find v(RAMP) at=5.9115e-06
let reset_err_u = (vrst1 - vrst0)*1e3/u_mv
meas tran idd avg i(vsup) from=1.9125e-06 to=3.6000e-06
print u_mv ratio1 ratio2 ratio3 ratio4 reset_err_u idd
.endc
.end
