core_det : settled DET versus RF power at 2.4 GHz
* ---------------------------------------------------------------------------
* core_det.sp : detector core DET sweep over RF power
* ---------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/rms_core.sp
.option num_threads=1
.temp 27
.param vsup=1.8 amp=0.02

* supply and power-down drive
vdd   vdd     0 {vsup}
vpd   pdn_src 0 {vsup}
rpd   pdn_src pd_n 100

* bias stand-ins for bias_gen
iref  iref 0 10u
rirf  iref 0 100meg
ip    0 det 10u
ripd  det 0 100meg

* 50 ohm source into the tapped node and its own 50 ohm load
vrf   rfsrc 0 dc 0 sin(0 {2*amp} 2.4g 0 0 0)
rs    rfsrc rfin 50
rl    rfin 0 50

xcore rfin det iref pd_n vdd 0 rms_core

.control
set noaskquit
save v(det) i(vdd)
foreach p -24 -22 -20 -18 -16 -14 -12 -10 -8 -6 -4 0
  let a = sqrt(2*50*1e-3*10^($p/10))
  alterparam amp = $&a
  reset
  tran 15p 300n 0 15p
  meas tran detavg avg v(det) from=280n to=300n
  meas tran iavg avg i(vdd) from=280n to=300n
  echo "RESULT $p $&detavg $&iavg"
end
rusage
.endc
.end
