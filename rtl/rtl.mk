# ==============================================================================
# rtl.mk  Icarus build of the loop logic for d_cosim
# ==============================================================================
# make -f rtl/rtl.mk loop_logic_vvp VVP_DIR=build/sim/cosim_logic/tt
#
# The parameters are compiled in, so the target is always rebuilt.

RTL_DIR  ?= rtl
VVP_DIR  ?= build/rtl
IVERILOG ?= iverilog

# channel 7 + 31/32, K = 80
N_INT    ?= 7
FRAC     ?= 63488
K_PRESET ?= 5120

RTL_SOURCES = $(RTL_DIR)/modulator.sv $(RTL_DIR)/dtc_code.sv $(RTL_DIR)/loop_logic.sv

.PHONY: loop_logic_vvp
loop_logic_vvp: $(RTL_SOURCES)
	mkdir -p $(VVP_DIR)
	$(IVERILOG) -g2012 -Wall -s loop_logic \
	    -P loop_logic.N_INT=$(N_INT) \
	    -P loop_logic.FRAC=$(FRAC) \
	    -P loop_logic.K_PRESET=$(K_PRESET) \
	    -o $(VVP_DIR)/loop_logic.vvp $(RTL_SOURCES)

# ------------------------------------------------------------------------------
# settling run: the same logic around a behavioural counter (bench model)
# ------------------------------------------------------------------------------
SETTLE_SOURCES = $(RTL_SOURCES) bench/settle_logic.sv

.PHONY: settle_logic_vvp
settle_logic_vvp: $(SETTLE_SOURCES)
	mkdir -p $(VVP_DIR)
	$(IVERILOG) -g2012 -Wall -s settle_logic \
	    -P settle_logic.N_INT=$(N_INT) \
	    -P settle_logic.FRAC=$(FRAC) \
	    -P settle_logic.K_PRESET=$(K_PRESET) \
	    -o $(VVP_DIR)/settle_logic.vvp $(SETTLE_SOURCES)
