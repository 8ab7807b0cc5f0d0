# BERGA build, benches and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGIC := build/logic

.PHONY: all logic trim trim-schematic test pytest signoff signoff-core signoff-schematic signoff-macro pending clean

all: logic build/trim/trim_code.sp
	$(SIGNOFF) sim signoff/berga.toml beat --corner tt | tee build/beat_tt.log
	@grep -E '^beat tt:' build/beat_tt.log | tr ',' '\n' | grep -E ' ?n=' || (echo "no reading of N"; exit 1)

# Logic
logic: $(LOGIC)/berga_logic.vvp $(LOGIC)/berga_logic_gates.sp

$(LOGIC)/berga_logic.vvp: rtl/berga_logic.sv
	mkdir -p $(LOGIC)
	iverilog -g2012 -o $@ rtl/berga_logic.sv

$(LOGIC)/berga_logic_gates.sp: rtl/berga_logic.sv flow/synth.tcl flow/buffer_to_wire.v berga/gates.py
	mkdir -p $(LOGIC)
	LOGIC_DIR=$(LOGIC) yosys -q -c flow/synth.tcl -l $(LOGIC)/synth.log
	$(PYTHON) -m berga.gates $(LOGIC)/berga_logic_synth.v --subckt berga_logic -o $@

# Typical trim code, searched on the extracted core
LAYOUT_GDS := build/layout/berga_core.gds
EXTRACTED_CORE := build/extracted/berga_core.spice

$(LAYOUT_GDS): $(wildcard layout/*)
	$(MAKE) layout

$(EXTRACTED_CORE): $(LAYOUT_GDS) $(wildcard spice/berga_core.sp spice/berga_ring.sp spice/berga_trim.sp spice/berga_pcomp.sp)
	$(SIGNOFF) extract signoff/core.toml berga_core --to build/extracted

trim: logic $(EXTRACTED_CORE)
	SIGNOFF_VDD=1.2 $(PYTHON) -m berga.trim --core $(EXTRACTED_CORE) --folder build/trim/run --write bench/trim_code.sp

build/trim/trim_code.sp: $(LOGIC)/berga_logic.vvp $(EXTRACTED_CORE) $(wildcard spice/*.sp) bench/beat_stimulus.sp bench/records/core_pair.sp berga/trim.py berga/pair.py berga/sim.py
	SIGNOFF_VDD=1.2 $(PYTHON) -m berga.trim --core $(EXTRACTED_CORE) --folder build/trim/check --code-only --write $@

# Estimated wire loads of the schematic core in the macro's beat bench
bench/macro_wire_loads.sp: berga/wire_loads.py
	$(PYTHON) -m berga.wire_loads --core xdut.xmacro.xcore -o $@

# Typical trim code of the schematic core, for the schematic's own corner rows
trim-schematic: logic
	SIGNOFF_VDD=1.2 $(PYTHON) -m berga.trim --folder build/trim/run_schematic --write bench/trim_code_schematic.sp

build/trim/trim_code_schematic.sp: $(LOGIC)/berga_logic.vvp $(wildcard spice/*.sp) bench/beat_stimulus.sp bench/records/core_pair.sp berga/trim.py berga/pair.py berga/sim.py berga/wire_loads.py
	SIGNOFF_VDD=1.2 $(PYTHON) -m berga.trim --folder build/trim/check_schematic --code-only --write $@

# Tests and sign-off
# Each sign-off run starts as soon as its rebuilt trim code exists, beside pytest and the others, and
# prints as one block when it ends. Every step runs even when an earlier one fails.
test: logic
	@status=0; \
	$(MAKE) -k -j6 -Otarget pytest signoff-core signoff-schematic signoff-macro || status=1; \
	$(MAKE) pending; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -v tests

signoff: signoff-core signoff-schematic signoff-macro

signoff-core: $(LAYOUT_GDS)
	@echo "== signoff run signoff/core.toml"
	$(SIGNOFF) run signoff/core.toml

signoff-schematic: logic build/trim/trim_code_schematic.sp
	@echo "== signoff run signoff/schematic.toml"
	$(SIGNOFF) run signoff/schematic.toml

signoff-macro: logic build/trim/trim_code.sp
	@status=0; for config in $(filter-out signoff/core.toml signoff/schematic.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending: open items"
	@cat signoff/pending

clean:
	rm -rf build

# Layout and records
include layout/layout.mk
include bench/records.mk
