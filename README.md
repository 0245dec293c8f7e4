# dormant_rms_monitor

dormant_rms_monitor is a 2.4 GHz RF power monitor for the Bluetooth Low Energy radio of a
wearable SoC on SKY130 at 1.8 V. It taps a node of the radio (LNA input, LNA output or PA output),
turns the tone's amplitude into a DC level and digitises it with its own 7-bit single-slope
converter, so a tester reads LNA gain and PA power as codes. It sleeps in mission mode and wakes
when the tester raises TM. Each part is calibrated by three conversions, one with no RF at the
tap and one each at -20 and -4 dBm, which fit the law x = x0 + b(sqrt(A^2 + c^2) - c) between the
decoded fine value x and the tone's amplitude A.

## 1 Block diagram

```
 RFIN -|Cc|-+- rms_vi -X- rms_rect -> rms_filt - DET -+- TG - VIN -> comp2 - CMP -+
            |     ^           |                       |                ^          |
       R_G to V_G +-- TRIM ---+                       +- TG - ATEST   RAMP        v
 IBIAS -> bias_gen (mirrors, I_P, V_R0) -----------------> ramp_gen <-- SEG - rms_ctrl <- CLK, TM
                                                                              +-> CODE[6:0], VALID
```

The detector core (`rms_core`: `rms_vi`, `rms_rect`, `rms_filt`) is a capacitively coupled
common-source stage with a bypassed current-source degeneration and a cascode onto node X, a
complementary common-gate pair at X biased by one nfet and one pfet replica, mirrors that carry 4/7
of each half's current into DET less a fixed offset sink, and a res_high_po / cap_mim_m3_1 filter.
The DC source at X is made of standard pfets, which leak little in sleep. A slow servo (TRIM)
compares copies of the pair's two mirror currents and trims the stage's tail, so that no DC is left
on X. The core is drawn (`layout/rms_core.py`), and every channel bench simulates its extraction.
The converter's ramp current doubles every 16 counts above count 64 (the segmented ramp), so the
step stays near 3 % of the reading at high power and fine at low power. Codes are decoded to the
middle of their step before calibration.

In ngspice the conversion logic runs as XSPICE gates that `flow/xspice_logic.py` maps from
`rtl/rms_ctrl.sv` with Yosys, behind kit hd cells at transistor level on every crossing into the
analog blocks. The plan's Icarus co-simulation was dropped, because it cost about four times the
CPU time per step (see the failure notes). The same Icarus bench that checks the RTL also checks
Yosys's mapped netlist.

## 2 Results

The table below gives each row of the specification, and the project's own rows on the core and
the converter, with the worst figure over the corners that the row names. Every figure comes from
the whole run of `signoff run signoff/rms_monitor.toml` made by `.ci/run` on a clean clone of commit
"Datasheet, README and model notes from the whole run with the core's RF runs at 10 ps", on 8 cores,
with an empty HOME, which took 25 minutes 6 seconds and ended SIGNOFF OPEN. The channel rows simulate
the extracted core (Magic, C only) with the schematic converter, although the sign-off's table
labels them schematic. The core, loops and converter block rows run on the blocks' schematics, and
the core benches add the drawn wiring of X and RFIN from the extraction. Only model_agreement comes
from the real-number model, which it compares with the transistors.

