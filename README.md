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

## 2 Results

RESULTS_TABLE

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

CPU_TABLE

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
