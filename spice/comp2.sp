* ---------------------------------------------------------------------------
* comp2.sp : two-stage comparator, PMOS input, hd inverter out
* ---------------------------------------------------------------------------
.subckt comp2 RAMP VIN CMP IREF PD_N VDD VSS

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* 5 uA diode, 25 uA tail, 30 uA second stage. W 10 L 1 copies sit at gm/ID
* 13.5 (tt) to 15 (ss) with a 0.10 V saturation voltage at ss. There the
* second-stage tail keeps 0.19 V, and the first tail 0.11 V with a 0.75 V
* common mode, which costs it 9 % of its current.
xbias     IREF   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58
xtail1    TAIL   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58  m=5 mult=5
xtail2    TAIL2  IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=10    l=1     ad=2.9    as=2.9    pd=20.58  ps=20.58  m=6 mult=6

* ---------------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------------
* lvt input pair, because a standard pfet pair leaves no tail headroom at ss
* with 0.75 V common mode. The kit gives the lvt pfet 10.9 mV um of threshold
* mismatch, so the offset row needs about 90 um2 a side: W 60 L 1.5 gives
* 1.6 mV of offset sigma from the pair, against 3.4 mV for the W 20 L 1 pair
* of the first cut. Carrying the whole tail it sits at gm/ID 11 (ff) to
* 15 (ss), with 0.30 V of VSD against a 0.17 V saturation voltage at ff and
* RAMP at 0.05 V, so its gate capacitance does not jump as the ramp starts.
* The pair adds about 85 fF to RAMP, which the ramp's C_R gives back.
xin1      A      RAMP   TAIL   VDD  sky130_fd_pr__pfet_01v8_lvt w=60    l=1.5   ad=17.4   as=17.4   pd=120.58 ps=120.58
xin2      B      VIN    TAIL   VDD  sky130_fd_pr__pfet_01v8_lvt w=60    l=1.5   ad=17.4   as=17.4   pd=120.58 ps=120.58
xra       A      VSS    VSS         sky130_fd_pr__res_high_po   w=1     l=60
xrb       B      VSS    VSS         sky130_fd_pr__res_high_po   w=1     l=60

* ---------------------------------------------------------------------------
* Second stage
* ---------------------------------------------------------------------------
* Standard pfet pair, W 8 L 0.35 at gm/ID 12.6, whose offset is divided by
* the first stage gain. The L 0.2 nfet mirror keeps OUT low in impedance,
* so the stage lags the ramp by only 1.5 ns at ss. An L 0.5 mirror halved
* its share of the offset but took the delay at ss from 5.8 to 9.6 ns.
* OUT rises when RAMP passes VIN.
xp1       D      B      TAIL2  VDD  sky130_fd_pr__pfet_01v8     w=8     l=0.35  ad=2.32   as=2.32   pd=16.58  ps=16.58
xp2       OUT    A      TAIL2  VDD  sky130_fd_pr__pfet_01v8     w=8     l=0.35  ad=2.32   as=2.32   pd=16.58  ps=16.58
xn1       D      D      VSS    VSS  sky130_fd_pr__nfet_01v8     w=1.5   l=0.2   ad=0.435  as=0.435  pd=3.58   ps=3.58
xn2       OUT    D      VSS    VSS  sky130_fd_pr__nfet_01v8     w=1.5   l=0.2   ad=0.435  as=0.435  pd=3.58   ps=3.58

* ---------------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------------
* Current-limited stage: xn7 has the mirror's length, so N1 switches close
* to OUT's balance level, and the stage draws no current before the trip
* because OUT idles low. xp7 is a short device, not a copy of the bias unit,
* because the W 10 copy's drain overlap coupled N1's full swing into IREF
* and moved the bias diode's current by up to 3 % at every trip. xc7, gated
* from VDD, keeps xn7's gate-drain capacitance off OUT.
xn7       N7     OUT    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1.33  l=0.2   ad=0.3857 as=0.3857 pd=3.24   ps=3.24
xc7       N1     VDD    N7     VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xp7       N1     IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.25  ad=0.58   as=0.58   pd=4.58   ps=4.58

* At 1.62 V and -20 C the hd inverter switches with both devices in weak
* inversion and took 2 ns to follow N1, so an lvt inverter takes N1 first.
* The second one restores the polarity, CMP rising when RAMP passes VIN.
* The hvt header opens the lvt pfet's supply while PD_N is low, because that
* pfet alone leaks 0.4 uA at ff and 85 C.
xi1n      X1     N1     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xi1h      XH     PD_B   VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xi1p      X1     N1     XH     VDD  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xi2n      X2     X1     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xi2p      X2     X1     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xinv      X2     VSS    VSS    VDD  VDD  CMP  sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------
* Power down
* ---------------------------------------------------------------------------
* CMP is low while PD_N is low.
xpdn      PD_B   PD_N   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpdp      PD_B   PD_N   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.5   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xoffb     IREF   PD_N   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xoffo     OUT    PD_B   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xoffn     N1     PD_N   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* estimated wire load
cwire_out OUT VSS 2f
.ends comp2
