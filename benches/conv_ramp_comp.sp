* conv_ramp_comp: ramp and comparator through one conversion and reset
* ---------------------------------------------------------------------------
* conv_ramp_comp.sp : trip, recovery and current of the converter
* ---------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/ramp_gen.sp
.option num_threads=1
.include conv_ramp_drive.sp
.include ../spice/comp2.sp
vvin vins VSS 0.1
rvin vins VIN 10k
cvin VIN VSS 0.8p
icmp CIREF VSS 5u
rcmp CIREF VSS 100meg
xcmp RAMP VIN CMP CIREF PD_N VDD VSS comp2
ccmp CMP VSS 5f

.control
tran 0.2n 6.2875e-06 0 0.2n
meas tran trip when v(CMP)=0.9 rise=1 td=1.6000e-06
meas tran vtrip find v(RAMP) when v(CMP)=0.9 rise=1 td=1.6000e-06
meas tran tlow when v(CMP)=0.9 fall=1 td=5.6625e-06
let recover_ns = (tlow - 5.6625e-06)*1e9
meas tran idd avg i(vsup) from=1.9125e-06 to=3.6000e-06
print vtrip recover_ns idd
.endc
.end
