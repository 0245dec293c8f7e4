# Logic: library leakage of the routed netlist over its allocation

The plan allots the logic 0.7 µA of the 2 µA sleep current, from the ff_100C_1v95 Liberty. The
routed netlist of `make flow` (OpenROAD flow scripts on sky130hd, `flow/rms_ctrl_final.v`) reads
1.232 µA there as the sum of each cell's `cell_leakage_power` (`flow/logic_leakage.py`). The earlier
figure of 0.855 µA came from a Yosys mapping of the first RTL, with 33 flops, no port buffers and no
clock tree.

The table gives the share of each group in the adopted netlist (163 cells).

| Group | Cells | Leakage |
|---|---|---|
| flops (36 dfrtp_1, 3 dfstp_1) | 39 | 0.715 µA |
| other logic | 100 | 0.402 µA |
| port buffers | 19 | 0.083 µA |
| clock tree | 5 | 0.032 µA |

The flops alone take the whole allocation. The synchronisers of OBS and FORCE and the registered
mux gates that the test modes need added six flops to the first RTL. Three flow settings were run,
and the third was adopted.

| Run | Cells | Leakage |
|---|---|---|
| stock settings: clkbuf_16 tree with dummy loads, clkdlybuf4s15_1 port buffers, RTL with two more flops | 157 | 1.455 µA |
| clkbuf_4 tree without dummy loads, area mapping in ABC | 219 | 1.370 µA |
| clkbuf_4 tree without dummy loads, speed mapping, buf_1 port buffers | 163 | 1.232 µA |

The sleep bench alone at ff_1v98_85C (`signoff sim`, extracted core, schematic converter) then
reads 0.519 µA analog and 1.232 µA logic, 1.751 µA in all against the 2 µA row, so the row is
still met but the logic's margin is gone. The average
`cell_leakage_power` is used, not the leakage of each cell in its sleep state (TM low, CLK low, every
flop reset), which the Liberty also gives and which may be lower. Further cuts would need fewer
flops, flops without reset where the reset value is never read, or a switch that takes the logic's
supply away in sleep.
