* ---------------------------------------------------------------------------
* ramp_gen.sp : segmented ramp with steered current DAC
* ---------------------------------------------------------------------------
.subckt ramp_gen RAMP VR0 IREF RRST SEG0 SEG1 SEG2 SEG3 PD_N VDD VSS

* ---------------------------------------------------------------------------
* Reference and cascode bias
* ---------------------------------------------------------------------------
* 13 parallel copies of the unit half (W 1, L 10) take the 2 uA, so a unit stack
* (two halves in series) mirrors 2 uA / 26 = 77 nA. A reference of another length
* missed the ratio by 1.8x, so only the unit device is used here.
* gm/ID about 8 at L 10 (gmid_pfet_01v8_tt extrapolated), chosen for matching.
xref0     IREF   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xref1     IREF   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xref2     IREF   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xref3     IREF   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xref4     IREF   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xref5     IREF   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xref6     IREF   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xref7     IREF   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xref8     IREF   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xref9     IREF   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xref10    IREF   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xref11    IREF   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xref12    IREF   IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58

* bias for the cascode gate, four units into an NMOS diode
* xcd at W 0.42 L 8 sits about 0.15 V below the unit VSG so the stacks keep
* 0.28 V of VDS at ss, 1.62 V (0.09 V above their VDSAT)
xbias0    VBN    IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xbias1    VBN    IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xbiasn    VBN    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
xcbn      VBC    VBN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
xcd0      VBC    VBC    VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=8     ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ---------------------------------------------------------------------------
* Unit array (common centroid)
* ---------------------------------------------------------------------------
* Units are listed row by row in a 4 x 4 array with the group of each unit:
*   row 0 : D E E D
*   row 1 : E A C E
*   row 2 : E C B E
*   row 3 : D E E D
* A always on (D0), B group 1 (D1), C group 2 (D2), D group 4 (D4), E group 8 (D8).
* The array is meant to be drawn with a ring of dummy units around it.
* unit 0
xsrca0    m0     IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xsrcb0    s0     IREF   m0     VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xcas0     D4     VBC    s0     VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=1     ad=0.145  as=0.145  pd=1.58   ps=1.58
* unit 1
xsrca1    m1     IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xsrcb1    s1     IREF   m1     VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xcas1     D8     VBC    s1     VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=1     ad=0.145  as=0.145  pd=1.58   ps=1.58
* unit 2
xsrca2    m2     IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xsrcb2    s2     IREF   m2     VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xcas2     D8     VBC    s2     VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=1     ad=0.145  as=0.145  pd=1.58   ps=1.58
* unit 3
xsrca3    m3     IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xsrcb3    s3     IREF   m3     VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xcas3     D4     VBC    s3     VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=1     ad=0.145  as=0.145  pd=1.58   ps=1.58
* unit 4
xsrca4    m4     IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xsrcb4    s4     IREF   m4     VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xcas4     D8     VBC    s4     VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=1     ad=0.145  as=0.145  pd=1.58   ps=1.58
* unit 5
xsrca5    m5     IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xsrcb5    s5     IREF   m5     VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xcas5     D0     VBC    s5     VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=1     ad=0.145  as=0.145  pd=1.58   ps=1.58
* unit 6
xsrca6    m6     IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xsrcb6    s6     IREF   m6     VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xcas6     D2     VBC    s6     VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=1     ad=0.145  as=0.145  pd=1.58   ps=1.58
* unit 7
xsrca7    m7     IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xsrcb7    s7     IREF   m7     VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xcas7     D8     VBC    s7     VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=1     ad=0.145  as=0.145  pd=1.58   ps=1.58
* unit 8
xsrca8    m8     IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xsrcb8    s8     IREF   m8     VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xcas8     D8     VBC    s8     VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=1     ad=0.145  as=0.145  pd=1.58   ps=1.58
* unit 9
xsrca9    m9     IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xsrcb9    s9     IREF   m9     VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xcas9     D2     VBC    s9     VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=1     ad=0.145  as=0.145  pd=1.58   ps=1.58
* unit 10
xsrca10   m10    IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xsrcb10   s10    IREF   m10    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xcas10    D1     VBC    s10    VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=1     ad=0.145  as=0.145  pd=1.58   ps=1.58
* unit 11
xsrca11   m11    IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xsrcb11   s11    IREF   m11    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xcas11    D8     VBC    s11    VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=1     ad=0.145  as=0.145  pd=1.58   ps=1.58
* unit 12
xsrca12   m12    IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xsrcb12   s12    IREF   m12    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xcas12    D4     VBC    s12    VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=1     ad=0.145  as=0.145  pd=1.58   ps=1.58
* unit 13
xsrca13   m13    IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xsrcb13   s13    IREF   m13    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xcas13    D8     VBC    s13    VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=1     ad=0.145  as=0.145  pd=1.58   ps=1.58
* unit 14
xsrca14   m14    IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xsrcb14   s14    IREF   m14    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xcas14    D8     VBC    s14    VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=1     ad=0.145  as=0.145  pd=1.58   ps=1.58
* unit 15
xsrca15   m15    IREF   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xsrcb15   s15    IREF   m15    VDD  sky130_fd_pr__pfet_01v8     w=1     l=10    ad=0.29   as=0.29   pd=2.58   ps=2.58
xcas15    D4     VBC    s15    VDD  sky130_fd_pr__pfet_01v8     w=0.5   l=1     ad=0.145  as=0.145  pd=1.58   ps=1.58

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
* C_R about 2.1 pF plus the comparator input gives U about 1.1 mV per clock.
* (10 k + R_on) * C_R is about 25 ns, inside the 30 ns reset budget.
xcr RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrst      RAMP   RRST   VR0    VSS  sky130_fd_pr__nfet_01v8     w=2     l=0.5   ad=0.58   as=0.58   pd=4.58   ps=4.58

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
