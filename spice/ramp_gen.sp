* ---------------------------------------------------------------------------
* ramp_gen.sp : segmented ramp with steered current DAC
* ---------------------------------------------------------------------------
.subckt ramp_gen RAMP VR0 IREF RRST SEG0 SEG1 SEG2 SEG3 PD_N VDD VSS

* ---------------------------------------------------------------------------
* Reference and cascode bias
* ---------------------------------------------------------------------------
* One W 4 L 4 pfet and three hvt W 1 L 2.25 pfets share the 2 uA, which
* sets the unit stack to 74 nA at tt. The hvt share of the current grows
* with temperature and falls at the slow corner, so the unit current rises
* 1.4 % at ss_1v62_m20C and falls 2.7 % at ff_1v98_85C. That works against
* C_R's own spread (+11.8 % and -11.1 % with its junctions), which alone puts
* U outside its row at both corners. The first cut's 13 unit halves moved the
* unit current the other way (-2.3 % and +1.8 %).
* Only the units' mismatch sets the segment ratios, so the reference is
* small: 23 um2 of gate against the 130 um2 of the first cut. With the
* smaller gate the line settles 0.3 us sooner after the wake.
xref     IREF   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=4     l=4     ad=1.16   as=1.16   pd=8.58   ps=8.58
xrefh    IREF   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=1     l=2.25  ad=0.29   as=0.29   pd=2.58   ps=2.58   m=3 mult=3

* bias for the cascode gate, four units into an NMOS diode
* xcd at W 0.42 L 8 sits about 0.15 V below the unit VSG so the stacks keep
* 0.28 V of VDS at ss, 1.62 V (0.09 V above their VDSAT)
xbias VBN    IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58 m=2 mult=2
xbiasn    VBN    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
xcbn      VBC    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
xcd0      VBC    VBC    VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=8     ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ---------------------------------------------------------------------------
* Unit array (common centroid)
* ---------------------------------------------------------------------------
* The array is drawn common-centroid with a ring of dummy units, in the
* placement below. The units of one group are switched together, so each
* group is simulated as one stack of m=N mult=N devices, which draws the
* mismatch of the group's mean as its separate units would.
*   row 0 : D E E D
*   row 1 : E A C E
*   row 2 : E C B E
*   row 3 : D E E D
* A always on (D0), B group 1 (D1), C group 2 (D2), D group 4 (D4), E group 8 (D8).
* group 0, units 5
xsrca0 m0 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrcb0 s0 IREF m0 VDD sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas0 D0 VBC s0 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* group 1, units 10
xsrca1 m1 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrcb1 s1 IREF m1 VDD sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas1 D1 VBC s1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* group 2, units 6 9
xsrca2 m2 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xsrcb2 s2 IREF m2 VDD sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xcas2 D2 VBC s2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
* group 4, units 0 3 12 15
xsrca4 m4 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xsrcb4 s4 IREF m4 VDD sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xcas4 D4 VBC s4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
* group 8, units 1 2 4 7 8 11 13 14
xsrca8 m8 IREF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xsrcb8 s8 IREF m8 VDD sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xcas8 D8 VBC s8 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8

