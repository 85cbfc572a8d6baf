# Verilated logic for d_cosim, run from the project root. The logic runs as two
# instances, each a library of its own (rtl/shaflash_logic_cosim_high.v says why).

LOGIC_CORE := rtl/shaflash_logic_vectors.sv rtl/shaflash_logic.sv rtl/cal_controller.sv rtl/clock_gate.sv rtl/thermo_decoder.sv
LOGIC_PARTS := low high
LOGIC_DIR := build/logic
LOGIC_LIBS := $(foreach part,$(LOGIC_PARTS),$(LOGIC_DIR)/$(part)/shaflash_logic_cosim_$(part).so)

# d_cosim reads the ports in the order that the shim headers list them
LOGIC_INPUTS := in_bits_2 in_bits_1 in_bits_0
LOGIC_OUTPUTS_low := $(foreach slice,4 3 2 1 0,out_bits_$(slice))
LOGIC_OUTPUTS_high := $(foreach slice,5 4 3 2 1 0,out_bits_$(slice))

.PHONY: logic logic-lint logic-glue-check

logic: $(LOGIC_LIBS)

# d_cosim loads each library with RTLD_GLOBAL, and vlnggen names every model Vlng,
# so the second part's calls would bind to the first part's model. Each part is
# linked again as vlnggen links it, with -Bsymbolic so that it binds its own symbols.
LOGIC_LINK := verilator_shim.o verilated.o verilated_threads.o Vlng__ALL.a

# vlnggen names the library after the first .v file and works in the current
# folder, so each part runs in a folder of its own with its wrapper first. It exits
# with 0 even when Verilator or the compiler fails, so the library is removed
# beforehand and looked for afterwards.
define logic_part
$(LOGIC_DIR)/$(1)/shaflash_logic_cosim_$(1).so: rtl/shaflash_logic_cosim_$(1).v $(LOGIC_CORE) rtl/logic.mk
	rm -rf $(LOGIC_DIR)/$(1)
	mkdir -p $(LOGIC_DIR)/$(1)
	cd $(LOGIC_DIR)/$(1) && ngspice vlnggen -- --x-initial 0 $$(addprefix ../../../,rtl/shaflash_logic_cosim_$(1).v $(LOGIC_CORE)) \
	  > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $$@ || { cat $(LOGIC_DIR)/$(1)/vlnggen.log; echo "vlnggen made no $$@"; exit 1; }
	cd $(LOGIC_DIR)/$(1) && g++ --shared $$(addprefix shaflash_logic_cosim_$(1)_obj_dir/,$(LOGIC_LINK)) \
	  -pthread -lpthread -Wl,-Bsymbolic -o shaflash_logic_cosim_$(1).so
	@readelf -d $$@ | grep -q SYMBOLIC || { rm -f $$@; echo "$$@ not linked with -Bsymbolic"; exit 1; }
	@test "$$$$(sed -n 's/^VL_DATA([^,]*,\([a-z0-9_]*\),.*/\1/p' $(LOGIC_DIR)/$(1)/shaflash_logic_cosim_$(1)_obj_dir/inputs.h | xargs)" = "$(LOGIC_INPUTS)" \
	  && test "$$$$(sed -n 's/^VL_DATA([^,]*,\([a-z0-9_]*\),.*/\1/p' $(LOGIC_DIR)/$(1)/shaflash_logic_cosim_$(1)_obj_dir/outputs.h | xargs)" = "$(LOGIC_OUTPUTS_$(1))" \
	  || { rm -f $$@; echo "$$@: d_cosim ports out of order, see the shim headers in $(LOGIC_DIR)/$(1)"; exit 1; }
endef

$(foreach part,$(LOGIC_PARTS),$(eval $(call logic_part,$(part))))

logic-lint:
	$(foreach part,$(LOGIC_PARTS),verilator --lint-only -Wall --top-module shaflash_logic_cosim_$(part) rtl/shaflash_logic_cosim_$(part).v $(LOGIC_CORE) &&) true

# circuits/logic.sp is committed and must match its generator
logic-glue-check:
	mkdir -p $(LOGIC_DIR)
	python3 tools/gen_logic_glue.py $(LOGIC_DIR)/logic.sp
	cmp circuits/logic.sp $(LOGIC_DIR)/logic.sp
