* ---------------------------------------------------------------------------
* rms_vi.sp : RF voltage-to-current stage with DC removal
* ---------------------------------------------------------------------------
.subckt rms_vi RFIN X IREF PD_N VDD VSS

* ---------------------------------------------------------------------------
* power down
* ---------------------------------------------------------------------------
xmip  pdb  pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmin  pdb  pd_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsir iref pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmspg pg   pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmscp vcp  pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsgn gn   pdb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsvg vg   pdb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* reference mirror, 10 uA per leg
* ---------------------------------------------------------------------------
* gm/ID 10 at L 1, gmid_pfet_01v8_lvt_tt
xmp0 iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmpa vg   iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmpb gn   iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* tail reference
* gm/ID 12 at L 1, gmid_nfet_01v8_tt
xnref gn gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* gate bias V_G
* ---------------------------------------------------------------------------
* The replica runs at a lower density than M1, so R_S is set for a source
* level near 0.25 V at the stage rather than at the replica.
xm1r vg vg vsr vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xrs  vsr vss vss sky130_fd_pr__res_high_po w=0.35 l=40
xcvg vg vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* output mirror cascode gate, about 0.3 V of source-drain left on P1 and P2
xnc1 vcp gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcp vcpd vcp vss sky130_fd_pr__res_high_po w=0.35 l=40
xpcd vcpd vcpd vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xcvcp vcp vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* ---------------------------------------------------------------------------
* input coupling
* ---------------------------------------------------------------------------
xcc rfin g sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xrg vg g vss sky130_fd_pr__res_high_po w=0.35 l=50

* ---------------------------------------------------------------------------
* common-source stage, 150 uA
* ---------------------------------------------------------------------------
* gm/ID 6 at L 0.15, gmid_nfet_01v8_tt
xm1_1 d g s vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm1_2 d g s vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm1_3 d g s vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm1_4 d g s vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xcin s vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* tail, 15 x reference, bypassed by Cin (gm/(2*pi*Cin) near 150 MHz)
xm2_1 s gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2_2 s gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2_3 s gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2_4 s gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2_5 s gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2_6 s gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---------------------------------------------------------------------------
* output mirror 1:2, cascoded, gate resistor for bandwidth
* ---------------------------------------------------------------------------
* gm/ID 8 at L 0.15, gmid_pfet_01v8_tt
xp1_1 e pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp1_2 e pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp1_3 e pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp1_4 e pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp1c_1 d vcp e vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp1c_2 d vcp e vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrbw d pg vss sky130_fd_pr__res_high_po w=0.35 l=1.5
xp2_1 f pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2_2 f pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2_3 f pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2_4 f pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2_5 f pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2_6 f pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2_7 f pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2_8 f pg vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* output cascode at X
xp2c_1 x vcp f vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2c_2 x vcp f vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2c_3 x vcp f vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2c_4 x vcp f vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---------------------------------------------------------------------------
* DC sink at X, 2 x tail
* ---------------------------------------------------------------------------
* The cascode runs on V_G and is sized so that its source sits at the tail's
* drain level at tt, which keeps the 2:1 ratio within about 2 uA there.
xm3c_1 x vg h vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm3c_2 x vg h vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm3c_3 x vg h vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm3c_4 x vg h vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xm3_1  h gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3_2  h gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3_3  h gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3_4  h gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3_5  h gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3_6  h gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3_7  h gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3_8  h gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3_9  h gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3_10 h gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3_11 h gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3_12 h gn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* estimated wire loads
cwire_x  x  vss 2f
cwire_d  d  vss 2f
cwire_pg pg vss 2f
.ends rms_vi