* ---------------------------------------------------------------------------
* Group steering
* ---------------------------------------------------------------------------
* One switch pair per group at the cascode drains, so the cascoded sources never
* stop. Both switches stay saturated over the ramp range, which keeps their
* channel charge off RAMP. The dump side turns off three gate delays after the
* ramp side turns on (make before break). Each group has a dummy on RAMP driven
* by the rising dump gate to cancel the overlap charge of the falling ramp gate.
xon0      RAMP   VSS    D0     VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xon1      RAMP   SEGB0  D1     VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xoff1     VSS    DG0    D1     VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xdum1     RAMP   DG0    RAMP   VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xon2      RAMP   SEGB1  D2     VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xoff2     VSS    DG1    D2     VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xdum2     RAMP   DG1    RAMP   VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xon4      RAMP   SEGB2  D4     VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xoff4     VSS    DG2    D4     VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xdum4     RAMP   DG2    RAMP   VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xon8      RAMP   SEGB3  D8     VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xoff8     VSS    DG3    D8     VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xdum8     RAMP   DG3    RAMP   VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* gate drive, hvt pull-ups and L 0.25 pull-downs to keep sleep leakage low
xinvn0    SEGB0  SEG0   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.25  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xinvp0    SEGB0  SEG0   VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xd1n0     SD1_0  SEGB0  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.25  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xd1p0     SD1_0  SEGB0  VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xd2n0     SD2_0  SD1_0  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.25  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xd2p0     SD2_0  SD1_0  VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xd3n0     DG0    SD2_0  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.25  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xd3p0     DG0    SD2_0  VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xinvn1    SEGB1  SEG1   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.25  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xinvp1    SEGB1  SEG1   VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xd1n1     SD1_1  SEGB1  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.25  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xd1p1     SD1_1  SEGB1  VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xd2n1     SD2_1  SD1_1  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.25  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xd2p1     SD2_1  SD1_1  VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xd3n1     DG1    SD2_1  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.25  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xd3p1     DG1    SD2_1  VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xinvn2    SEGB2  SEG2   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.25  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xinvp2    SEGB2  SEG2   VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xd1n2     SD1_2  SEGB2  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.25  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xd1p2     SD1_2  SEGB2  VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xd2n2     SD2_2  SD1_2  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.25  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xd2p2     SD2_2  SD1_2  VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xd3n2     DG2    SD2_2  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.25  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xd3p2     DG2    SD2_2  VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xinvn3    SEGB3  SEG3   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.25  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xinvp3    SEGB3  SEG3   VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xd1n3     SD1_3  SEGB3  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.25  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xd1p3     SD1_3  SEGB3  VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xd2n3     SD2_3  SD1_3  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.25  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xd2p3     SD2_3  SD1_3  VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xd3n3     DG3    SD2_3  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.25  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xd3p3     DG3    SD2_3  VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* ---------------------------------------------------------------------------
* Ramp capacitor and reset
* ---------------------------------------------------------------------------
* C_R of 1.9 pF with the comparator input and the junction trim gives U of
* 1.07 mV per clock at tt. (R_R0 + R_on) C is 22.7 ns at tt and 27.6 ns at
* ss, where 8 clocks leave 0.085 U of a full ramp. A W 2 switch left 0.15 U.
* The half-size dummy, driven from the inverted RRST, takes back the channel
* charge that the switch leaves on RAMP as it opens.
xcr       RAMP   VSS    sky130_fd_pr__cap_mim_m3_1 w=30.9 l=30.9

* Junction trim on RAMP. The comparator's input capacitance grows near the
* top of the ramp at ff, which bent the last segment ratio to 1.9895. The
* drain junctions of these off nfets fall from 36 to 30 fF as RAMP rises
* from 0.1 to 0.7 V (ff) and take part of that back. L 0.5 keeps their
* leakage at 0.23 % of a unit at ff and 85 C.
xjct      RAMP   VSS    VSS    VSS  sky130_fd_pr__nfet_01v8     w=5     l=0.5   ad=1.45   as=1.45   pd=10.58  ps=10.58  m=9 mult=9
xrst      RAMP   RRST   VR0    VSS  sky130_fd_pr__nfet_01v8     w=6     l=0.5   ad=1.74   as=1.74   pd=12.58  ps=12.58
xrdum     RAMP   RRSTB  RAMP   VSS  sky130_fd_pr__nfet_01v8     w=3     l=0.5   ad=0.87   as=0.87   pd=6.58   ps=6.58
xrstn     RRSTB  RRST   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.25  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xrstp     RRSTB  RRST   VDD    VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* ---------------------------------------------------------------------------
* Power down
* ---------------------------------------------------------------------------
xpdn      PD_B   PD_N   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpdp      PD_B   PD_N   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.5   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xoffp     IREF   PD_N   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xoffc     VBC    PD_N   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xoffn     VBN    PD_B   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xoffr     RAMP   PD_B   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* estimated wire load
cwire_ramp RAMP VSS 20f
.ends ramp_gen