| Row | Limit | Worst figure | Where | View | Status |
|---|---|---|---|---|---|
| accuracy (acc.err_db) | 1 dB | 0.872 dB | ff_1v98_85C, -24 dBm (0.35 dB at the best corner) | extracted | met |
| accuracy_mismatch, 5 samples | 1 dB | 0.392 dB | tt sample 5 (0.31 to 0.39 dB) | extracted | met |
| input_cap (cin.c_ff, on and off) | 40 fF | 10.4 fF | ss_1v62_m20C | extracted | met |
| supply_ripple (ripple.dcode_lsb) | 1 LSB | 2 LSB | tt and ss (1 LSB at ff) | extracted | missed |
| wake_time (top.t_valid_us) | 8 us | 5.89 us | ss_1v62_m20C | extracted | met |
| test_current (idd.i_ma) | 1.0 mA | 0.725 mA | tt, with the routed logic's 45.2 uA from Liberty | extracted | met |
| sleep_current (sleep.i_ua) | 2 uA | 1.75 uA | ff_1v98_85C, with the routed logic's 1.23 uA leakage | extracted | met |
| model_agreement (model.err_lsb, five powers) | 1.5 LSB | 1 LSB | tt | model against extracted | met |
| main_typical (top.err_db, -24 and -4 dBm) | 1 dB | 0.36 dB | tt, -24 dBm | extracted | met |
| main_corners (top.err_db, -14 dBm) | 1 dB | 0.58 dB | ff_1v98_85C | extracted | met |
| loop_stability (loops.pm_deg) | 45 deg | 73.9 deg | ss_1v62_m20C | schematic | met |
| startup (startup.t_bias_us) | 1.5 us | 1.22 us | ss_1v62_m20C | extracted | met |
| logic_bench, logic_reset (rtl) | 0 | 0, 0 | RTL and mapped netlist | Icarus | met |
| flow_setup, flow_hold (flow) | 0 ns | 3.655 ns, 0.168 ns | ss_100C_1v60 and ff_n40C_1v95 Liberty, 5 % derate | routed | met |
| flow_violations (flow) | 0 | 0 | routing, antenna, DRC, slew, capacitance, fanout | routed | met |
| core class A (core.class_a_ua) | 280 to 500 uA | 312 to 475 uA | | schematic | met |
| core current at -4 dBm | 0.7 mA | 0.696 mA | ff_1v98_85C | schematic | met |
| core gain flatness | 3 % | 6.99 % | ss_1v62_m20C | schematic | missed |
| C_X (with the drawn wiring) | 16 fF | 48.7 fF | ff_1v98_85C | schematic and wiring | missed |
| g_X | 60 uS | 304 uS | ff_1v98_85C | schematic and wiring | missed |
| DC on X, corners and 5 samples | 1 Ib | 0.38 Ib | ss_1v62_m20C | schematic | met |
| Ib, corners | 3 to 5 uA | 1.83 to 5.57 uA | ss, ff | schematic | missed |
| Ib, 5 samples | 3 to 5 uA | 2.88 to 4.73 uA | tt (low end missed) | schematic | missed |
| F at ff | 2.4 | 0.92 | ff_1v98_85C | schematic and wiring | missed |
| saturation margin at ss | 50 mV | -84.8 mV | ss_1v62_m20C | schematic | missed |
| core error through the law | 0.3 dB | 0.186 dB | ss_1v62_m20C | schematic and wiring | met |
| rf_step, DET at 10 ps against 2.5 ps | 0.5 step | 0.352 step | tt | extracted | met |
| ramp step U | 0.952 to 1.192 mV | 0.973 to 1.165 mV | ss, ff | schematic | met |
| segment ratios, corners | 0.5 % | 0.41 % | ff_1v98_85C | schematic | met |
| segment ratios, 5 samples | 0.5 % | 1.65 % | tt sample 5 | schematic | missed |
| ramp reset (tau, residual, leakage) | 30 ns, 0.1 U, 1 % | 27.6 ns, 0.085 U, 0.23 % | ss, ss, ff | schematic | met |
| V_P less V_R0, corners and samples | 7 to 13 mV | 7.5 to 11.3 mV | | schematic | met |
| comparator delay, slow and fast slope | 5 ns | 4.88 ns, 3.90 ns | ss_1v62_m20C | schematic | met |
| comparator common modes, current | 3 modes, 60 uA | 3 modes, 56.9 uA | ff_1v98_85C | schematic | met |
| comparator offset, 5 samples | 3 mV sigma | 7.13 mV | tt | schematic | missed |
| tmux R_on and off leakage | 5 kohm, 1 nA | 1.37 kohm, 0.20 nA | ss, ff | schematic | met |
| comp_recovery, code_repeat | 187.5 ns, 1 | 32.6 ns, 0 | ss, every corner | extracted | met |
| reset_residual (top, forced runs) | 0.1 U | 0.087 U | ss_1v62_m20C | extracted | met |
| pedestal, corners and samples | 2 to 18 mV | 14.0 to 49.3 mV | ss, ff | extracted | missed |
| planted faults | caught | core_tail_gate by core_class_a_max, ramp_seg_line by ramp_ratio, logic_gate_overlap by logic_bench, layout_missing_via1 by LVS | | | met |

The drawn core (`signoff run signoff/rms_core.toml` in the same run) ended SIGNOFF PASS: DRC clean
in Magic and KLayout, LVS matched, input_cap 10.4 fF worst, and its planted layout fault caught.

