* ---------------------------------------------------------------------------
* rms_rect.sp : class-AB current rectifier
* ---------------------------------------------------------------------------
.subckt rms_rect X DET TRIM IREF PD_N VDD VSS

* ---------------------------------------------------------------------------
* power down
* ---------------------------------------------------------------------------
xmip  pdb  pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmin  pdb  pd_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsgn vgn  pdb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsgp vgp  pdb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsgr gnr  pdb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmscp vcpr pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsu  u    pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsz  z    pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsw  w    pdb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmst  trim pdb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* class-AB bias
* ---------------------------------------------------------------------------
* Each gate has its own replica of the pair device, both referred to the
* level xr, so neither gate depends on the other device's threshold.
* xr is 10 uA into R_XR, ground-referred.
xpxr  xr   iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrxr  xr   vss  vss sky130_fd_pr__res_high_po w=0.35 l=90
xcxr  xr   vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* nfet replica at Ib, one copy of xmcgn
* L 0.3 on the pair and replica nfets reduces the drain-voltage pull that let
* the pair current stray from the replica's by up to 1.8 times at L 0.15 (ff).
* xpgn at L 1 runs near gm/ID 14 (gmid_pfet_01v8_lvt_tt) to fit the 0.1 V that
* vgn leaves under VDD at ss.
xpgn  vgn  iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnr   vgn  vgn  xr  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcgn  vgn  vss  sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* pfet replica at Ib, one copy of xmcgp
* xngp is wide for the same reason, because vgp sits about 0.1 V over VSS at ss
xpr   vgp  vgp  xr  vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xngp  vgp  gnr  vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcgp  vgp  vss  sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* cascode gates
xmpb gnr  iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xncr gnr  gnr  vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpc vcnr iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xncn vcnr vcnr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnpc vcpr gnr  vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcd vcpr vcpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* common-gate pair at X
* ---------------------------------------------------------------------------
* The MIM caps on u and w only filter the diodes. The mean current is kept
* because each output device copies its diode's own voltage.
xmcgn u vgn x vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcgp w vgp x vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---------------------------------------------------------------------------
* negative half, PMOS mirror 7:4 into DET
* ---------------------------------------------------------------------------
* gm/ID 10 at L 1 for the mean current, gmid_pfet_01v8_lvt_tt
xmpd u u vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=7 mult=7
xmpo pb u vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
xmpoc det vcpr pb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcu u vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---------------------------------------------------------------------------
* positive half, NMOS mirror 7:2 then PMOS mirror 1:2 into DET
* ---------------------------------------------------------------------------
* gm/ID 12 at L 1, gmid_nfet_01v8_lvt_tt
xmnd w w vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=7 mult=7
xmno nb w vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmnoc z vcnr nb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcw w vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* gm/ID 10 at L 1, gmid_pfet_01v8_lvt_tt
xmpz z z vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2 mult=2
xmpzo pzo z vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
xmpzoc det vcpr pzo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* quiescent offset sink
* ---------------------------------------------------------------------------
* Both halves reach DET at 4/7, which doubles k and the quiescent lift
* together. A 0.6 copy of the gnr reference takes about 1.7 uA back out of
* DET, so the no-RF conversion stays in the ramp's first segment at ff and
* clear of code 0 at ss. gm/ID 21 at L 1 keeps it saturated at the 0.1 V
* that DET reaches at ss.
xnc det gnr vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=1 ad=2.088 as=2.088 pd=15.78 ps=15.78

* ---------------------------------------------------------------------------
* DC servo sense, In/7 against Ip/7
* ---------------------------------------------------------------------------
* Each sense device copies one unit of its half's diode. TRIM integrates the
* difference on C_TR and steals from the tail's replica branch in rms_vi, so
* the DC that rms_vi leaves on X is cancelled within the trim's range of
* about 20 uA at X.
xsn  trim u vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsp  trim w vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctr trim vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
.ends rms_rect
