# Logic: mux gates switched on the same edge

The first `rms_ctrl` drove SDET and SPAD straight from PD_N, OBS and FORCE through gates, with
neither input synchronised. When FORCE rose, the DET gate opened and the ATEST gate closed at the
same instant, so for the overlap of the two transmission gates a driven ATEST could reach DET. A
FORCE edge close to a clock edge could also reach the two gates on different clocks. The Icarus
bench with the mode tests (`tests/rtl/tb_rms_ctrl.sv`, run on that RTL with the current analog
stand-in) counted 9 failures: the gate monitor saw one gate close on the edge on which the other
opened, and the FORCE and OBS tests found the gates moving at once instead of three clocks after
the input.

OBS and FORCE now pass two flops each, and SDET and SPAD are flops reset by TM. A gate opens on the
first clock that no longer asks for it and closes only once the other gate is not on its way open,
so the gate that opens goes one clock ahead of the gate that closes. The same bench then passed on
the RTL and on the mapped netlist with no failure. The planted fault `logic_gate_overlap` takes
the wait out of the DET gate, and the bench then counts 8 failures (4 on each netlist).
