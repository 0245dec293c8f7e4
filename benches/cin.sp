* cin: RFIN capacitance of the detector core at 2.4 GHz, on and off
* ---------------------------------------------------------------------------
* cin.sp : detector core input capacitance
* ---------------------------------------------------------------------------
.include soc_ibias.sp
.param pdlevel = {vdd}

* ---- supplies and bias ------------------------------------------------------
vdd  vdd  0 {vdd}
vref vref 0 {vdd}
vpd  pdn  0 {pdlevel}
xsoc ibias vdd vref soc_ibias

* ---- tapped node: 50 ohm source into its 50 ohm load --------------------------
vrf  src 0 dc 0 ac 2
rsrc src tap 50
rtap tap 0 50
vam  tap rfin 0

* ---- detector core with its bias and the mux as DET's load -------------------
xbias ibias pdn iref_core iref_ramp iref_comp det vr0 vdd 0 bias_gen
xcore rfin det iref_core pdn vdd 0 rms_core
xtmux det vin atest 0 0 vdd 0 tmux

.control
set num_threads=1
ac lin 1 2.4e9 2.4e9
let c_on = imag(i(vam)/v(rfin))/(2*pi*2.4e9)*1e15
echo "c_ff = $&c_on"
alterparam pdlevel = 0
reset
ac lin 1 2.4e9 2.4e9
let c_off = imag(i(vam)/v(rfin))/(2*pi*2.4e9)*1e15
echo "c_ff = $&c_off"
.endc
.end
