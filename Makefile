# ==============================================================================
# Makefile  build, benches, tests and sign-off of fulcrum-strobe
# ==============================================================================

CORNER  ?= tt
DECK    ?=
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTEST  ?= python3 -m pytest

.PHONY: all loop loop-full behav bench osc dtc pfd cp odiv model params noise logic-bench rtl synth logic-reset test signoff check lock plots noise-plot clean

# closed loop at one corner, figures on stdout
all: loop

loop:
	tclsh scripts/loop.tcl $(CORNER)

# behavioural closed loop (development deck)
behav:
	$(MAKE) -s loop_logic_vvp VVP_DIR=build/sim/loop_behav/$(CORNER) K_PRESET=5182
	tclsh scripts/run_deck.tcl bench/dev/loop_behav.sp $(CORNER) build/sim/loop_behav/$(CORNER)

# ------------------------------------------------------------------------------
# block benches
# ------------------------------------------------------------------------------
bench:
	@test -n "$(DECK)" || { echo "make bench DECK=bench/NAME.sp [CORNER=tt]"; exit 2; }
	tclsh scripts/run_deck.tcl $(DECK) $(CORNER)

osc dtc pfd cp odiv:
	tclsh scripts/run_deck.tcl bench/$@.sp $(CORNER)

# phase-domain model and its block benches at one corner
model:
	tclsh scripts/model.tcl $(CORNER)

# parameter file of the logic bench from the block stages at one corner
params:
	tclsh scripts/model.tcl --params $(CORNER) tests/cases/logic_params_$(CORNER).json

# noise stage alone: ring ISF, .noise decks, jitter by source
noise:
	tclsh scripts/noise.tcl $(CORNER)

# ------------------------------------------------------------------------------
# logic
# ------------------------------------------------------------------------------
include rtl/rtl.mk

rtl: loop_logic_vvp synth

synth:
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p \
	    "read_slang $(FULCRUM_SOURCES) --top fulcrum_logic; synth -top fulcrum_logic; check -assert; stat" \
	    > /dev/null
	TMPDIR=/tmp yosys -q -l build/rtl/synth_loop_logic.log -p \
	    "read_slang $(RTL_SOURCES) --top loop_logic; synth -top loop_logic; check -assert; stat" \
	    > /dev/null

# self-checking cocotb bench around the time loop
logic-bench:
	tclsh scripts/logic.tcl

# reset test of the whole logic in Icarus
logic-reset:
	tclsh scripts/logic_reset.tcl

# ------------------------------------------------------------------------------
# tests and sign-off
# ------------------------------------------------------------------------------
test:
	$(PYTEST) -q tests

# Every sign-off run starts with an empty stage cache, so each block deck
# that it needs runs once in that run.
signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	rm -rf build/stage_cache
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "== pending"; cat signoff/pending

# pytest runs beside the sign-off run, whose benches take every core from
# the start, and its log follows the pending list. Either failing fails.
check: rtl
	@mkdir -p build
	@$(PYTEST) -q tests > build/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$tests; tests_status=$$?; \
	echo "== pytest"; cat build/pytest.log; \
	test $$status -eq 0 && test $$tests_status -eq 0

# ------------------------------------------------------------------------------
# housekeeping
# ------------------------------------------------------------------------------
# copies of the locked files (development only, CI compares them)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# Plots from a loop run and a model run at one corner; LOOP_DIR and MODEL_DIR
# may also name the corner folders of a sign-off run.
LOOP_DIR  ?= build/loop/$(CORNER)
MODEL_DIR ?= build/model/slow

plots:
	python3 -m fulcrum.plots lock $(LOOP_DIR)/settle/wave.txt doc/plots/loop_lock_$(CORNER).png \
	    --vdd $$(awk '/^.param vdd=/ {sub(/.*=/, ""); print}' $(LOOP_DIR)/header.spice) \
	    --columns ref,fbdtc,ckvco,vctrl,reload,pfd_reset \
	    --title "settling run (behavioural oscillator and dividers), $(CORNER), 7 + 31/32"
	python3 -m fulcrum.plots tuning $(LOOP_DIR)/osc/osc_table.txt doc/plots/ring_tuning_$(CORNER).png \
	    --title "ring tuning curves, $(CORNER) (bench/osc.sp, schematic)"

noise-plot:
	python3 -m fulcrum.noiseplot --params $(MODEL_DIR)/params.json --noise $(MODEL_DIR)/noise/noise.json \
	    --out doc/plots/phase_noise_slow.png \
	    --title "phase noise by source, model bench at slow (estimate: .noise, ISF kicks, DTC quantization)"

clean:
	rm -rf build

# whole 3 us closed loop on transistors, far longer than CI allows
loop-full:
	tclsh scripts/loop.tcl $(CORNER) --full
