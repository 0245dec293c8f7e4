* ---------------------------------------------------------------------------
* rms_filt.sp : detector load and ripple filter
* ---------------------------------------------------------------------------
.subckt rms_filt DET VSS

* R_f 10 kohm sets V_P with the 10 uA pedestal, pole near 20 MHz with C_f
xrf det vss vss sky130_fd_pr__res_high_po w=1.41 l=42
xcf det vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* estimated wire loads
cwire_det det vss 5f
.ends rms_filt
