# powrix: build the tool, emit the views of rect144, run the tests and the sign-off.

BLOCK   := rect144
BUILD   := build
JOBS    ?= $(shell nproc)
POWRIX  := target/release/powrix
SIGNOFF ?= signoff
RINGS   := swn swp

export PDK := ihp-sg13g2

.PHONY: all tool size emit tables size-tables extracted test unit misses check-rings signoff clean

all: emit

tool:
	cargo build --release --locked -j $(JOBS)

# sized.json, the predictions that the benches include, and every searched point
size: size-tables
	$(POWRIX) size $(BLOCK) --out $(BUILD)

# The cells' views, and the benches' controllers. Each controller reads its start codes from pins
# that its deck drives. The coldstart bench's controller holds them for COLD_START periods
# (0.625 us) while the output rises, because at the passive level of ss_85 the control is so slow
# that the codes of tt turn the switches on after their legs have fallen below VOUT. It then
# searches for COLD_SEARCH periods, twice the steady bench's 30, because it starts from TD 0 and
# PW 0, far from the codes it settles at (with 30, neither tt_27 nor ss_85 settled).
COLD_START := 90
COLD_SEARCH := 60

emit: size
	$(POWRIX) emit $(BLOCK) --spice --gds --lef $(BUILD)/
	iverilog -o $(BUILD)/$(BLOCK)/steady_ctrl.tmp benches/steady_ctrl.v
	mv $(BUILD)/$(BLOCK)/steady_ctrl.tmp $(BUILD)/$(BLOCK)/steady_ctrl
	iverilog -P steady_ctrl.START=$(COLD_START) -P steady_ctrl.CYCLES=$(COLD_SEARCH) -o $(BUILD)/$(BLOCK)/coldstart_ctrl.tmp benches/steady_ctrl.v
	mv $(BUILD)/$(BLOCK)/coldstart_ctrl.tmp $(BUILD)/$(BLOCK)/coldstart_ctrl

# The tables that powrix size reads beside the committed ones: ss at 85 degC and ff at -20 degC in
# 1 um fingers (temp_85, temp_m20), and tt at 27 degC, ss at 85 degC and ff at -20 degC in the
# switches' 20 um fingers (finger_20, temp_85/finger_20, temp_m20/finger_20), all under
# $(BUILD)/tables/ihp-sg13g2
size-tables: tool
	$(POWRIX) tables --kit ihp-sg13g2 --dev sg13_hv_nmos,sg13_hv_pmos --corners ss --temps 85 --out $(BUILD)/tables --jobs $(JOBS)
	$(POWRIX) tables --kit ihp-sg13g2 --dev sg13_hv_nmos,sg13_hv_pmos --corners ff --temps -20 --out $(BUILD)/tables --jobs $(JOBS)
	$(POWRIX) tables --kit ihp-sg13g2 --dev sg13_hv_nmos,sg13_hv_pmos --corners tt --finger-um 20 --out $(BUILD)/tables --jobs $(JOBS)
	$(POWRIX) tables --kit ihp-sg13g2 --dev sg13_hv_nmos,sg13_hv_pmos --corners ss --temps 85 --finger-um 20 --out $(BUILD)/tables --jobs $(JOBS)
	$(POWRIX) tables --kit ihp-sg13g2 --dev sg13_hv_nmos,sg13_hv_pmos --corners ff --temps -20 --finger-um 20 --out $(BUILD)/tables --jobs $(JOBS)

# signoff compares the tables at 27 degC with the committed tables/
tables: size-tables
	$(POWRIX) tables --kit ihp-sg13g2 --dev sg13_hv_nmos,sg13_hv_pmos --out $(BUILD)/tables --jobs $(JOBS)

# Magic's netlists of the switches, then one instance a device; signoff judges the merged ones.
# signoff extract refuses a configuration whose own extracted netlists do not exist yet, so Magic's
# netlists come from a copy of the configuration without them.
extracted: emit
	@mkdir -p $(BUILD)
	grep -v '^extracted *=' signoff/$(BLOCK).toml > $(BUILD)/$(BLOCK).magic.toml.tmp
	mv $(BUILD)/$(BLOCK).magic.toml.tmp $(BUILD)/$(BLOCK).magic.toml
	$(SIGNOFF) extract $(BUILD)/$(BLOCK).magic.toml swn swp
	$(POWRIX) merge $(BUILD)/extracted/swn.spice -o $(BUILD)/$(BLOCK)/swn.merged.spice
	$(POWRIX) merge $(BUILD)/extracted/swp.spice -o $(BUILD)/$(BLOCK)/swp.merged.spice

unit: size-tables
	cargo test --release --locked -j $(JOBS)
	python3 tests/cases/size/test_harness.py
	python3 tests/cases/benches/test_benches.py
	python3 tests/cases/benches/test_coldstart.py
	python3 tests/cases/steady/test_ctrl.py
	python3 tests/cases/faults/test_fault_netlists.py
	python3 tests/cases/held/test_run.py
	python3 tests/cases/control/test_segments.py

# The cases of doc/misses.md: printed, never gating
misses: size-tables
	@mkdir -p $(BUILD)
	@if cargo test --release --locked -j $(JOBS) --no-fail-fast --features misses misses:: 2>&1 | tee $(BUILD)/misses.out | grep -E '^test .* (ok|FAILED)$$'; then :; fi
	@ran=$$(grep -c -E '^test .* (ok|FAILED)$$' $(BUILD)/misses.out || true); \
	if [ "$$ran" -eq 0 ]; then echo "misses: no listed case ran (see $(BUILD)/misses.out)"; exit 1; fi; \
	echo "misses: $$(grep -c ' FAILED$$' $(BUILD)/misses.out || true) of $$ran listed cases fail (doc/misses.md)"

# Checks the GDS as emit left it, without emitting first, so that a fault's build decides what is checked
check-rings:
	@command -v klayout >/dev/null 2>&1 || { echo "check-rings: klayout is not on PATH; the ring check runs scripts/check_rings.py in klayout -zz" >&2; exit 1; }
	klayout -zz -r scripts/check_rings.py -rd gds="$(RINGS:%=$(BUILD)/$(BLOCK)/%.gds)"

# Only a last line SIGNOFF PASS is signed off; SIGNOFF OPEN means every miss is listed in signoff/pending.
signoff: extracted
	@mkdir -p $(BUILD)
	$(SIGNOFF) run signoff/$(BLOCK).toml 2>&1 | tee $(BUILD)/signoff.out
	@echo "---- signoff/pending: what is not met or not built yet"
	@grep -v -E '^\s*(#|$$)' signoff/pending
	@last=$$(tail -n 1 $(BUILD)/signoff.out); \
	case "$$last" in \
	  "SIGNOFF PASS "*|"SIGNOFF OPEN "*) echo "make test: $$last" ;; \
	  *) echo "make test: signoff ended with '$$last'"; exit 1 ;; \
	esac

signoff: tables

test: misses unit emit check-rings signoff

clean:
	rm -rf $(BUILD)
