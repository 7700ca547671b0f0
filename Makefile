# powrix: build the tool, emit the views of rect144, run the tests and the sign-off.

BLOCK   := rect144
BUILD   := build
JOBS    ?= $(shell nproc)
POWRIX  := target/release/powrix
SIGNOFF ?= signoff

export PDK := ihp-sg13g2

.PHONY: all tool emit extracted test unit signoff clean

all: emit

tool:
	cargo build --release --locked -j $(JOBS)

emit: tool
	$(POWRIX) emit $(BLOCK) --spice --gds --lef $(BUILD)/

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

unit:
	cargo test --release --locked -j $(JOBS)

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

test: unit signoff

clean:
	rm -rf $(BUILD)
