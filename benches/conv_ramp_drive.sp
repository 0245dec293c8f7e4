* ---------------------------------------------------------------------------
* conv_ramp_drive.sp : ramp_gen with its bias and logic drive
* ---------------------------------------------------------------------------
vsup sup 0 1.8
rsup sup VDD 1
vss VSS 0 0
iref IREF VSS 2u
rref IREF VSS 100meg
vr0 vr0s VSS 0.09
rr0 vr0s VR0 10k
vpd PD_N_in 0 pwl(0 0 1.0000e-07 0 1.0010e-07 1.8)
xbpd PD_N_in VSS VSS VDD VDD PD_N sky130_fd_sc_hd__buf_2
vrst RRST_in 0 pwl(0 1.8 1.6000e-06 1.8 1.6001e-06 0 5.6625e-06 0 5.6626e-06 1.8 5.9125e-06 1.8 5.9126e-06 0)
xbrst RRST_in VSS VSS VDD VDD RRST sky130_fd_sc_hd__buf_2
vs0 SEG0_in 0 pwl(0 0 3.6000e-06 0 3.6001e-06 1.8 5.6625e-06 1.8 5.6626e-06 0)
xbs0 SEG0_in VSS VSS VDD VDD SEG0 sky130_fd_sc_hd__buf_2
vs1 SEG1_in 0 pwl(0 0 4.1000e-06 0 4.1001e-06 1.8 5.6625e-06 1.8 5.6626e-06 0)
xbs1 SEG1_in VSS VSS VDD VDD SEG1 sky130_fd_sc_hd__buf_2
vs2 SEG2_in 0 pwl(0 0 4.6000e-06 0 4.6001e-06 1.8 5.6625e-06 1.8 5.6626e-06 0)
xbs2 SEG2_in VSS VSS VDD VDD SEG2 sky130_fd_sc_hd__buf_2
vs3 SEG3_in 0 pwl(0 0 5.1000e-06 0 5.1001e-06 1.8 5.6625e-06 1.8 5.6626e-06 0)
xbs3 SEG3_in VSS VSS VDD VDD SEG3 sky130_fd_sc_hd__buf_2
xdut RAMP VR0 IREF RRST SEG0 SEG1 SEG2 SEG3 PD_N VDD VSS ramp_gen
