# ==============================================================================
# rtl.mk  Icarus builds of the logic for d_cosim
# ==============================================================================
# make -f rtl/rtl.mk loop_logic_vvp VVP_DIR=build/sim/cosim_logic/tt
#
# The parameters are compiled in, so the targets are always rebuilt.

RTL_DIR  ?= rtl
VVP_DIR  ?= build/rtl
IVERILOG ?= iverilog

# channel 7 + 31/32, K = 80
N_INT    ?= 7
FRAC     ?= 63488
K_PRESET ?= 5120

# start in track: band, pump code and output divisor
BAND     ?= 8
ICP      ?= 4
M        ?= 2

RTL_SOURCES = $(RTL_DIR)/modulator.sv $(RTL_DIR)/dtc_code.sv $(RTL_DIR)/loop_logic.sv

# leaves first, top last
FULCRUM_SOURCES = \
    $(RTL_DIR)/synchroniser.sv \
    $(RTL_DIR)/reset_sync.sv \
    $(RTL_DIR)/bus_crossing.sv \
    $(RTL_DIR)/modulator.sv \
    $(RTL_DIR)/dtc_code.sv \
    $(RTL_DIR)/code_path.sv \
    $(RTL_DIR)/lms.sv \
    $(RTL_DIR)/lock_detect.sv \
    $(RTL_DIR)/ref_monitor.sv \
    $(RTL_DIR)/divider.sv \
    $(RTL_DIR)/divisor_load.sv \
    $(RTL_DIR)/register_block.sv \
    $(RTL_DIR)/trim_train.sv \
    $(RTL_DIR)/sequencer.sv \
    $(RTL_DIR)/fulcrum_logic.sv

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

# ------------------------------------------------------------------------------
# whole control logic, started in track by its harness
# ------------------------------------------------------------------------------
COSIM_SOURCES = $(FULCRUM_SOURCES) bench/fulcrum_cosim.sv

.PHONY: cosim_vvp
cosim_vvp: $(COSIM_SOURCES)
	mkdir -p $(VVP_DIR)
	$(IVERILOG) -g2012 -Wall -s fulcrum_cosim \
	    -P fulcrum_cosim.N_INT=$(N_INT) \
	    -P fulcrum_cosim.FRAC=$(FRAC) \
	    -P fulcrum_cosim.K_PRESET=$(K_PRESET) \
	    -P fulcrum_cosim.BAND=$(BAND) \
	    -P fulcrum_cosim.ICP=$(ICP) \
	    -P fulcrum_cosim.M=$(M) \
	    -o $(VVP_DIR)/fulcrum_cosim.vvp $(COSIM_SOURCES)

# source list for scripts
.PHONY: fulcrum_sources
fulcrum_sources:
	@echo $(FULCRUM_SOURCES)
