# dormant_rms_monitor

dormant_rms_monitor is a 2.4 GHz RF power monitor for the Bluetooth Low Energy radio of a
wearable SoC on SKY130 at 1.8 V. It taps a node of the radio (LNA input, LNA output or PA output),
turns the tone's amplitude into a DC level and digitises it with its own 7-bit single-slope
converter, so a tester reads LNA gain and PA power as codes. It sleeps in mission mode and wakes
when the tester raises TM. A two-point production calibration at -20 and -4 dBm turns codes into
dBm.

## 1 Block diagram

```
 RFIN -|Cc|-+- rms_vi -> rms_rect -> rms_filt - DET -+- TG - VIN -> comp2 - CMP -+
            |                                         |          ^              |
       R_G to V_G                                     +- TG - ATEST   RAMP      v
 IBIAS -> bias_gen (mirrors, I_P, V_R0) -----------------> ramp_gen <-- SEG - rms_ctrl <- CLK, TM
                                                                          +-> CODE[6:0], VALID
```

The detector core (`rms_core`: `rms_vi`, `rms_rect`, `rms_filt`) is a capacitively coupled
common-source stage with a bypassed current-source degeneration, a class-AB current rectifier
and a res_high_po / cap_mim_m3_1 filter. The converter's ramp current doubles every 16 counts
above count 64 (the segmented ramp), so the step stays near 3 % of the reading at high power and
fine at low power. Codes are decoded to the middle of their step before calibration.

In ngspice the conversion logic runs as XSPICE gates that `flow/xspice_logic.py` maps from
`rtl/rms_ctrl.sv` with Yosys, behind kit hd cells at transistor level on every crossing into the
analog blocks. The plan's Icarus co-simulation was dropped, because it cost about four times the
CPU time per step (see the failure notes).

## 2 Results

All figures below come from the schematic (junction areas on every MOS, estimated wire loads)
in the CI run of `signoff run signoff/rms_monitor.toml` on commit "List the open rows". Nothing
has been drawn or extracted yet, and no figure comes from a model. The table gives each row of
the specification with its worst figure over the corners that the row names.

| Row | Limit | tt | ss_1v62_m20C | ff_1v98_85C | Status |
|---|---|---|---|---|---|
| accuracy (acc.err_db) | 1 dB | 1.99 dB | 3.29 dB | 2.26 dB | missed |
| accuracy_mismatch, 5 samples at tt | 1 dB | 1.68 to 4.00 dB | | | missed |
| core error before quantisation (acc.core_err_db) | 0.33 dB plan | 1.90 dB | 3.25 dB | 2.18 dB | missed |
| input_cap (cin.c_ff, on and off) | 40 fF | 10.3 fF | 10.7 fF | 10.5 fF | met |
| supply_ripple (ripple.dcode_lsb) | 1 LSB | 3 | 53 | 1 | missed at tt and ss |
| wake_time (top.t_valid_us, first code within 1 dB) | 8 us | 5.89 us | 10.28 us | 5.89 us | missed at ss |
| test_current (idd.i_ma) | 1.0 mA | 0.537 mA | | | met |
| sleep_current (sleep.i_ua) | 2 uA | | | 0.875 uA | met |
| main_typical (top.err_db at -24 and -4 dBm) | 1 dB | 1.99 / 0.28 dB | | | missed at -24 dBm |
| main_corners (top.err_db at -14 dBm) | 1 dB | 0.23 dB | 1.55 dB | 0.65 dB | missed at ss |
| comp_recovery (top.cmp_recover_ns, own row) | 187.5 ns | 94 ns | 81 ns | 53 ns | met |
| code_repeat (top.dcode, own row) | 1 | 0 | 1 | 0 | met |
| logic_bench, logic_reset (rtl) | 0 | 0, 0 | | | met |
| psrr_stretch (psrr.psrr_db) | 40 dB | 35.4 dB | 5.0 dB | 27.4 dB | stretch, missed |
| accuracy_wide_stretch (acc.err_wide_db) | 1 dB | 1.99 dB | 3.29 dB | 2.26 dB | stretch, missed |
| model_agreement, flow_setup, flow_hold, flow_violations | | not built | | | open |

The accuracy rows miss because of the detector core. At 2.4 GHz the class-AB pair cannot take
the signal current near each zero crossing against the capacitance and conductance on its input
node, so the low end of the transfer is soft and -24 dBm reads about 2 dB high after the
two-point line. Three cuts of the core are recorded in the failure notes. The test current
includes a 35 uA allowance for the logic core from the library, and the sleep current adds the
library leakage of the synthesised logic at ff_100C_1v95 (0.85 uA) to the simulated analog
current. The supply ripple moves the code by up to 3 LSB at tt and 53 LSB at ss_1v62_m20C, where
DET's own supply rejection at 1 MHz falls to 5 dB because the core runs out of headroom at
1.62 V. Every open item is listed in `signoff/pending`.


## 3 Tools and commands

The project needs `signoff`, the sign-off command installed on the design machines, besides
ngspice 45, Icarus Verilog, Yosys and the sky130A kit in `$PDK_ROOT`. Only its last line
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`, which CI prints.

| Command | What it does |
|---|---|
| `make signoff` | the main job: builds the logic and runs `signoff run signoff/rms_monitor.toml` |
| `make test` | unit tests of the calibration, the bench measurements and the logic benches |
| `make bench-NAME CORNER=tt` | one bench at one corner while designing (acc, cin, ripple, top, idd, sleep, psrr, rtl) |
| `make tables` | gm/ID and inverter delay tables in `design/tables/` |

`.ci/run` installs what it uses, runs `make test` and `make signoff`, and prints the pending list.

## 4 CPU time of the RF runs

The first typical top run of that CI run recorded the CPU time of ngspice per simulated
microsecond (figure cpu_s_per_us of bench top). The whole monitor has about 330 transistors
and runs at a 40 ps maximum step while the 2.4 GHz tone is on. The runs below shared the 8 cores
with the other benches, so their times include that load.

| Run | Simulated | CPU per us | CPU |
|---|---|---|---|
| top, whole monitor through two conversions | 10.3 us | 78 to 113 s | 13 to 19 min |
| ripple, one first conversion each (5 a corner) | 6.0 us | about 100 s | about 10 min |
| idd, whole monitor at -4 dBm | 3.2 us | about 100 s | about 5 min |
| acc forced conversions, RF off, 0.5 ns step | 57 us | | about 5 min |

Every RF run is over the plan's 6-minute target, and the sign-off step of the whole CI run took 36 minutes
on 8 cores against the plan's 30. The cost is in device evaluation, so the remedies are fewer RF
microseconds per bench and fewer transistors in the converter's current DAC.


## 5 Repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the top level `rms_monitor` |
| `rtl/` | the conversion logic `rms_ctrl` and its co-simulation wrapper |
| `benches/` | ngspice decks and the command benches with their measurement code |
| `cal/` | mid-step decode and two-point calibration (`python3 -m cal`) |
| `design/` | gm/ID and delay tables with their scripts |
| `flow/` | logic leakage from the library |
| `signoff/` | configuration, the locked limits and the pending list |
| `tests/` | unit tests, logic benches, cases and fixtures |
| `doc/` | design review, failure notes and plots |
