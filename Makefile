# ---------------------------------------------------------------------------
# Makefile : views, benches and checks of dormant_rms_monitor
# ---------------------------------------------------------------------------
CONFIG  ?= signoff/rms_monitor.toml
CORNER  ?= tt
PYTHON  ?= python3
CORNERS  = tt ss_1v62_m20C ff_1v98_85C
BENCHES  = acc cin ripple top idd sleep psrr rtl
BLOCKS   = core_det conv_ramp conv_comp conv_ramp_comp conv_tmux

GATES    = build/rtl/rms_ctrl_gates.sp

.PHONY: all rtl tables test unit rtl-test signoff lock pending clean $(addprefix bench-,$(BENCHES)) $(addprefix block-,$(BLOCKS))

all: rtl

# ---- logic -----------------------------------------------------------------
# the logic runs in ngspice as XSPICE gates mapped from the RTL by Yosys
rtl: $(GATES)

$(GATES): rtl/rms_ctrl.sv flow/xspice_logic.py
	mkdir -p build/rtl
	$(PYTHON) flow/xspice_logic.py -o $@

# ---- sizing tables ---------------------------------------------------------
tables:
	for corner in $(CORNERS); do \
	  $(PYTHON) design/gmid.py --corner $$corner && $(PYTHON) design/delay.py --corner $$corner || exit 1; \
	done

# ---- tests -----------------------------------------------------------------
test: unit rtl-test

unit:
	$(PYTHON) -m pytest -q tests

rtl-test: rtl
	bash tests/rtl/run_rtl.sh

# ---- sign-off --------------------------------------------------------------
lock:
	signoff lock

signoff: rtl
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# one bench at one corner while designing: make bench-top CORNER=tt
$(addprefix bench-,$(BENCHES)): bench-%: rtl
	signoff sim $(CONFIG) $* --corner $(CORNER)

# block benches at tt, outside the sign-off: make block-conv_ramp
$(addprefix block-,$(BLOCKS)): block-%:
	mkdir -p build/blocks
	cd benches && ngspice -b -o ../build/blocks/$*.log $*.sp
	@grep " = " build/blocks/$*.log | tail -40

clean:
	rm -rf build
