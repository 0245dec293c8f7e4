# Logic: FORCE input name

The first draft of `rtl/rms_ctrl.sv` named the FORCE input `force`, and Icarus and Yosys both
rejected the module, because `force` is a reserved word of Verilog (the procedural force and
release statements). The RTL port is now `force_in`. The ngspice pin of `rms_logic` keeps the
name FORCE, and `rtl/rms_ctrl_cosim.sv` connects it through bit 1 of `din`.