Each block's shortest bench also ran once, outside CI, at the four crossings of the ranges (`make
crossings`, recorded in `doc/crossings.md`, with the same blocks and benches as the commit named
above). The comparator, the mux and the start-up held every row there. The ramp step left its range
at both passives crossings (1.202 and 0.938 mV), and the core missed its node-X budgets as at the
signed-off corners but held its error through the law within 0.19 dB. At ff devices with high
resistors and capacitors the ramp's reset residual read 0.140 U, and the core drew 0.705 mA at -4
dBm against 0.7 mA, because its standard-pfet DC source rises to 488 uA there. These cases are
listed in `signoff/pending`.

The channel reads the eleven powers from -24 to -4 dBm in 2 dB steps within the accuracy row at the
three corners and in the five fixed-seed mismatch samples at tt, and the first code comes 5.89 us
after TM. The worst reading is -24 dBm at ff, 0.87 dB low, because it lies only two codes above the
no-RF code there and code 45 spans 2.2 dB. Every run of the core alone integrates the tone at a 10
ps step with reltol 1e-4, which rf_step holds against a quarter of that step. The whole-channel RF
runs use 40 ps and are calibrated by core runs at the same 40 ps (failure notes). The rectifier's
mirrors run at 4/7, which doubles k to 1.0 to 1.2 V/V in the core bench, and a fixed sink takes part
of the doubled quiescent lift back out of DET, so the no-RF code stays in the ramp's first segment.
The pedestal still spreads with the pair's quiescent current (about 14 mV at ss to 49 mV at ff), and
the core's own budgets at node X (C_X, g_X, F, flatness, saturation margin, Ib) are missed as before
(failure notes). The supply ripple moves the code by 2 LSB at tt and ss. DET's gain follows the
supply through the PMOS cascode gate at X and the pair's replica feeds, and comp2's body effect
couples 3 mV of each 50 mV step onto RAMP. Three attempts are recorded in the failure notes, and the
best of them, which referred the cascode gate to ground, met the row at tt but not at ss and cost
the core's gain. Every open item is listed with its figure in `signoff/pending`.

The real-number model (`model/`) runs the real `rtl/rms_ctrl.sv` in Icarus around the analog blocks'
equations, with its parameters fitted in CI from block runs at the same corner, and reads within 1
LSB of the transistor converter at five powers. Its records (`make records`, in `doc/records.md`)
give the full transfer at the three corners, the three-reading calibration over 100 mismatch samples
(median of the samples' worst errors 0.39 dB, the worst 0.94 dB low at -24 dBm) and a code histogram
with no missing code. At ff the model reads -22 dBm 1.09 dB low, where its no-RF and -20 dBm codes
lie a code above the transistor converter's. The self-checking logic bench runs the same model, with
an ideal converter's parameters, around the RTL and around Yosys's mapping. The logic synchronises
OBS and FORCE and gates the mux break-before-make. It is routed by OpenROAD (`make flow`), whose
netlist gives the sleep row the logic's leakage and the test-current row its Liberty current. The
production tool `python3 -m cal` and the datasheet (`doc/datasheet.rst`) describe how a test floor
reads codes as dBm.

Earlier runs reported much larger errors (2.1 dB at tt, a reset residual of 2900 U, 16.8 uA asleep).
Those figures came from two ngspice options of the benches, latent-device bypass and output
interpolation, which falsified the ramp and the saved waveforms. Both are off in every run now.

## 3 Tools and commands

The project needs `signoff`, the sign-off command installed on the design machines, besides
ngspice 45, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic,
Netgen, KLayout and the sky130A kit in `$PDK_ROOT`.
Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item
is listed in `signoff/pending`, which CI prints.

The commands below build and check the IP.

| Command | What it does |
|---|---|
| `make signoff` | the main job: builds the logic and the drawn core, then runs `signoff run` on `signoff/rms_core.toml` and `signoff/rms_monitor.toml` |
| `make test` | unit tests of the calibration, the bench measurements and the layout scripts, and the Icarus benches on the RTL and on the mapped netlist |
| `make bench-NAME CORNER=tt` | one bench at one corner while designing (acc, cin, ripple, top, idd, sleep, psrr, rtl, flow, core, core_rf, loops, startup, rfstep) |
| `make flow` | routes the logic through OpenROAD and writes its netlist and parasitics into `flow/` |
| `make records` | the model's full transfer, mismatch calibration and code histogram in `doc/records/`, outside CI |
| `python3 -m cal CODES.csv -o DBM.csv` | reads a tester's codes as dBm through each part's three-reading calibration (datasheet, section 6) |
| `make layout` | the drawn core, its extraction and the merged netlist in `build/layout/` |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI, recorded in `doc/crossings.md` |
| `make tables` | gm/ID and inverter delay tables in `design/tables/` |

`.ci/run` installs what it uses, runs `make test` and `make signoff`, and prints the pending list.

## 4 CPU time of the RF runs

The table below gives the time of the RF runs of the whole run named above. The whole-channel
times are ngspice's own, read from each run's log, and the core runs' are wall times from their
file times. Each bench ran one ngspice process at a time. Every run uses KLU, skips no device and
simulates the core's merged extraction. The whole-channel runs take a 40 ps step while the tone is
on, and the runs of the core alone 10 ps with reltol 1e-4.

| Run | Simulated | Time per us | Time |
|---|---|---|---|
| top, whole channel through one RF conversion (5 runs) | 6.02 us | 40.1 to 48.6 s | 241 to 292 s |
| ripple, clean run, stopped at the trip (3 corners) | 3.27 to 3.85 us | 40.6 to 42.3 s | 136 to 163 s |
| ripple, rippled runs, stopped 6 clocks after the trip (12 runs) | 3.45 to 4.04 us | 43.3 to 52.2 s | 154 to 206 s |
| idd, whole channel at -4 dBm (tt) | 6 us | | 305 s, from the file times |
| top forced conversions, RF off, 1 ns step (5 runs) | 18.95 us | 4.1 to 5.4 s | 78 to 102 s |
| core alone at 10 ps and reltol 1e-4 (acc, core_rf, model, rfstep, 163 runs) | 0.3 us | | 10 to 23 s |
| core alone at 40 ps, calibrating top (15 runs) | 0.3 us | | 3.5 to 5.5 s |
| core alone at 2.5 ps (rfstep, 6 runs) | 0.3 us | | 50 to 66 s |
| acc forced conversions, RF off, 1 ns step (16 runs) | 31.88 us | 4.0 to 5.1 s | 127 to 163 s |

Every RF run stays within its 6 minutes, the longest at 292 s. The spec step of
`signoff/rms_monitor.toml` took 1459 s, its planted faults 26 s, and the whole `.ci/run` took 25
minutes 6 seconds (user time 182 minutes). The settled-DET runs of the core bench are a bench of
their own (core_rf), so the core's mismatch samples and its planted fault, whose rows need only
node X, skip them. The earlier run of 56 minutes had up to 18 ngspice processes on the 8 cores and a
comparator bench that swept 1500 DC points, and its bypass saved only 12 % (failure notes).

## 5 Layout

The detector core is drawn by `layout/rms_core.py` with gdstk from the core's schematic, whose sizes
and copy counts it reads. The common-gate pair sits beside its two replicas, the tail and the DC
source arrays have their replicas in the middle and a dummy at each end, the rectifier's mirrors are
common-centroid with dummies, and R_f's five segments have a dummy at each end. The cell is 126.08 x
197.84 um (24,943 um2). Magic and KLayout find no DRC error, netgen matches the layout to the
schematic, and the extraction is C only. The channel's benches simulate Magic's extraction with the
parallel fingers of each device merged by `layout/merge.py` into one `m=N mult=N` instance, because
the 214 separate fingers of an earlier cut doubled the CPU time of every RF run (280 fingers in this
cut).

![rms_core layout](doc/rms_core_layout.png)

## 6 Repository

The repository holds the views and scripts below.

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top level `rms_monitor` |
| `rtl/` | the conversion logic `rms_ctrl` |
| `model/` | the real-number model of the analog blocks around `rms_ctrl`, its parameter fit and its records |
| `benches/` | ngspice decks and the command benches with their measurement code |
| `cal/` | mid-step decode, the three-reading law and the production tool (`python3 -m cal`) |
| `design/` | gm/ID and delay tables with their scripts, and the crossings runs |
| `layout/` | the drawn core, its picture and the merge of the extracted fingers |
| `flow/` | the logic's OpenROAD flow with its routed netlist, its mapping into XSPICE gates, and its Liberty leakage and current |
| `signoff/` | configurations, the locked limits, the block rows and the pending list |
| `tests/` | unit tests, logic benches, faults, cases and fixtures |
| `doc/` | datasheet, design review, failure notes, model records and plots |
