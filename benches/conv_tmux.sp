* conv_tmux: on resistance and off leakage of the test mux
* ---------------------------------------------------------------------------
* conv_tmux.sp : tmux R_on sweep and off leakage
* ---------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../spice/tmux.sp
.option num_threads=1
vdd VDD 0 1.8
vss VSS 0 0
vdet DET 0 0
vvin VIN 0 0
vat ATEST 0 0
vsd SDET 0 1.8
vsp SPAD 0 0
xdut DET VIN ATEST SDET SPAD VDD VSS tmux
.control
let vlist = vector(17)*0.05
let ron = vector(17)
let k = 0
while k < 17
  alter vdet dc = vlist[k]
  alter vvin dc = vlist[k] + 0.001
  op
  let ron[k] = 0.001/abs(i(vvin))
  let k = k + 1
end
print ron
alter vsd dc = 0
alter vsp dc = 1.8
let k = 0
while k < 17
  alter vdet dc = vlist[k]
  alter vvin dc = vlist[k] + 0.001
  alter vat dc = vlist[k]
  op
  let ron[k] = 0.001/abs(i(vvin))
  let k = k + 1
end
print ron
alter vsp dc = 0
alter vdet dc = 0
alter vvin dc = 0.8
alter vat dc = 0
op
print i(vdet) i(vat) i(vdd)
alter vdet dc = 0.8
alter vvin dc = 0
alter vat dc = 0.8
op
print i(vdet) i(vat) i(vdd)
.endc
.end
