* ---------------------------------------------------------------------------
* rms_monitor.sp : monitor channel top level
* ---------------------------------------------------------------------------
* The leaf cells (rms_core, bias_gen, tmux, ramp_gen, comp2) are supplied by
* the sign-off tool or by the bench, so only the logic wrapper is included.
.include rms_logic.sp

.subckt rms_monitor VDD VSS RFIN IBIAS CLK TM OBS FORCE ATEST
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 VALID

* ---- detector ---------------------------------------------------------------
xcore RFIN DET IREF_CORE PD_N VDD VSS rms_core
xbias IBIAS PD_N IREF_CORE IREF_RAMP IREF_COMP DET VR0 VDD VSS bias_gen

* ---- test mux ---------------------------------------------------------------
xtmux DET VIN ATEST SDET SPAD VDD VSS tmux

* ---- converter --------------------------------------------------------------
xramp RAMP VR0 IREF_RAMP RRST SEG0 SEG1 SEG2 SEG3 PD_N VDD VSS ramp_gen
xcomp RAMP VIN CMP IREF_COMP PD_N VDD VSS comp2

* ---- logic ------------------------------------------------------------------
xlogic CLK TM OBS FORCE CMP PD_N RRST SEG0 SEG1 SEG2 SEG3 SDET SPAD
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 VALID VDD VSS rms_logic vdd={vdd}

* ---- wire loads (estimated) -------------------------------------------------
cwire_det  DET  VSS 20f
cwire_vin  VIN  VSS 20f
cwire_ramp RAMP VSS 20f
cwire_vr0  VR0  VSS 20f
cwire_pdn  PD_N VSS 30f
cwire_rrst RRST VSS 20f

.ends rms_monitor
