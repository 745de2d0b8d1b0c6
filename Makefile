BUILD_DIR := build/cmake
BIN_DIR := build/bin
JOBS := 2

.PHONY: tools test-measure cases

tools:
	cmake -S . -B $(BUILD_DIR)
	cmake --build $(BUILD_DIR) -j $(JOBS)
	mkdir -p $(BIN_DIR)
	cp $(BUILD_DIR)/measure/pllmeas $(BIN_DIR)/pllmeas.new
	mv -f $(BIN_DIR)/pllmeas.new $(BIN_DIR)/pllmeas
	cp $(BUILD_DIR)/model/pllmodel $(BIN_DIR)/pllmodel.new
	mv -f $(BIN_DIR)/pllmodel.new $(BIN_DIR)/pllmodel

test-measure: tools
	cd $(BUILD_DIR) && ctest --output-on-failure

cases: tools
	sh tests/cases/model_cases.sh tests/cases
	$(BUILD_DIR)/tests/generate_cases tests/cases

# drawn blocks
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT := KLAYOUT_PATH=$(KLAYOUT_PATH) PYTHONDONTWRITEBYTECODE=1 klayout -zz

.PHONY: layout extracted plot-layout

layout:
	$(KLAYOUT) -r layout/qdiv.py

# Magic's netlist with its parallel fingers merged, which the benches simulate
extracted: layout
	signoff extract signoff/qdiv.toml qdiv -D extracted=
	python3 layout/merge_fingers.py qdiv build/extracted/qdiv.spice build/extracted/qdiv_merged.spice

# the picture is committed, so it is drawn only on request
plot-layout:
	$(KLAYOUT) -rd plot=1 -r layout/qdiv.py

# sign-off and benches
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: test signoff loop loop-long loop-behavioural plots plot-jitter plot-step plot-tuning plot-lock

test: test-measure signoff

