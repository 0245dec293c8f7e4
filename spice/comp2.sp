* ---------------------------------------------------------------------------
* comp2.sp : two-stage comparator, PMOS input, hd inverter out
* ---------------------------------------------------------------------------
.subckt comp2 RAMP VIN CMP IREF PD_N VDD VSS

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* 5 uA diode, 20 uA tail, 30 uA second stage and 5 uA output source, W 10
* L 1 copies at gm/ID about 14 (gmid_pfet_01v8_tt), which leave the tail
* 0.15 V at ss with a 0.75 V common mode
xbias     IREF   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail1    TAIL   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58  m=4 mult=4
xtail2    TAIL2  IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58  m=6 mult=6

* ---------------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------------
* lvt input pair, because a standard pfet pair leaves no tail headroom at ss
* with 0.75 V common mode; W 20 L 1 sets the offset (gmid_pfet_01v8_lvt_tt,
* gm/ID about 14). The loads are resistors that hold A and B near 0.23 V, so
* the pair stays saturated with RAMP at V_R0 even at ff. Diode loads put A
* above 0.4 V there, the RAMP device went into triode and its gate
* capacitance bent the first segment ratio by 0.8 %.
xin1      A      RAMP   TAIL   VDD  sky130_fd_pr__pfet_01v8_lvt w=20    l=1     ad=5.8    as=5.8    pd=40.58  ps=40.58
xin2      B      VIN    TAIL   VDD  sky130_fd_pr__pfet_01v8_lvt w=20    l=1     ad=5.8    as=5.8    pd=40.58  ps=40.58
xra       A      VSS    VSS         sky130_fd_pr__res_high_po   w=1     l=70
xrb       B      VSS    VSS         sky130_fd_pr__res_high_po   w=1     l=70

* ---------------------------------------------------------------------------
* Second stage
* ---------------------------------------------------------------------------
* standard pfet pair, which takes the low A and B with 0.3 V across its tail
* at ss. The short nfet mirror keeps OUT near 0.3 Mohm, so it follows a slow
* ramp within a few ns. OUT rises when RAMP passes VIN.
xp1       D      B      TAIL2  VDD  sky130_fd_pr__pfet_01v8     w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
xp2       OUT    A      TAIL2  VDD  sky130_fd_pr__pfet_01v8     w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58
xn1       D      D      VSS    VSS  sky130_fd_pr__nfet_01v8     w=1.5   l=0.25  ad=0.435  as=0.435  pd=3.58   ps=3.58
xn2       OUT    D      VSS    VSS  sky130_fd_pr__nfet_01v8     w=1.5   l=0.25  ad=0.435  as=0.435  pd=3.58   ps=3.58

* ---------------------------------------------------------------------------
* Output and power down
* ---------------------------------------------------------------------------
* OUT idles at about 1 V, which left the hd inverter 15 uA of crowbar current
* at ff, so a current-limited stage restores full swing first. xn7 is a third
* of xn1 at a third of its current, so N1 switches at OUT's balance level at
* every corner. CMP is low while PD_N is low.
xn7       N1     OUT    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.25  ad=0.145  as=0.145  pd=1.58   ps=1.58
xp7       N1     IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58
xinv      N1     VSS    VSS    VDD  VDD  CMP  sky130_fd_sc_hd__inv_1

xpdn      PD_B   PD_N   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpdp      PD_B   PD_N   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.5   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xoffb     IREF   PD_N   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xoffo     OUT    PD_B   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xoffn     N1     PD_N   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* estimated wire load
cwire_out OUT VSS 2f
.ends comp2
