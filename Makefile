# ---------------------------------------------------------------------------
# Makefile               build, tests and runs of Ikadro
# ---------------------------------------------------------------------------
SHELL      := /bin/bash
CXX        ?= g++
CXXFLAGS   ?= -std=c++17 -O2 -Wall -Wextra
SIGNOFF    := signoff
CONFIG     := signoff/ikadro.toml

MEASURE    := measure/edges.cpp measure/lock.cpp measure/spacing.cpp

.PHONY: all tools lock loop-full test test-measure signoff plots tables clean

all: tools cosim

# ---------------------------------------------------------------------------
# Measurement tools
# ---------------------------------------------------------------------------
tools: build/bin/lockmeas build/bin/spacingmeas

build/bin/lockmeas: measure/lockmeas.cpp $(MEASURE) measure/*.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ measure/lockmeas.cpp $(MEASURE)

build/bin/spacingmeas: measure/spacingmeas.cpp $(MEASURE) measure/*.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ measure/spacingmeas.cpp $(MEASURE)

build/tests/test_measure: tests/measure/test_measure.cpp $(MEASURE) measure/*.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ tests/measure/test_measure.cpp $(MEASURE)

build/tests/test_spacing: tests/measure/test_spacing.cpp $(MEASURE) measure/*.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ tests/measure/test_spacing.cpp $(MEASURE)

include rtl/Makefile.inc

# ---------------------------------------------------------------------------
# Main job: the closed loop at the typical corner
# ---------------------------------------------------------------------------
lock: all
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# Whole 300 ns transistor run; CI cuts it to what settling needs
loop-full: all
	LOOP_CYCLES=75 $(SIGNOFF) sim $(CONFIG) loop --corner tt --out build/loopfull

# ---------------------------------------------------------------------------
# Tests, then the whole sign-off
# ---------------------------------------------------------------------------
test: all test-measure rtl-test signoff

# test_spacing runs build/bin/spacingmeas, so it runs from the root
test-measure: build/tests/test_measure build/tests/test_spacing build/bin/spacingmeas
	build/tests/test_measure
	build/tests/test_spacing

signoff: all
	$(SIGNOFF) run $(CONFIG)

# ---------------------------------------------------------------------------
# Generated tables and plots
# ---------------------------------------------------------------------------
tables:
	python3 tables/make_tables.py

# After signoff sim ... dco --corner tt, make lock and make loop-full
plots:
	python3 plots/tuning_curves.py $(foreach c,tt ss ff,build/signoff/ikadro.sim.dco/spec/dco/$(c)/dco_bands.csv)
	python3 plots/lock_transient.py build/signoff/ikadro.sim.loop/spec/loop/tt/settle.csv \
	    "Whole transistor loop at N = 16, tt, schematic: loop bench, 48 cycles at a 4 ps step" \
	    doc/img/lock_transient_tt.png
	python3 plots/lock_transient.py build/loopfull/spec/loop/tt/settle.csv \
	    "Whole transistor loop at N = 16, tt, schematic: make loop-full, 300 ns at a 4 ps step" \
	    doc/img/lock_transient_full_tt.png

clean:
	rm -rf build
