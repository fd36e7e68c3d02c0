# Verilator build of cal_logic as a d_cosim library (the steps of ngspice's vlnggen script)
VERILATOR ?= verilator
NGSPICE_SCRIPTS ?= $(abspath $(dir $(shell command -v ngspice))/../share/ngspice/scripts)
COSIM_DIR := build/cosim
COSIM_WORK := $(COSIM_DIR)/obj
COSIM_SOURCES := rtl/cal_logic.sv rtl/cal_cosim.sv
COSIM_FLAGS := -Wall --top-module cal_cosim --prefix Vlng --Mdir $(COSIM_WORK) --CFLAGS -fpic

.PHONY: cosim
cosim: $(COSIM_DIR)/cal_logic.so

# The shim's port tables come from the VL_IN and VL_OUT lines of the model header.
$(COSIM_DIR)/cal_logic.so: $(COSIM_SOURCES) rtl/cosim.mk
	@test -f $(NGSPICE_SCRIPTS)/src/verilator_shim.cpp || { echo "no verilator_shim.cpp under $(NGSPICE_SCRIPTS)"; exit 1; }
	rm -rf $(COSIM_WORK) $@
	mkdir -p $(COSIM_WORK)
	$(VERILATOR) $(COSIM_FLAGS) --cc $(COSIM_SOURCES)
	echo '/* Generated */' > $(COSIM_WORK)/inouts.h
	sed -n 's/.*VL_IN\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' $(COSIM_WORK)/Vlng.h > $(COSIM_WORK)/inputs.h
	sed -n 's/.*VL_OUT\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' $(COSIM_WORK)/Vlng.h > $(COSIM_WORK)/outputs.h
	grep -q 'inputs,3,0' $(COSIM_WORK)/inputs.h && grep -q 'outputs,4,0' $(COSIM_WORK)/outputs.h
	$(VERILATOR) $(COSIM_FLAGS) --CFLAGS -I$(NGSPICE_SCRIPTS)/src --cc --build --exe \
	  $(NGSPICE_SCRIPTS)/src/verilator_main.cpp $(NGSPICE_SCRIPTS)/src/verilator_shim.cpp $(COSIM_SOURCES)
	g++ --shared $(COSIM_WORK)/verilator_shim.o $(COSIM_WORK)/verilated.o $(COSIM_WORK)/verilated_threads.o \
	  $(COSIM_WORK)/Vlng__ALL.a -pthread -latomic -o $@
