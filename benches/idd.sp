* idd: test-mode supply current at -4 dBm, clocked
* ---------------------------------------------------------------------------
* idd.sp : test-mode supply current
* ---------------------------------------------------------------------------
.include soc_ibias.sp
.include ../spice/rms_monitor.sp

* The logic core's own current comes from its routed netlist and Liberty,
* added by idd_logic.py. Its interface cells and the XSPICE gates' loads are
* simulated here.
.param clock = 31.25n
.option klu

* ---- supplies and bias ------------------------------------------------------
vsup vdd  0 {vdd}
vref vref 0 {vdd}
xsoc ibias vdd vref soc_ibias

* ---- tester: clock, TM, OBS and FORCE through 50 ohm ---------------------------
vclk clks 0 pulse(0 {vdd} 0 1n 1n {clock/2-1n} {clock})
rclk clks clk 50
vtm  tms  0 pwl(0 0 50n 0 51n {vdd})
rtm  tms  tm 50
robs obs 0 50
rfrc force 0 50
catest atest 0 2p
ratest atest 0 1g

* ---- -4 dBm at the tapped node --------------------------------------------------
vrf  rfsrc 0 sin(0 0.39905 2.4g 0 0 0)
rsrc rfsrc rfin 50
rtap rfin 0 50

* ---- the monitor and its output loads -------------------------------------------
xdut vdd 0 rfin ibias clk tm obs force atest code0 code1 code2 code3 code4 code5 code6 valid rms_monitor
cl0 code0 0 50f
cl1 code1 0 50f
cl2 code2 0 50f
cl3 code3 0 50f
cl4 code4 0 50f
cl5 code5 0 50f
cl6 code6 0 50f
clv valid 0 50f

.control
set num_threads=1
save i(vsup) v(xdut.rrst) v(vdd)
tran 0.5n 6u 0 40p

* one whole conversion, from its first reset clock to the next reset
let half = v(vdd)[1]/2
meas tran tcount when v(xdut.rrst)=$&half fall=1
let tstart = tcount - 8*31.25n
let tend = tcount + 130*31.25n
meas tran isup avg i(vsup) from=$&tstart to=$&tend
let analog_ma = -isup*1e3
echo "analog_ma = $&analog_ma"
.endc
.end
