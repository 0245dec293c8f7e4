* psrr: supply rejection of DET at 1 MHz, RF off
* ---------------------------------------------------------------------------
* psrr.sp : detector output supply rejection
* ---------------------------------------------------------------------------
.include soc_ibias.sp

* ---- supply with the AC stimulus; the SoC bias source shares it ------------
vdd  vdd 0 dc {vdd} ac 1
vpd  pdn vdd 0
xsoc ibias vdd vdd soc_ibias

* ---- tapped node at rest ----------------------------------------------------
rtap rfin 0 25

* ---- detector core with its bias and the mux as DET's load -------------------
xbias ibias pdn iref_core iref_ramp iref_comp det vr0 vdd 0 bias_gen
xcore rfin det iref_core pdn vdd 0 rms_core
xtmux det vin atest 0 0 vdd 0 tmux

.control
set num_threads=1
ac lin 1 1e6 1e6
let psrr = -db(v(det))
echo "psrr_db = $&psrr"
.endc
.end
