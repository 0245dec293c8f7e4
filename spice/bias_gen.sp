* ---------------------------------------------------------------------------
* bias_gen.sp : IBIAS mirrors, pedestal current and ramp reset level
* ---------------------------------------------------------------------------
* NMOS unit W 1 L 2 at 2 uA sits near gm/ID 8 (gmid_nfet_01v8_tt, 3.4 uA/um).
* PMOS unit W 1 L 4 at 1 uA sits near gm/ID 7 (gmid_pfet_01v8_tt at L 2,
* 1.8 uA/um scaled by L). W 1 L 2 units spread V_P less V_R0 from 6.9 to
* 12.2 mV over the mismatch samples. W 2 L 8 units held it within 7.8 to
* 11.0 mV, but their gate area on pg (21 units) was still settling at the end
* of the wake at ss and moved V_R0 by 0.2 U. The long channel keeps the
* pedestal source above 8 Mohm, so a 50 mV supply step moves DET by about
* 0.1 mV with no cascode.

.subckt bias_gen IBIAS PD_N IREF_CORE IREF_RAMP IREF_COMP IP VR0 VDD VSS

* ---- power-down control ----------------------------------------------------
* L 0.5 keeps the inverter's off leakage low at ff and 85 C
xinvp pdb PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn pdb PD_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* IBIAS pin opens in sleep, so the SoC source collapses.
* The switch is lvt because its source sits on the diode, 0.76 V above its
* body at ss and -20 C: a standard nfet there passed only 6.7 uA and left the
* SoC's mirror in triode, which starved every bias at the slow corner.
xsw    IBIAS PD_N nb   VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclamp nb    pdb  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpup   pg    PD_N VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- IBIAS diode, five units for 10 uA -------------------------------------
xd  nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 mult=5

* ---- core reference, 10 uA -------------------------------------------------
xc  IREF_CORE nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 mult=5

* ---- ramp reference, 2 uA --------------------------------------------------
xr1 IREF_RAMP nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- comparator reference, 5 uA -------------------------------------------
* five half units, because one W 10 device drew 20 % more than 2.5 units at ff
xk1 IREF_COMP nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5

* ---- PMOS diode, 2 uA ------------------------------------------------------
xpd pg nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2

* ---- pedestal current I_P, 10 uA into DET ----------------------------------
xip IP pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10

* ---- ramp reset level V_R0, 9 uA into R_R0 ---------------------------------
* R_R0 is five res_high_po segments equal to those of R_f, and nine units
* against the ten of I_P put V_R0 10 mV under V_P at every corner.
xir VR0 pg VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=9 mult=9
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
