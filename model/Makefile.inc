# ---------------------------------------------------------------------------
# Makefile.inc           loop model around the Verilated logic
# ---------------------------------------------------------------------------

MODEL_BUILD     ?= build/model
MODEL_BIN       ?= build/bin/ikadro_model
MODEL_VERILATED := $(MODEL_BUILD)/verilated
MODEL_CORE      := model/params.cpp model/corner.cpp model/noise.cpp model/dco.cpp model/logic.cpp \
                   model/chip.cpp model/firmware.cpp model/relock.cpp model/supply.cpp
MODEL_SOURCES   := $(MODEL_CORE) model/commands.cpp
MODEL_MEASURE   := $(filter-out %meas.cpp,$(wildcard measure/*.cpp))
VERILATOR_ROOT  ?= $(shell verilator --getenv VERILATOR_ROOT)
MODEL_LIBRARY   := $(MODEL_VERILATED)/Vikadro_logic__ALL.a $(MODEL_VERILATED)/libverilated.a
MODEL_INCLUDES  := -I$(MODEL_VERILATED) -isystem $(VERILATOR_ROOT)/include \
                   -isystem $(VERILATOR_ROOT)/include/vltstd

# ---------------------------------------------------------------------------
# Verilated logic
# ---------------------------------------------------------------------------
# The top is ikadro_logic itself, so the d_cosim wrapper in RTL_SOURCES is
# parsed and left out.

$(MODEL_VERILATED)/Vikadro_logic.mk: $(RTL_SOURCES)
	rm -rf $(MODEL_VERILATED)
	mkdir -p $(MODEL_VERILATED)
	verilator --cc --Mdir $(MODEL_VERILATED) --top-module ikadro_logic $(RTL_SOURCES)

# One recipe builds both archives, so only the first is its target
$(MODEL_VERILATED)/Vikadro_logic__ALL.a: $(MODEL_VERILATED)/Vikadro_logic.mk
	$(MAKE) -s -C $(MODEL_VERILATED) -f Vikadro_logic.mk OPT_FAST=-O2 OPT_SLOW=-O1 \
	    Vikadro_logic__ALL.a libverilated.a

$(MODEL_VERILATED)/libverilated.a: $(MODEL_VERILATED)/Vikadro_logic__ALL.a ;

# ---------------------------------------------------------------------------
# Model executable
# ---------------------------------------------------------------------------

$(MODEL_BUILD)/%.o: model/%.cpp model/*.hpp measure/*.hpp $(MODEL_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_INCLUDES) -c -o $@ $<

$(MODEL_BUILD)/measure/%.o: measure/%.cpp measure/*.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(MODEL_BIN): $(MODEL_BUILD)/main.o $(MODEL_SOURCES:model/%.cpp=$(MODEL_BUILD)/%.o) \
              $(MODEL_MEASURE:measure/%.cpp=$(MODEL_BUILD)/measure/%.o) $(MODEL_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $(filter %.o,$^) $(MODEL_LIBRARY) -pthread

# ---------------------------------------------------------------------------
# Model tests
# ---------------------------------------------------------------------------
# The test writes its parameter files into build/tests, so it runs from the root

build/tests/test_model: tests/model/test_model.cpp tests/measure/check.hpp \
                        $(MODEL_CORE:model/%.cpp=$(MODEL_BUILD)/%.o) $(MODEL_LIBRARY)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_INCLUDES) -o $@ $< $(filter %.o,$^) $(MODEL_LIBRARY) -pthread
