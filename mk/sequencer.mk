#------------------------------------------------------------------------------
# sequencer.mk  sequencer shared object for ngspice d_cosim
#------------------------------------------------------------------------------

SEQUENCER_RTL     := rtl/az_sequencer_cosim.sv rtl/az_sequencer.sv
SEQUENCER_TOP     := az_sequencer_cosim
COSIM_DIR         := build/cosim
COSIM_OBJ         := $(COSIM_DIR)/obj
COSIM_SO          := $(COSIM_DIR)/$(SEQUENCER_TOP).so
VERILATOR         ?= verilator
NGSPICE_SHIM_DIR  ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)

# Verilator flags
COSIM_VFLAGS := --Mdir $(COSIM_OBJ) --prefix Vlng --top-module $(SEQUENCER_TOP) \
                --no-timing -Wall --CFLAGS -fpic

.PHONY: cosim clean-cosim

cosim: $(COSIM_SO)

# The shim of ngspice's vlnggen script reads the top ports from port tables
# that are made here from Vlng.h, as vlnggen itself makes them.
$(COSIM_SO): $(SEQUENCER_RTL) mk/sequencer.mk
	rm -rf $(COSIM_OBJ)
	mkdir -p $(COSIM_OBJ)
	$(VERILATOR) $(COSIM_VFLAGS) --cc $(SEQUENCER_RTL)
	sed -n 's/^ *VL_IN\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/inputs.h
	sed -n 's/^ *VL_OUT\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/outputs.h
	sed -n 's/^ *VL_INOUT\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/inouts.h
	test -s $(COSIM_OBJ)/inputs.h && test -s $(COSIM_OBJ)/outputs.h
	$(VERILATOR) $(COSIM_VFLAGS) --CFLAGS -I$(NGSPICE_SHIM_DIR) --cc --build --exe \
	    $(NGSPICE_SHIM_DIR)/verilator_main.cpp $(NGSPICE_SHIM_DIR)/verilator_shim.cpp $(SEQUENCER_RTL)
	$(CXX) -shared $(COSIM_OBJ)/verilator_shim.o $(COSIM_OBJ)/verilated.o $(COSIM_OBJ)/verilated_threads.o \
	    $(COSIM_OBJ)/Vlng__ALL.a -pthread -o $@

clean-cosim:
	rm -rf $(COSIM_DIR)

#------------------------------------------------------------------------------
# Logic benches and flow
#------------------------------------------------------------------------------
# Both benches run in Icarus and print their figure last. SEQ_RUN takes the
# run folder, for example SEQ_RUN=$SIGNOFF_DIR under sign-off.

SEQ_RUN   ?= build/seq
IVERILOG  ?= iverilog
VVP       ?= vvp

.PHONY: seq_bench seq_reset seq_flow

seq_bench seq_reset: %: verif/%.sv verif/seq_dut.svh rtl/az_sequencer.sv
	mkdir -p $(SEQ_RUN)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -I verif -o $(SEQ_RUN)/$@.vvp verif/$@.sv rtl/az_sequencer.sv
	$(VVP) -n $(SEQ_RUN)/$@.vvp

seq_flow:
	bash flow/seq_flow.sh
