* ---------------------------------------------------------------------------
* rms_vi.sp : RF voltage-to-current stage, cascoded drain at X
* ---------------------------------------------------------------------------
.subckt rms_vi RFIN X TRIM IREF PD_N VDD VSS

* ---------------------------------------------------------------------------
* power down
* ---------------------------------------------------------------------------
xmip  pdb  pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmin  pdb  pd_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsir iref pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmscp vcp  pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsgn gn   pdb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsvg vg   pdb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsgc vgc  pdb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsrs irs  pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsnq nq   pdb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* reference, 10 uA per unit
* ---------------------------------------------------------------------------
* gm/ID 9 at L 0.5, gmid_pfet_01v8_lvt_tt. The lvt unit leaves the replica
* units about 0.25 V of drain room at ss, where the standard unit's 1.2 V
* gate put the cascode-gate unit into triode.
xp0  iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpa  vg   iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpc  vgc  iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpq  pq   iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* standard-pfet reference of the DC source and its tail replica, 9 uA
* The DC source stack leaked 1.05 uA of the sleep current at ff and 85 C as
* lvt units at zero gate drive. Standard units leak about a thousandth of
* that and need no more drain room, so the source and the replica branch
* that sets the tail copy their own standard diode. gm/ID 20 at L 1 on the
* nfet turn-around, gmid_nfet_01v8_tt. xpq shares the DC source cascode's
* gate, so it copies xp0 at the drain voltage of the source units.
xpqc nq   vcp  pq  vdd sky130_fd_pr__pfet_01v8_lvt w=1.33 l=0.35 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
* Nine units of ten set the DC source 10 % under xp0's copy, which keeps the
* class-A current under 500 uA at ff.
xnq  nq   nq   vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=10 mult=10
xnq2 irs  nq   vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=9 mult=9
xpsd irs  irs  vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpb  pbr  irs  vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=6 mult=6
xpbx pbr  irs  vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* gate bias V_G, source level 10 uA * R_S
xm1g vg vg vsr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrs  vsr vss vss sky130_fd_pr__res_high_po w=0.35 l=36
xcvg vg vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* tail reference stack, 60 uA
* The tail's gate is taken from the top of a replica of the M1 and cascode
* units at their own current density, so the replica tail runs at the real
* tail's drain voltage and the 48:6 ratio holds without a cascode in the
* signal stack. xpbx adds about 2.5 uA that the servo trim takes back.
xpbc gn  vcp pbr vdd sky130_fd_pr__pfet_01v8_lvt w=1.33 l=0.35 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 m=2 mult=2
xmcr gn  vgc nr  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 mult=3
xm1r nr  vg  sr  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xmr  sr  gn  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=6 mult=6
xcgn gn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* DC servo trim
* rms_rect integrates In - Ip on TRIM, and xmt steals from the replica branch,
* so the tail follows the DC source to within the servo's residual. R_T keeps
* the trim's transconductance near 7 uS, which puts the servo's crossing
* below the 10 MHz poles of the rectifier mirrors.
xmt  pbr trim vst vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrt  vst vss vss sky130_fd_pr__res_high_po w=0.35 l=80

* PMOS cascode gate, DC source drain about 0.3 V under VDD
xpcd vcpd vcpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrcp vcpd vcp vss sky130_fd_pr__res_high_po w=0.35 l=34
* The sink copies the V_G branch rather than gn, because a sink on gn with
* the cascode replica above gn has a second, zero-current operating point.
xncp vcp vg vsc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsc vsc vss vss sky130_fd_pr__res_high_po w=0.35 l=36
xcvcp vcp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* NMOS cascode gate
xmcg vgc vgc q vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrq  q vss vss sky130_fd_pr__res_high_po w=0.35 l=84
xcvgc vgc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---------------------------------------------------------------------------
* input coupling
* ---------------------------------------------------------------------------
xcc rfin g sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
xrg vg g vss sky130_fd_pr__res_high_po w=0.35 l=50

* ---------------------------------------------------------------------------
* common-source stage, 420 uA at tt
* ---------------------------------------------------------------------------
* gm/ID 6 at L 0.15, gmid_nfet_01v8_lvt_tt, sixteen copies of the replica unit.
* Cc sets 1.29 mS into X at tt. The gain loss from -24 to -4 dBm goes with
* the square of G at a given class-A current, and this value gave the least
* core error over the three corners (4.5 um gave 1.62 mS and 6.5 %).
xm1 n g s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xcin s vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* tail, 48 x reference
* gm/ID 10 at L 1, gmid_nfet_01v8_tt
xm2 s gn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=48 mult=48

* cascode at X, gm/ID 8 at L 0.15, gmid_nfet_01v8_lvt_tt, 24 copies of the
* replica unit xmcr
xmc x vgc n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=24 mult=24

* ---------------------------------------------------------------------------
* DC source at X, 48 x reference
* ---------------------------------------------------------------------------
xps f irs vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=48 mult=48

* cascode, sixteen copies of the replica unit xpbc, because the replica and
* this cascode set the DC source's drain voltage and must share their width
xpsc x vcp f vdd sky130_fd_pr__pfet_01v8_lvt w=1.33 l=0.35 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 m=16 mult=16
.ends rms_vi