# CPU time counts every simulator that signoff starts, because CI must stay under 200 CPU-minutes.
# ngspice runs under /usr/bin/time through build/timed/ngspice, and the CPU table of each
# configuration's benches comes last.
signoff: tools extracted
	@mkdir -p build/timed
	@ln -sf ../../scripts/ngspice-timed build/timed/ngspice
	@real=$$(command -v ngspice) && [ "$$real" != "$(CURDIR)/build/timed/ngspice" ] || { echo "error: no ngspice on PATH but build/timed" >&2; exit 1; }; \
	export NGSPICE_REAL=$$real PATH=$(CURDIR)/build/timed:$$PATH; \
	status=0; for config in $(SIGNOFF_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    /usr/bin/time -f "%e %U %S" -o build/signoff-$$name.time signoff run $$config || status=1; \
	    awk -v n=$$name 'NF == 3 { printf "CPU time of signoff run %s: %.1f CPU-minutes, %.1f minutes wall\n", n, ($$2 + $$3) / 60, $$1 / 60 }' build/signoff-$$name.time; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	for config in $(SIGNOFF_CONFIGS); do \
	    sh scripts/cpu_table.sh build/signoff/$$(basename $$config .toml) || status=1; \
	done; exit $$status

loop: tools
	signoff sim signoff/akaquadclock.toml loop --corner tt

loop-long: tools
	signoff sim signoff/akaquadclock.toml loop_long --corner tt

# the deck's bridges drive refo and fbo from 0 to 1 V
loop-behavioural: tools
	mkdir -p build/loop_behavioural
	cp benches/loop_behavioural.sp build/loop_behavioural/
	cd build/loop_behavioural && ngspice -b loop_behavioural.sp > loop_behavioural.log 2>&1
	$(BIN_DIR)/pllmeas lock build/loop_behavioural/loop_behavioural.txt "v(refo)" "v(fbo)" --window-ps 50 --last 20 --level 0.5

LOOP_RUN ?= build/signoff/akaquadclock.sim.loop_long/spec/loop_long/tt

JITTER_PARAMS ?= tests/cases/model_ss.params
JITTER_LABEL ?= $(notdir $(JITTER_PARAMS))
TUNING_PARAMS ?= tests/cases/model_tt.params
TUNING_LABEL ?= tt

plot-jitter: tools
	@test -s $(JITTER_PARAMS) || { echo "error: no $(JITTER_PARAMS)" >&2; exit 1; }
	$(BIN_DIR)/pllmodel run $(JITTER_PARAMS) --seeds 1 > build/phase_noise_run.txt
	$(BIN_DIR)/pllmodel jitter $(JITTER_PARAMS) --out build/phase_noise.txt \
	    $$(awk '$$1 == "band" || $$1 == "vtune_i" || $$1 == "ip_code" { printf "--%s %s ", $$1, $$3 }' build/phase_noise_run.txt | sed 's/--vtune_i/--vtune-i/; s/--ip_code/--ip-code/')
	gnuplot -e "table='build/phase_noise.txt'; columns=$$(awk '/^offset_hz/ { print NF; exit }' build/phase_noise.txt); \
	    title='Phase noise at 3.6 GHz by source, $(JITTER_LABEL) (model estimate, clean reference)'; \
	    output='doc/plots/phase_noise.png'" scripts/plot_jitter.gp

STEP_RUN ?= build/signoff/akaquadclock.sim.loop/spec/loop/tt

plot-step:
	@test -s $(STEP_RUN)/step.trajectory || { echo "error: no $(STEP_RUN)/step.trajectory (run make loop first)" >&2; exit 1; }
	gnuplot -e "transistor='$(STEP_RUN)/step.trajectory'; model='$(STEP_RUN)/model.trajectory'; \
	    title='100 ps reference step at $(notdir $(STEP_RUN)), loop bench (transistors and model)'; \
	    output='doc/plots/phase_step.png'" scripts/plot_step.gp

# tuning curves from the model bench's oscillator grid at tt, the mean of its two vtune_p points
plot-tuning:
	@test -s $(TUNING_PARAMS) || { echo "error: no $(TUNING_PARAMS) (make model-params)" >&2; exit 1; }
	mkdir -p build
	awk '$$1 == "vco" { f[$$2 " " $$3] += $$5 / 2 } END { for (k in f) print k, f[k] }' $(TUNING_PARAMS) | \
	    sort -n -k1,1 -k2,2 > build/tuning.txt
	gnuplot -e "table='build/tuning.txt'; output='doc/plots/vco_tuning.png'; \
	    title='Tuning curves, $(TUNING_LABEL), vtune_p = vdd/2 (schematic, extracted qdiv)'" scripts/plot_vco.gp

plots: tools plot-jitter plot-tuning

# lock transient of the single-run loop
plot-lock:
	@test -s $(LOOP_RUN)/closed.txt || { echo "error: no $(LOOP_RUN)/closed.txt (run make loop-long first)" >&2; exit 1; }
	sh scripts/lock_errors.sh $(LOOP_RUN)/closed.txt build/lock_errors.txt
	awk 'NR > 1 { print $$1, $$4, $$5 }' $(LOOP_RUN)/closed.txt > build/lock_tuning.txt
	gnuplot -e "errors='build/lock_errors.txt'; tuning='build/lock_tuning.txt'; output='doc/plots/lock_transient.png'" scripts/plot_lock.gp

# logic checks
RTL := $(wildcard rtl/*.sv)
RTL_MODULES := $(basename $(notdir $(RTL)))
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: logic-lint logic-synth logic-reset

logic-lint:
	@mkdir -p build
	@for module in $(RTL_MODULES); do \
	    verilator --lint-only -Wall --quiet --top-module $$module $(RTL) 2> build/lint_$$module.log \
	        || { cat build/lint_$$module.log >&2; exit 1; }; \
	    if grep -q . build/lint_$$module.log; then cat build/lint_$$module.log >&2; exit 1; fi; \
	    echo "lint clean: $$module"; \
	done
	@verilator --lint-only -Wall --quiet rtl/lock_detect.sv
	@echo "lint clean: lock_detect alone"

logic-synth:
	@test -f $(LIBERTY) || { echo "error: no liberty at $(LIBERTY)" >&2; exit 1; }
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -p "read_slang $(RTL); synth -top pll_logic; \
	    dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; \
	    tee -o build/logic/cells.txt stat -liberty $(LIBERTY); \
	    write_verilog -noattr build/logic/pll_logic_synth.v" > /dev/null
	@if grep -q '\$$_' build/logic/pll_logic_synth.v; then echo "error: unmapped cells" >&2; exit 1; fi
	@awk '/cells$$/ && !done { print "cells = " $$1; done = 1 } END { exit !done }' build/logic/cells.txt

logic-reset:
	sh benches/logic_reset.sh

# the logic through the stock OpenROAD flow, into build/flow
.PHONY: flow

flow:
	sh flow/run.sh
	@grep ' = ' build/flow/timing_slow.log build/flow/timing_fast.log

# model parameter files of tt, ss and ff for the logic bench, written by the model bench
MODEL_CORNERS := tt ss ff

.PHONY: model-params

model-params: tools
	@for corner in $(MODEL_CORNERS); do \
	    MODEL_OTHER_TEMP=1 MODEL_NOISE=1 signoff sim signoff/akaquadclock.toml model --corner $$corner --out build/model-params/$$corner; \
	    params=build/model-params/$$corner/spec/model/$$corner/model.params; \
	    test -s $$params || { echo "error: the model bench wrote no $$params" >&2; exit 1; }; \
	    { echo "# generated by make model-params from the model bench (benches/model.sh) at corner $$corner"; \
	      cat $$params; } > tests/cases/model_$$corner.params; \
	done

# crossing corners, outside CI
.PHONY: crossings

crossings: tools extracted
	sh crossings/run.sh $(CROSSING_BLOCKS)
