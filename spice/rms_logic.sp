* ---------------------------------------------------------------------------
* rms_logic.sp : conversion logic as XSPICE gates
* ---------------------------------------------------------------------------

* Made by flow/xspice_logic.py from rtl/rms_ctrl.sv. The path is relative to
* this file.
.include ../build/rtl/rms_ctrl_gates.sp

.subckt rms_logic CLK TM OBS FORCE CMP PD_N RRST SEG0 SEG1 SEG2 SEG3 SDET SPAD
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 VALID VDD VSS params: vdd=1.8

* ---------------------------------------------------------------------------
* Input cells and bridges
* ---------------------------------------------------------------------------
* Every input enters through a kit hd cell, so the bridge sees a real edge
xin_clk   CLK   VSS VSS VDD VDD clk_a   sky130_fd_sc_hd__buf_2
xin_tm    TM    VSS VSS VDD VDD tm_a    sky130_fd_sc_hd__buf_1
xin_obs   OBS   VSS VSS VDD VDD obs_a   sky130_fd_sc_hd__buf_1
xin_force FORCE VSS VSS VDD VDD force_a sky130_fd_sc_hd__buf_1
xin_cmp   CMP   VSS VSS VDD VDD cmp_a   sky130_fd_sc_hd__buf_1
ain [clk_a tm_a obs_a force_a cmp_a] [clk_d tm_d obs_d force_d cmp_d] logic_in

* ---------------------------------------------------------------------------
* Logic
* ---------------------------------------------------------------------------
xcontrol clk_d tm_d obs_d force_d cmp_d
+ pd_n_d rrst_d seg0_d seg1_d seg2_d seg3_d sdet_d spad_d
+ code0_d code1_d code2_d code3_d code4_d code5_d code6_d valid_d rms_ctrl_gates

* ---------------------------------------------------------------------------
* Output bridges
* ---------------------------------------------------------------------------
aanalog [pd_n_d rrst_d seg0_d seg1_d seg2_d seg3_d sdet_d spad_d]
+       [pd_n_a rrst_a seg0_a seg1_a seg2_a seg3_a sdet_a spad_a] logic_out
acode   [code0_d code1_d code2_d code3_d code4_d code5_d code6_d valid_d]
+       [CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 VALID] logic_out

* Bridges cannot follow the VDD pin, so the threshold and high level come
* from the vdd parameter, which the instance must set to the deck supply.
.model logic_in  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model logic_out dac_bridge (out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* ---------------------------------------------------------------------------
* Drivers into the analog blocks
* ---------------------------------------------------------------------------
xout_pd_n pd_n_a VSS VSS VDD VDD PD_N sky130_fd_sc_hd__buf_2
xout_rrst rrst_a VSS VSS VDD VDD RRST sky130_fd_sc_hd__buf_2
xout_seg0 seg0_a VSS VSS VDD VDD SEG0 sky130_fd_sc_hd__buf_2
xout_seg1 seg1_a VSS VSS VDD VDD SEG1 sky130_fd_sc_hd__buf_2
xout_seg2 seg2_a VSS VSS VDD VDD SEG2 sky130_fd_sc_hd__buf_2
xout_seg3 seg3_a VSS VSS VDD VDD SEG3 sky130_fd_sc_hd__buf_2
xout_sdet sdet_a VSS VSS VDD VDD SDET sky130_fd_sc_hd__buf_2
xout_spad spad_a VSS VSS VDD VDD SPAD sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Estimated wire loads to the analog blocks
* ---------------------------------------------------------------------------
cwire_pd_n PD_N VSS 10f
cwire_rrst RRST VSS 5f
cwire_seg0 SEG0 VSS 5f
cwire_seg1 SEG1 VSS 5f
cwire_seg2 SEG2 VSS 5f
cwire_seg3 SEG3 VSS 5f
cwire_sdet SDET VSS 5f
cwire_spad SPAD VSS 5f
cwire_cmp  CMP  VSS 5f

.ends rms_logic
