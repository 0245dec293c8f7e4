* ---------------------------------------------------------------------------
* bias_gen.sp : IBIAS mirrors, pedestal current and ramp reset level
* ---------------------------------------------------------------------------
* NMOS unit W 1 L 2 at 2 uA sits near gm/ID 8 (gmid_nfet_01v8_tt, 3.4 uA/um).
* PMOS unit W 2 L 2 at 2 uA sits near gm/ID 8 (gmid_pfet_01v8_tt, 0.94 uA/um);
* gm/gds 330 at L 2 keeps the pedestal source at 4 Mohm, so a 50 mV supply
* step moves DET by about 0.1 mV with no cascode.

.subckt bias_gen IBIAS PD_N IREF_CORE IREF_RAMP IREF_COMP IP VR0 VDD VSS

* ---- power-down control ----------------------------------------------------
* L 0.5 keeps the inverter's off leakage low at ff and 85 C
xinvp pdb PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn pdb PD_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* IBIAS pin opens in sleep, so the SoC source collapses
xsw    IBIAS PD_N nb   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclamp nb    pdb  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpup   pg    PD_N VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- IBIAS diode, five units for 10 uA -------------------------------------
xd1 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- core reference, 10 uA -------------------------------------------------
xc1 IREF_CORE nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2 IREF_CORE nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3 IREF_CORE nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4 IREF_CORE nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc5 IREF_CORE nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- ramp reference, 2 uA --------------------------------------------------
xr1 IREF_RAMP nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- comparator reference, 5 uA -------------------------------------------
* half-unit steps are not needed here, so one wider device serves
xk1 IREF_COMP nb VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58

* ---- PMOS diode, 2 uA ------------------------------------------------------
xpd pg nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- pedestal current I_P, 10 uA into DET ----------------------------------
xip1 IP pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xip2 IP pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xip3 IP pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xip4 IP pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xip5 IP pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- ramp reset level V_R0, 10 uA into R_R0 --------------------------------
* R_R0 is built from the same res_high_po unit as R_f, so V_R0 tracks V_P
xir1 VR0 pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xir2 VR0 pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xir3 VR0 pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xir4 VR0 pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xir5 VR0 pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrr1 VR0 r1 VSS sky130_fd_pr__res_high_po w=1 l=5
xrr2 r1  r2 VSS sky130_fd_pr__res_high_po w=1 l=5
xrr3 r2  r3 VSS sky130_fd_pr__res_high_po w=1 l=5
xrr4 r3  r4 VSS sky130_fd_pr__res_high_po w=1 l=5
xrr5 r4  VSS VSS sky130_fd_pr__res_high_po w=1 l=5

* ---- wire loads (estimated) ------------------------------------------------
cwire_nb  nb  VSS 5f
cwire_pg  pg  VSS 5f
cwire_vr0 VR0 VSS 10f

.ends bias_gen
