* ---------------------------------------------------------------------------
* tmux.sp : DET and ATEST transmission gates
* ---------------------------------------------------------------------------
.subckt tmux DET VIN ATEST SDET SPAD VDD VSS

* DET to VIN
* The lvt nfet carries the whole range at ss (R_on 1.4 k at 0.75 V), the
* standard pfet helps at the top. An lvt pfet of L 0.35 leaked 2.4 uA from a
* pad at VDD into VIN at ff and 85 C, so both gates keep L 0.35 or more.
xdetn  SDETB  SDET   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xdetp  SDETB  SDET   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.5   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xtgdn  VIN    SDET   DET    VSS  sky130_fd_pr__nfet_01v8_lvt w=6     l=0.5   ad=1.74   as=1.74   pd=12.58  ps=12.58
xtgdp  VIN    SDETB  DET    VDD  sky130_fd_pr__pfet_01v8     w=8     l=0.35  ad=2.32   as=2.32   pd=16.58  ps=16.58

* VIN to ATEST
xpadn  SPADB  SPAD   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpadp  SPADB  SPAD   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.5   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xtgan  ATEST  SPAD   VIN    VSS  sky130_fd_pr__nfet_01v8_lvt w=6     l=0.5   ad=1.74   as=1.74   pd=12.58  ps=12.58
xtgap  ATEST  SPADB  VIN    VDD  sky130_fd_pr__pfet_01v8     w=8     l=0.35  ad=2.32   as=2.32   pd=16.58  ps=16.58
.ends tmux
