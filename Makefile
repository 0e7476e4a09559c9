# ---------------------------------------------------------------------------
# Makefile               build, tests and runs of Ikadro
# ---------------------------------------------------------------------------
SHELL      := /bin/bash
CXX        ?= g++
CXXFLAGS   ?= -std=c++17 -O2 -Wall -Wextra
SIGNOFF    := signoff
CONFIG     := signoff/ikadro.toml

MEASURE    := measure/edges.cpp measure/lock.cpp measure/spacing.cpp measure/jitter.cpp \
              measure/agree.cpp measure/spur.cpp

.PHONY: all tools model test-model lock loop-full overshoot-attempts noise steps ldo-start-long corners crossings test test-measure test-flow test-benches signoff plots tables clean

all: tools cosim

# ---------------------------------------------------------------------------
# Measurement tools
# ---------------------------------------------------------------------------
tools: build/bin/lockmeas build/bin/spacingmeas build/bin/agreemeas build/bin/ikadro_model build/bin/logic_bench

build/bin/lockmeas: measure/lockmeas.cpp $(MEASURE) measure/*.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ measure/lockmeas.cpp $(MEASURE)

build/bin/spacingmeas: measure/spacingmeas.cpp $(MEASURE) measure/*.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ measure/spacingmeas.cpp $(MEASURE)

build/bin/agreemeas: measure/agreemeas.cpp $(MEASURE) measure/*.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ measure/agreemeas.cpp $(MEASURE)

build/tests/test_%: tests/measure/test_%.cpp tests/measure/check.hpp $(MEASURE) measure/*.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $< $(MEASURE)

include rtl/Makefile.inc
include model/Makefile.inc

# Loop model around the Verilated logic
model: build/bin/ikadro_model

test-model: build/tests/test_model
	build/tests/test_model

# ---------------------------------------------------------------------------
# Main job: the closed loop at the typical corner
# ---------------------------------------------------------------------------
lock: all
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# Whole 300 ns transistor run; CI cuts it to what settling needs
loop-full: all
	LOOP_CYCLES=75 $(SIGNOFF) sim $(CONFIG) loop --corner tt --out build/loopfull

# Ring phase noise by source and the ring against the largest step, at tt
noise: all
	$(SIGNOFF) sim $(CONFIG) noise --corner tt --out build/noise
	python3 plots/phase_noise.py build/noise/spec/noise/tt/noise_by_source.csv \
	    doc/img/phase_noise_tt.png

# The three recorded attempts at the overshoot agreement, at every corner
overshoot-attempts: all
	pids=""; for corner in tt ss ff; do \
	    LOOP_ATTEMPTS=1 $(SIGNOFF) sim $(CONFIG) loop --corner $$corner --out build/attempts/$$corner \
	        > build/attempts-$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	grep -h "attempt" build/attempts/*/spec/loop/*/command.log; exit $$status

steps: all
	$(SIGNOFF) sim $(CONFIG) steps --corner tt --out build/steps

# Regulator's slow power-up at every corner, two corners at a time, outside CI
ldo-start-long:
	mkdir -p build/ldo-long; status=0; \
	for group in "ss ff" "tt"; do pids=""; \
	    for corner in $$group; do \
	        $(SIGNOFF) sim $(CONFIG) ldo_long --corner $$corner --out build/ldo-long/$$corner \
	            > build/ldo-long/$$corner.log 2>&1 & pids="$$pids $$!"; \
	    done; for pid in $$pids; do wait $$pid || status=1; done; \
	done; grep -H "long_" build/ldo-long/*.log; exit $$status

# Block benches at every corner: the ring on its header with its preset,
# gain, carry and power figures, and the regulated DCO
corners: all
	export DCO_DETAIL=1; for bench in dco dco_reg counter phases; do \
	    for corner in tt ss ff; do \
	        $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --out build/corners/$$bench-$$corner || exit 1; \
	    done; \
	done

# ---------------------------------------------------------------------------
# Crossings of the specification's ranges
# ---------------------------------------------------------------------------
# Each block's shortest case once at every crossing, outside CI. A run goes
# in build/crossings/BENCH_CROSSING with its log beside it. Up to
# CROSSING_JOBS decks run at once, and a dco_reg run counts as two because the
# bench runs two decks side by side.

CROSSING_JOBS ?= $(shell nproc)
CROSSING_DIR  := build/crossings

crossings: export CROSSING_ss_cold          = --corner ss --at temp=-40
crossings: export CROSSING_ff_hot_low       = --corner ff --at temp=85 --at vdd=0.665
crossings: export CROSSING_ss_passives_low  = --corner ss --at cap_spread=0.8 --at res_spread=0.8
crossings: export CROSSING_ff_passives_high = --corner ff --at cap_spread=1.2 --at res_spread=1.2

# Counter's top case up to the DCO's top there or 6.6 GHz, whichever is lower
crossings: export COUNTER_TOP_ss_cold          = 5.35
crossings: export COUNTER_TOP_ff_hot_low       = 6.6
crossings: export COUNTER_TOP_ss_passives_low  = 5.28
crossings: export COUNTER_TOP_ff_passives_high = 6.6
crossings: export COUNTER_CASES                = top
crossings: export PHASES_SEED                  = aspen

# dco_reg bench, regulated ring
CROSSING_RUNS := dco_reg/ss_cold
CROSSING_RUNS += dco_reg/ff_hot_low
CROSSING_RUNS += dco_reg/ss_passives_low
CROSSING_RUNS += dco_reg/ff_passives_high

# output buffer, enable sweep and power-up
CROSSING_RUNS += outbuf/ss_cold
CROSSING_RUNS += outbuf/ff_hot_low
CROSSING_RUNS += outbuf/ss_passives_low
CROSSING_RUNS += outbuf/ff_passives_high

# block benches
CROSSING_RUNS += counter/ss_cold
CROSSING_RUNS += counter/ff_hot_low
CROSSING_RUNS += counter/ss_passives_low
CROSSING_RUNS += counter/ff_passives_high
CROSSING_RUNS += sampler/ss_cold
CROSSING_RUNS += sampler/ff_hot_low
CROSSING_RUNS += sampler/ss_passives_low
CROSSING_RUNS += sampler/ff_passives_high
CROSSING_RUNS += refrx/ss_cold
CROSSING_RUNS += refrx/ff_hot_low
CROSSING_RUNS += refrx/ss_passives_low
CROSSING_RUNS += refrx/ff_passives_high
CROSSING_RUNS += bias/ss_cold
CROSSING_RUNS += bias/ff_hot_low
CROSSING_RUNS += bias/ss_passives_low
CROSSING_RUNS += bias/ff_passives_high
CROSSING_RUNS += phases/ss_cold
CROSSING_RUNS += phases/ff_hot_low
CROSSING_RUNS += phases/ss_passives_low
CROSSING_RUNS += phases/ff_passives_high

# A run fails on a non-zero exit or on a row that signoff does not print as
# met. Each verdict is printed as its run ends and again in list order.
crossings: all
	@for run in $(CROSSING_RUNS); do \
	    settings=CROSSING_$${run#*/}; [ -n "$${!settings}" ] || { echo "no crossing for $$run"; exit 1; }; \
	done; \
	mkdir -p $(CROSSING_DIR); rm -f $(CROSSING_DIR)/*.verdict; \
	free=$(CROSSING_JOBS); status=0; declare -A decks; \
	reap() { local pid; wait -n -p pid; [ $$? -eq 0 ] || status=1; free=$$((free + decks[$$pid])); }; \
	for run in $(CROSSING_RUNS); do \
	    bench=$${run%%/*}; crossing=$${run#*/}; name=$${bench}_$$crossing; \
	    settings=CROSSING_$$crossing; top=COUNTER_TOP_$$crossing; \
	    need=1; [ $$bench = dco_reg ] && need=2; (( need > $(CROSSING_JOBS) )) && need=$(CROSSING_JOBS); \
	    while (( free < need )); do reap; done; \
	    ( COUNTER_TOP_GHZ=$${!top} $(SIGNOFF) sim $(CONFIG) $$bench $${!settings} \
	          --out $(CROSSING_DIR)/$$name > $(CROSSING_DIR)/$$name.log 2>&1; code=$$?; \
	      missed=$$(grep '^row ' $(CROSSING_DIR)/$$name.log | grep -vc '^row [^,]*, met '); \
	      if (( code == 0 && missed == 0 )); then verdict=passed; \
	      elif (( code == 0 )); then verdict="FAILED, $$missed row(s) not met"; code=1; \
	      else verdict="FAILED, exit $$code"; fi; \
	      { echo "$$bench $$crossing: $$verdict ($(CROSSING_DIR)/$$name.log)"; \
	        grep '^row ' $(CROSSING_DIR)/$$name.log | sed 's/^/    /'; } > $(CROSSING_DIR)/$$name.verdict; \
	      cat $(CROSSING_DIR)/$$name.verdict; exit $$code ) & \
	    decks[$$!]=$$need; free=$$((free - need)); \
	done; \
	while (( free < $(CROSSING_JOBS) )); do reap; done; \
	echo; echo "Crossing runs:"; \
	for run in $(CROSSING_RUNS); do cat $(CROSSING_DIR)/$${run/\//_}.verdict || status=1; done; \
	exit $$status

# ---------------------------------------------------------------------------
# Doubled-wire study
# ---------------------------------------------------------------------------
# Every bench with a row, at each corner its rows judge, with the wire loads
# doubled, then the margin table of doc/wire_study.md against the one-times
# run in WIRE_BASE. WIRE_BENCHES and WIRE_CORNERS take a subset.
WIRE_BASE    ?= build/signoff/ikadro
WIRE_BENCHES ?=
WIRE_CORNERS ?=

.PHONY: wire-study wire-table wire-sensitivity

wire-study: all
	python3 doc/wire_study.py run --base $(WIRE_BASE) --benches "$(WIRE_BENCHES)" \
	    --corners "$(WIRE_CORNERS)"

wire-table:
	python3 doc/wire_study.py table --base $(WIRE_BASE)

# One group of nets at a time with its wire loads doubled, at tt
wire-sensitivity: all
	$(SIGNOFF) sim $(CONFIG) wires --corner tt --out build/wires

# ---------------------------------------------------------------------------
# Tests, then the whole sign-off
# ---------------------------------------------------------------------------
test: all test-measure test-model test-bringup test-flow test-benches rtl-test signoff

# The tests run the tools, so they run from the root
MEASURE_TESTS := test_measure test_spacing test_jitter test_agree test_spur

test-measure: $(addprefix build/tests/,$(MEASURE_TESTS)) build/bin/lockmeas build/bin/spacingmeas build/bin/agreemeas
	for test in $(MEASURE_TESTS); do build/tests/$$test || exit 1; done

test-flow:
	python3 tests/flow/test_report.py

test-benches:
	python3 tests/benches/test_regmeas.py
	python3 tests/benches/test_regnoise.py

signoff: all
	$(SIGNOFF) run $(CONFIG)

# ---------------------------------------------------------------------------
# OpenROAD flow of the logic
# ---------------------------------------------------------------------------
# The flow bench runs the same script, which keeps its stages in build/flow
# until the flow's inputs change.

FLOW_WORK  := build/flow
FLOW_GDS   := $(FLOW_WORK)/results/asap7/ikadro_logic/base/6_final.gds
PYTHON_EXE ?= python3

.PHONY: flow flow-plot

flow:
	bash flow/run.sh $(FLOW_WORK)
	$(MAKE) flow-plot

flow-plot:
	$(PYTHON_EXE) flow/plot_layout.py $(FLOW_GDS) $(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp \
	    doc/img/logic_layout.png

# ---------------------------------------------------------------------------
# Generated tables and plots
# ---------------------------------------------------------------------------
tables:
	python3 tables/make_tables.py

# After signoff sim ... dco and model --corner tt, make lock and make loop-full
plots:
	python3 plots/tuning_curves.py $(foreach c,tt ss ff,build/signoff/ikadro.sim.dco/spec/dco/$(c)/dco_bands.csv)
	python3 plots/lock_transient.py build/signoff/ikadro.sim.loop/spec/loop/tt/settle.csv \
	    "Whole transistor loop at N = 16, tt, schematic: loop bench, 48 cycles at a 4 ps step" \
	    doc/img/lock_transient_tt.png
	python3 plots/jitter_by_source.py build/signoff/ikadro.sim.model/spec/model/tt/command.log \
	    "Integrated jitter at 4.0 GHz, tt, model on the model bench's schematic block figures" \
	    doc/img/jitter_by_source_tt.png
	python3 plots/lock_agreement.py build/signoff/ikadro.sim.loop/spec/loop/tt \
	    "Quarter-cycle step at N = 16, tt: transistors (schematic) and model" \
	    doc/img/lock_agreement_tt.png
	python3 plots/lock_transient.py build/loopfull/spec/loop/tt/settle.csv \
	    "Whole transistor loop at N = 16, tt, schematic: make loop-full, 300 ns at a 4 ps step" \
	    doc/img/lock_transient_full_tt.png

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Logic bench on the loop model
# ---------------------------------------------------------------------------
# It reads the DCO tables in tests/cases and writes its parameter files to
# build/logic, so it runs from the root.

LOGIC_BENCH_SOURCES := tests/logic/logic_bench.cpp tests/logic/rig.cpp

.PHONY: logic-bench

logic-bench: build/bin/logic_bench
	build/bin/logic_bench

build/bin/logic_bench: $(LOGIC_BENCH_SOURCES) tests/logic/*.hpp \
                       $(MODEL_SOURCES:model/%.cpp=$(MODEL_BUILD)/%.o) \
                       $(MODEL_MEASURE:measure/%.cpp=$(MODEL_BUILD)/measure/%.o) $(MODEL_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_INCLUDES) -Imodel -o $@ $(LOGIC_BENCH_SOURCES) \
	    $(filter %.o,$^) $(MODEL_LIBRARY) -pthread

# ---------------------------------------------------------------------------
# Bring-up firmware on the loop model
# ---------------------------------------------------------------------------
# Like the logic bench it reads the DCO tables in tests/cases and writes its
# parameter files to build/bringup, so it runs from the root.

BRINGUP_SOURCES := bringup/bringup.cpp
BRINGUP_OBJECTS := $(MODEL_CORE:model/%.cpp=$(MODEL_BUILD)/%.o)

.PHONY: bringup test-bringup

bringup: build/bin/ikadro_bringup
	build/bin/ikadro_bringup tt ss ff

test-bringup: build/tests/test_bringup
	build/tests/test_bringup

build/bin/ikadro_bringup: bringup/main.cpp $(BRINGUP_SOURCES) bringup/*.hpp $(BRINGUP_OBJECTS) $(MODEL_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_INCLUDES) -Imodel -o $@ bringup/main.cpp $(BRINGUP_SOURCES) \
	    $(filter %.o,$^) $(MODEL_LIBRARY) -pthread

build/tests/test_bringup: tests/bringup/test_bringup.cpp tests/measure/check.hpp $(BRINGUP_SOURCES) bringup/*.hpp \
                          $(BRINGUP_OBJECTS) $(MODEL_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_INCLUDES) -Imodel -o $@ $< $(BRINGUP_SOURCES) $(filter %.o,$^) \
	    $(MODEL_LIBRARY) -pthread
