* ---------------------------------------------------------------------------
* comp2.sp : two-stage comparator, PMOS input, hd inverter out
* ---------------------------------------------------------------------------
.subckt comp2 RAMP VIN CMP IREF PD_N VDD VSS

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* 5 uA diode and a 30 uA tail, gm/ID about 7 at L 1 (gmid_pfet_01v8_tt)
xbias     IREF   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail0    TAIL   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail1    TAIL   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail2    TAIL   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail3    TAIL   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail4    TAIL   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail5    TAIL   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58

* ---------------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------------
* lvt input pair, because a standard pfet pair leaves no tail headroom at ss
* with 0.75 V common mode. The pair is kept at W 20 since its gate capacitance
* loads RAMP nonlinearly (a W 100 pair moved the first segment ratio by 2.3 %).
* gm/ID about 5 at L 1 (gmid_pfet_01v8_lvt_tt).
xin1      A      RAMP   TAIL   VDD  sky130_fd_pr__pfet_01v8_lvt w=20    l=1     ad=5.8    as=5.8    pd=40.58  ps=40.58
xin2      B      VIN    TAIL   VDD  sky130_fd_pr__pfet_01v8_lvt w=20    l=1     ad=5.8    as=5.8    pd=40.58  ps=40.58
xlda      A      A      VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58
xldb      B      B      VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58

* ---------------------------------------------------------------------------
* Second stage
* ---------------------------------------------------------------------------
* xm8 is 5 % wider than xm7 to centre OUT on the inverter threshold at tt.
xm5_0     C      A      VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=3     l=2     ad=0.87   as=0.87   pd=6.58   ps=6.58
xm6_0     OUT    B      VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=3     l=2     ad=0.87   as=0.87   pd=6.58   ps=6.58
xm7       C      C      VDD    VDD  sky130_fd_pr__pfet_01v8     w=3     l=2     ad=0.87   as=0.87   pd=6.58   ps=6.58
xm8       OUT    C      VDD    VDD  sky130_fd_pr__pfet_01v8     w=3.15  l=2     ad=0.9135 as=0.9135 pd=6.88   ps=6.88

* ---------------------------------------------------------------------------
* Output and power down
* ---------------------------------------------------------------------------
* CMP is low while PD_N is low because OUT is pulled to VDD
xoffb     IREF   PD_N   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xoffc     C      PD_N   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xoffo     OUT    PD_N   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xinv      OUT    VSS    VSS    VDD  VDD  CMP  sky130_fd_sc_hd__inv_1

* estimated wire load
cwire_out OUT VSS 2f
.ends comp2
