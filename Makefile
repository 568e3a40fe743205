# ==============================================================================
# Makefile  build, benches, tests and sign-off of fulcrum-strobe
# ==============================================================================

CORNER  ?= tt
DECK    ?=
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTEST  ?= python3 -m pytest
TOOLS   := ngspice iverilog vvp yosys tclsh signoff python3

.PHONY: all setup loop loop-full behav bench osc dtc pfd cp odiv model dynamics params noise logic-bench rtl synth logic-reset test signoff check lock plots noise-plot clean

# closed loop at one corner, figures on stdout
all: loop

loop: setup
	tclsh scripts/loop.tcl $(CORNER)

# ------------------------------------------------------------------------------
# set-up
# ------------------------------------------------------------------------------
# Tools and kit first, so a missing one stops the run before any simulation,
# then the Python packages of requirements.txt.
setup:
	@for tool in $(TOOLS); do \
	    command -v $$tool > /dev/null || { echo "setup: $$tool is not on PATH" >&2; exit 1; }; \
	done
	@test -x /usr/bin/time || { echo "setup: /usr/bin/time is missing (package time)" >&2; exit 1; }
	@test -n "$$PDK_ROOT" || { echo "setup: PDK_ROOT is not set, so the IHP SG13G2 kit cannot be found" >&2; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "setup: no IHP SG13G2 kit at $$PDK_ROOT/ihp-sg13g2" >&2; exit 1; }
	@python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt \
	    || { echo "setup: pip could not install requirements.txt" >&2; exit 1; }

# behavioural closed loop (development deck)
behav: setup
	$(MAKE) -s loop_logic_vvp VVP_DIR=build/sim/loop_behav/$(CORNER) K_PRESET=5182
	tclsh scripts/run_deck.tcl bench/dev/loop_behav.sp $(CORNER) build/sim/loop_behav/$(CORNER)

# ------------------------------------------------------------------------------
# block benches
# ------------------------------------------------------------------------------
bench: setup
	@test -n "$(DECK)" || { echo "make bench DECK=bench/NAME.sp [CORNER=tt]"; exit 2; }
	tclsh scripts/run_deck.tcl $(DECK) $(CORNER)

osc dtc pfd cp odiv: setup
	tclsh scripts/run_deck.tcl bench/$@.sp $(CORNER)

# phase-domain model and its block benches at one corner
model: setup
	tclsh scripts/model.tcl $(CORNER)

# bandwidth and phase margin from their block benches at one corner
dynamics: setup
	tclsh scripts/dynamics.tcl $(CORNER)

# parameter file of the logic bench from the block stages at one corner
params: setup
	tclsh scripts/model.tcl --params $(CORNER) tests/cases/logic_params_$(CORNER).json

# noise stage alone: ring ISF, .noise decks, jitter by source
noise: setup
	tclsh scripts/noise.tcl $(CORNER)

# ------------------------------------------------------------------------------
# logic
# ------------------------------------------------------------------------------
include rtl/rtl.mk

rtl: setup loop_logic_vvp synth

synth:
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p \
	    "read_slang $(FULCRUM_SOURCES) --top fulcrum_logic; synth -top fulcrum_logic; check -assert; stat" \
	    > /dev/null
	TMPDIR=/tmp yosys -q -l build/rtl/synth_loop_logic.log -p \
	    "read_slang $(RTL_SOURCES) --top loop_logic; synth -top loop_logic; check -assert; stat" \
	    > /dev/null

# self-checking cocotb bench around the time loop
logic-bench: setup
	tclsh scripts/logic.tcl

# reset test of the whole logic in Icarus
logic-reset: setup
	tclsh scripts/logic_reset.tcl

# ------------------------------------------------------------------------------
# tests and sign-off
# ------------------------------------------------------------------------------
test: setup
	$(PYTEST) -q tests

signoff: setup
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "== pending"; cat signoff/pending

# pytest runs beside the sign-off run, whose benches take every core from
# the start, and its log follows the pending list. Either failing fails.
check: setup rtl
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

plots: setup
	python3 -m fulcrum.plots lock $(LOOP_DIR)/settle/wave.txt doc/plots/loop_lock_$(CORNER).png \
	    --vdd $$(awk '/^.param vdd=/ {sub(/.*=/, ""); print}' $(LOOP_DIR)/header.spice) \
	    --columns ref,fbdtc,ckvco,vctrl,reload,pfd_reset \
	    --title "settling run (behavioural oscillator and dividers), $(CORNER), 7 + 31/32"
	python3 -m fulcrum.plots tuning $(LOOP_DIR)/osc/osc_table.txt doc/plots/ring_tuning_$(CORNER).png \
	    --title "ring tuning curves, $(CORNER) (bench/osc.sp, schematic)"

noise-plot: setup
	python3 -m fulcrum.noiseplot --params $(MODEL_DIR)/params.json --noise $(MODEL_DIR)/noise/noise.json \
	    --out doc/plots/phase_noise_slow.png \
	    --title "phase noise by source, model bench at slow (estimate: .noise, ISF kicks, DTC quantization)"

clean:
	rm -rf build

# whole 3 us closed loop on transistors, far longer than CI allows
loop-full: setup
	tclsh scripts/loop.tcl $(CORNER) --full
