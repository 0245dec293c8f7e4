* conv_comp: comparator trip at 32 V/ms and at 16 times that slope
* ---------------------------------------------------------------------------
* conv_comp.sp : comparator delay, trip shift and current
* ---------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/comp2.sp
.option num_threads=1

* ---------------------------------------------------------------------------
* Supplies and bias stand-ins
* ---------------------------------------------------------------------------
vdd     VDD    0      1.8
vss     VSS    0      0
vpd     PD_N   0      1.8
islow   IRS    VSS    5u
rslow   IRS    VSS    100meg
ifast   IRF    VSS    5u
rfast   IRF    VSS    100meg

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* both ramps cross 0.4 V at 675 ns through the ramp capacitor and 1 k
vrs     rss    0      pwl(0 0.38 50n 0.38 1300n 0.42)
rrs     rss    RS     1k
crs     RS     0      2.2p
vrf     rsf    0      pwl(0 0.38 636n 0.38 714n 0.42)
rrf     rsf    RF     1k
crf     RF     0      2.2p
vvin    vins   0      0.4
rvin    vins   VIN    10k
cvin    VIN    0      0.8p

* ---------------------------------------------------------------------------
* Devices under test, each loaded by an hd buffer
* ---------------------------------------------------------------------------
xslow   RS VIN CS IRS PD_N VDD VSS comp2
xfast   RF VIN CF IRF PD_N VDD VSS comp2
xls     CS VSS VSS VDD VDD ls sky130_fd_sc_hd__buf_2
xlf     CF VSS VSS VDD VDD lf sky130_fd_sc_hd__buf_2

.control
tran 0.1n 1.3u 0 0.1n
meas tran tcs when v(RS)=0.4 rise=1
meas tran tts when v(CS)=0.9 rise=1
meas tran tcf when v(RF)=0.4 rise=1
meas tran ttf when v(CF)=0.9 rise=1
meas tran vts find v(RS) at=tts
meas tran vtf find v(RF) at=ttf
meas tran idd avg i(vdd) from=20n to=40n
let delay_slow_ns = (tts - tcs)*1e9
let delay_fast_ns = (ttf - tcf)*1e9
let trip_shift_mv = (vtf - vts)*1e3
print delay_slow_ns delay_fast_ns trip_shift_mv idd
.endc
.end
