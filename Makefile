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

test-measure: tools
	cd $(BUILD_DIR) && ctest --output-on-failure

cases: tools
	$(BUILD_DIR)/tests/generate_cases tests/cases

# sign-off and benches
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: test signoff loop loop-long loop-behavioural plots

test: test-measure signoff

signoff: tools
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

loop: tools
	signoff sim signoff/akaquadclock.toml loop --corner tt

loop-long: tools
	signoff sim signoff/akaquadclock.toml loop_long --corner tt

loop-behavioural: tools
	mkdir -p build/loop_behavioural
	cp benches/loop_behavioural.sp build/loop_behavioural/
	cd build/loop_behavioural && ngspice -b loop_behavioural.sp > loop_behavioural.log 2>&1
	$(BIN_DIR)/pllmeas lock build/loop_behavioural/loop_behavioural.txt "v(refo)" "v(fbo)" --window-ps 50 --last 20

VCO_RUN ?= build/signoff/akaquadclock/spec/vco/tt
LOOP_RUN ?= build/signoff/akaquadclock.sim.loop_long/spec/loop_long/tt

plots: tools
	@test -s $(VCO_RUN)/vco_table.txt || { echo "error: no $(VCO_RUN)/vco_table.txt (run signoff first)" >&2; exit 1; }
	@test -s $(LOOP_RUN)/closed.txt || { echo "error: no $(LOOP_RUN)/closed.txt (run make loop-long first)" >&2; exit 1; }
	gnuplot -e "table='$(VCO_RUN)/vco_table.txt'; output='doc/plots/vco_tuning.png'" scripts/plot_vco.gp
	sh scripts/lock_errors.sh $(LOOP_RUN)/closed.txt build/lock_errors.txt
	awk 'NR > 1 { print $$1, $$4, $$5 }' $(LOOP_RUN)/closed.txt > build/lock_tuning.txt
	gnuplot -e "errors='build/lock_errors.txt'; tuning='build/lock_tuning.txt'; output='doc/plots/lock_transient.png'" scripts/plot_lock.gp
