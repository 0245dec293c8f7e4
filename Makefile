# ---------------------------------------------------------------------------
# Makefile : views, benches and checks of dormant_rms_monitor
# ---------------------------------------------------------------------------
CONFIG  ?= signoff/rms_monitor.toml
CORNER  ?= tt
PYTHON  ?= python3
CORNERS  = tt ss_1v62_m20C ff_1v98_85C
BENCHES  = acc cin ripple top idd sleep psrr rtl flow core core_rf loops startup rfstep

GATES    = build/rtl/rms_ctrl_gates.sp

.PHONY: all rtl flow layout tables test unit rtl-test signoff lock pending crossings records clean $(addprefix bench-,$(BENCHES))

all: rtl

# ---- logic -----------------------------------------------------------------
# the logic runs in ngspice as XSPICE gates mapped from the RTL by Yosys
rtl: $(GATES)

$(GATES): rtl/rms_ctrl.sv flow/xspice_logic.py
	mkdir -p build/rtl
	$(PYTHON) flow/xspice_logic.py -o $@

# ---- OpenROAD flow -----------------------------------------------------------
# The logic is routed in build/flow, and its netlist and parasitics are written
# into flow/, where flow/logic_leakage.py and flow/logic_power.py read them.
flow:
	bash flow/run_flow.sh build/flow
	$(PYTHON) flow/flow_report.py build/flow --update

# ---- layout ------------------------------------------------------------------
# Magic's extraction of the drawn core, with its parallel fingers merged, is the
# netlist that the channel's benches simulate.
CORE_SCHEMATIC = spice/rms_core.sp spice/rms_vi.sp spice/rms_rect.sp spice/rms_filt.sp

layout: build/layout/rms_core_merged.spice

build/layout/rms_core.gds: layout/rms_core.py $(CORE_SCHEMATIC)
	$(PYTHON) layout/rms_core.py

build/layout/magic/rms_core.spice: build/layout/rms_core.gds signoff/rms_core.toml
	signoff extract signoff/rms_core.toml rms_core --to build/layout/magic

build/layout/rms_core_merged.spice: build/layout/magic/rms_core.spice layout/merge.py
	$(PYTHON) layout/merge.py $< -o $@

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

# the drawn core's own configuration, then the channel's; the worst exit status counts
CONFIGS = signoff/rms_core.toml $(CONFIG)

signoff: rtl layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; exit $$status

pending:
	@cat signoff/pending

# one bench at one corner while designing: make bench-top CORNER=tt
$(addprefix bench-,$(BENCHES)): bench-%: rtl
	signoff sim $(CONFIG) $* --corner $(CORNER)

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: rtl
	$(PYTHON) design/crossings.py

# ---- model records ---------------------------------------------------------
# Block runs at the three corners and over the mismatch samples at tt, then the
# model's transfer, calibration and histogram in doc/records, outside CI. A
# failed block run leaves its parameter set out, and records.py then fails on
# the count after writing what it has.
SAMPLES ?= 100
JOBS    ?= 2
RECORDS  = build/records

records: rtl layout
	-RMS_WORKERS=1 signoff sim model/records.toml model_corners --corner tt,ss_1v62_m20C,ff_1v98_85C \
	  -j $(JOBS) --out $(RECORDS)/corners
	-RMS_WORKERS=1 signoff sim model/records.toml model_samples --samples $(SAMPLES) -j $(JOBS) --out $(RECORDS)/samples
	$(PYTHON) model/records.py --corners $(RECORDS)/corners --samples $(RECORDS)/samples \
	  --expect $(SAMPLES) --out doc/records

clean:
	rm -rf build
