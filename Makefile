# shaflash: build, simulate and sign off
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# A whole-converter run holds about 3.3 GB, so six at once fit in 24 GB.
SIGNOFF_JOBS ?= 6

.PHONY: all logic generated sim test unit headroom signoff clean

all: logic generated

include rtl/logic.mk

# The committed netlists must be what their generators write now.
generated: logic-glue-check
	rm -rf build/generated && mkdir -p build/generated/circuits build/generated/benches
	$(PYTHON) tools/gen_top.py build/generated
	cmp build/generated/circuits/shaflash.sp circuits/shaflash.sp
	cmp build/generated/benches/offset_top.sp benches/offset_top.sp

# The main job: the converter at tt wakes, calibrates and converts the tone.
sim: all
	$(SIGNOFF) sim signoff/shaflash.toml sine --corner tt
	$(PYTHON) -m shaflash.plot sine build/signoff/shaflash.sim.sine/spec/sine/tt build/sine.png

unit:
	$(PYTHON) -m pytest -q tests

headroom:
	$(PYTHON) -m shaflash.headroom

test: all logic-lint unit signoff

signoff: all
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || exit 1; done

clean:
	rm -rf build
