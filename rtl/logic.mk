# Verilated logic for d_cosim, run from the project root

LOGIC_RTL := rtl/shaflash_logic_cosim.v rtl/shaflash_logic.sv rtl/cal_controller.sv rtl/thermo_decoder.sv
LOGIC_DIR := build/logic
LOGIC_LIB := $(LOGIC_DIR)/shaflash_logic_cosim.so
LOGIC_OBJ := $(LOGIC_DIR)/shaflash_logic_cosim_obj_dir

# d_cosim reads the ports in the order that the shim headers list them
LOGIC_INPUTS  := in_bits_2 in_bits_1 in_bits_0
LOGIC_OUTPUTS := $(foreach slice,11 10 9 8 7 6 5 4 3 2 1 0,out_bits_$(slice))

.PHONY: logic logic-lint logic-glue-check

logic: $(LOGIC_LIB)

# vlnggen names the library after the first .v file and works in the current
# folder, so it runs in the build folder with the wrapper first. It exits with 0
# even when Verilator or the compiler fails, so the library is removed beforehand
# and looked for afterwards.
$(LOGIC_LIB): $(LOGIC_RTL) rtl/logic.mk
	rm -rf $(LOGIC_LIB) $(LOGIC_OBJ)
	mkdir -p $(LOGIC_DIR)
	cd $(LOGIC_DIR) && ngspice vlnggen -- --x-initial 0 $(addprefix ../../,$(LOGIC_RTL)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -f $(LOGIC_LIB) || { cat $(LOGIC_DIR)/vlnggen.log; echo "vlnggen made no $(LOGIC_LIB)"; exit 1; }
	@test "$$(sed -n 's/^VL_DATA([^,]*,\([a-z0-9_]*\),.*/\1/p' $(LOGIC_OBJ)/inputs.h | xargs)" = "$(LOGIC_INPUTS)" \
	  && test "$$(sed -n 's/^VL_DATA([^,]*,\([a-z0-9_]*\),.*/\1/p' $(LOGIC_OBJ)/outputs.h | xargs)" = "$(LOGIC_OUTPUTS)" \
	  || { rm -f $(LOGIC_LIB); echo "$(LOGIC_LIB): d_cosim ports out of order, see $(LOGIC_OBJ)/inputs.h and outputs.h"; exit 1; }

logic-lint:
	verilator --lint-only -Wall --top-module shaflash_logic_cosim $(LOGIC_RTL)

# circuits/logic.sp is committed and must match its generator
logic-glue-check:
	mkdir -p $(LOGIC_DIR)
	python3 tools/gen_logic_glue.py $(LOGIC_DIR)/logic.sp
	cmp circuits/logic.sp $(LOGIC_DIR)/logic.sp
