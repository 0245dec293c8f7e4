* ---------------------------------------------------------------------------
* soc_ibias.sp : the SoC's 10 uA bias source, a PMOS mirror
* ---------------------------------------------------------------------------
* The reference branch runs from its own supply VREF so that only the
* output device's current is drawn from the monitor's VDD.
.subckt soc_ibias OUT VDD VREF
iref  gate 0 10u
xdiode gate gate VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout   OUT  gate VDD  VDD  sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends soc_ibias
