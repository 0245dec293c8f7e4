* ---------------------------------------------------------------------------
* rms_filt.sp : detector load and ripple filter
* ---------------------------------------------------------------------------
.subckt rms_filt DET VSS

* R_f, five segments equal to those of R_R0 in bias_gen, about 10 kohm
xrf1 det r1  vss sky130_fd_pr__res_high_po w=1 l=5
xrf2 r1  r2  vss sky130_fd_pr__res_high_po w=1 l=5
xrf3 r2  r3  vss sky130_fd_pr__res_high_po w=1 l=5
xrf4 r3  r4  vss sky130_fd_pr__res_high_po w=1 l=5
xrf5 r4  vss vss sky130_fd_pr__res_high_po w=1 l=5

* C_f, pole near 20 MHz with R_f
xcf det vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends rms_filt
