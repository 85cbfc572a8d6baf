# shaflash: build, simulate and sign off
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# A whole-converter run holds about 3.3 GB, so six at once fit in 24 GB. The slice's
# configuration runs beside it on the two cores left.
SIGNOFF_JOBS ?= 6
SLICE_JOBS ?= 2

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
include flow/flow.mk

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

# Both configurations run at once; each log is printed when its run ends.
signoff: all layout $(PYTHON_DEPS)
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@mkdir -p build/logs; failed=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); jobs=$(SLICE_JOBS); \
	  [ $$name = shaflash ] && jobs=$(SIGNOFF_JOBS); \
	  $(SIGNOFF) run -j $$jobs $$config > build/logs/$$name.log 2>&1 & \
	  eval "pid_$$name=$$!"; \
	done; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); eval "wait \$$pid_$$name" || failed=1; \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	done; \
	exit $$failed

# Block benches at the crossed corners of benches/crossed.toml, outside CI.
crossed: all $(PYTHON_DEPS)
	$(SIGNOFF) sim benches/crossed.toml preamp bias reset tap_lag -j 2 --out build/crossed

clean:
	rm -rf build
