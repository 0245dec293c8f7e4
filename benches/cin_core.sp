* cin_core: RFIN capacitance of the extracted detector core at 2.4 GHz, on and off
* ---------------------------------------------------------------------------
* cin_core.sp : input capacitance of the drawn detector core
* ---------------------------------------------------------------------------
.include soc_ibias.sp
.param pdlevel = {vdd}

* ---- supplies ----------------------------------------------------------------
vdd  vdd  0 {vdd}
vref vref 0 {vdd}
vpd  pdn  0 {pdlevel}
xsoc ibias vdd vref soc_ibias

* ---- bias mirrors: 10 uA out of IREF, 10 uA of pedestal into DET -------------
* The IBIAS switch opens in sleep, as in the bias generator, so every
* mirror turns off with PD_N.
xsw  ibias pdn nb 0   sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xd   nb    nb  0  0   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 mult=5
xc   iref  nb  0  0   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 mult=5
xpd  pg    nb  0  0   sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0  pg    pg  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xip  det   pg  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10

* ---- tapped node: 50 ohm source into its 50 ohm load --------------------------
vrf  src 0 dc 0 ac 2
rsrc src tap 50
rtap tap 0 50
vam  tap rfin 0

* ---- detector core ---------------------------------------------------------------
xcore rfin det iref pdn vdd 0 rms_core

* ---- DET load: closed mux gate into the comparator input --------------------------
epdb pdb 0 vol='{vdd}-v(pdn)'
xtgn det pdn vin 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp det pdb vin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp 0   vin 0   vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
