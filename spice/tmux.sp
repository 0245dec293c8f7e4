* ---------------------------------------------------------------------------
* tmux.sp : DET and ATEST transmission gates
* ---------------------------------------------------------------------------
.subckt tmux DET VIN ATEST SDET SPAD VDD VSS

* DET to VIN
* nfet carries the low end, the lvt pfet the top (R_on 4.5 k at 0.75 V, ss)
xdetn  SDETB  SDET   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xdetp  SDETB  SDET   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.5   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xtgdn  VIN    SDET   DET    VSS  sky130_fd_pr__nfet_01v8     w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
xtgdp  VIN    SDETB  DET    VDD  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48   as=3.48   pd=24.58  ps=24.58

* VIN to ATEST
xpadn  SPADB  SPAD   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpadp  SPADB  SPAD   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.5   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xtgan  ATEST  SPAD   VIN    VSS  sky130_fd_pr__nfet_01v8     w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
xtgap  ATEST  SPADB  VIN    VDD  sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35  ad=3.48   as=3.48   pd=24.58  ps=24.58
.ends tmux
