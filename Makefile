# shaflash: build, simulate and sign off
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# A whole-converter run holds about 3.3 GB, so six at once fit in 24 GB.
SIGNOFF_JOBS ?= 6

.PHONY: all logic generated sim test unit headroom signoff crossed clean

all: logic generated

# The Python packages that measurement, tests and plots import, installed once per change.
PYTHON_DEPS := build/python-deps.stamp
$(PYTHON_DEPS): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

include rtl/logic.mk
include layout/layout.mk

# The committed netlists must be what their generators write now.
generated: logic-glue-check
	rm -rf build/generated && mkdir -p build/generated/circuits build/generated/benches
	$(PYTHON) tools/gen_top.py build/generated
	cmp build/generated/circuits/shaflash.sp circuits/shaflash.sp
	cmp build/generated/benches/offset_top.sp benches/offset_top.sp
	cmp build/generated/benches/bias_tails.sp benches/bias_tails.sp

# The main job: the converter at tt wakes, calibrates and converts the tone.
sim: all $(PYTHON_DEPS)
	$(SIGNOFF) sim signoff/shaflash.toml sine --corner tt
	$(PYTHON) -m shaflash.plot sine build/signoff/shaflash.sim.sine/spec/sine/tt build/sine.png

unit: $(PYTHON_DEPS)
	$(PYTHON) -m pytest -q tests

headroom: $(PYTHON_DEPS)
	$(PYTHON) -m shaflash.headroom

test: all logic-lint unit signoff

signoff: all layout $(PYTHON_DEPS)
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || exit 1; done

# Block benches at the crossed corners of benches/crossed.toml, outside CI.
crossed: all $(PYTHON_DEPS)
	$(SIGNOFF) sim benches/crossed.toml preamp bias reset -j 3 --out build/crossed

clean:
	rm -rf build
