# ---------------------------------------------------------------------------
# Makefile.inc           Logic tests and d_cosim library build
# ---------------------------------------------------------------------------

RTL_SOURCES := rtl/phase_decode.sv rtl/pi_filter.sv rtl/phase_advance.sv \
               rtl/band_search.sv rtl/gain_trim.sv rtl/freq_loop.sv \
               rtl/loop_select.sv rtl/lock_detect.sv rtl/sequencer.sv \
               rtl/regs.sv rtl/ikadro_logic.sv \
               rtl/ikadro_cosim.sv
RTL_TESTS   := phase_decode pi_filter ikadro_logic phase_loop band_search \
               loop_select auto
RTL_BUILD   := build/rtl
COSIM_BUILD := build/cosim
COSIM_LIB   := $(COSIM_BUILD)/ikadro_cosim.so

.PHONY: rtl-test rtl-lint cosim cosim-demo

# ---------------------------------------------------------------------------
# Unit testbenches under Icarus
# ---------------------------------------------------------------------------
# Every testbench runs even when an earlier one fails, and the target fails
# at the end if any did.

rtl-test: $(RTL_TESTS:%=$(RTL_BUILD)/%_tb.vvp)
	@status=0; \
	for test in $(RTL_TESTS); do \
	    echo "== $$test"; \
	    vvp -n $(RTL_BUILD)/$${test}_tb.vvp > $(RTL_BUILD)/$${test}_tb.log; \
	    result=$$?; \
	    grep -E '^FAIL|passed' $(RTL_BUILD)/$${test}_tb.log; \
	    grep -q ' passed, 0 failed$$' $(RTL_BUILD)/$${test}_tb.log || result=1; \
	    [ $$result -eq 0 ] || status=1; \
	done; \
	exit $$status

$(RTL_BUILD)/%_tb.vvp: rtl/tests/%_tb.sv rtl/tests/logic_tb.svh $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -I rtl/tests -o $@ -s $*_tb $< $(RTL_SOURCES)

# ---------------------------------------------------------------------------
# Lint and latch check
# ---------------------------------------------------------------------------

RTL_SYNTH_CHECK := read_verilog -sv $(RTL_SOURCES); synth -top ikadro_cosim; \
                   check -assert; select -assert-none t:$$_DLATCH*

rtl-lint:
	verilator --lint-only -Wall -Wno-PINCONNECTEMPTY --top-module ikadro_cosim $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/yosys.log -p '$(RTL_SYNTH_CHECK)'

# ---------------------------------------------------------------------------
# Verilated library for d_cosim
# ---------------------------------------------------------------------------
# vlnggen names its output after the first *.v argument, so with SystemVerilog
# sources it writes a bare ".so", which is renamed here. The port order in
# inputs.h is checked because it fixes the node order of the d_cosim instance.

cosim: $(COSIM_LIB)

$(COSIM_LIB): $(RTL_SOURCES)
	rm -rf $(COSIM_BUILD)
	mkdir -p $(COSIM_BUILD)
	cd $(COSIM_BUILD) && ngspice -b vlnggen -- --top-module ikadro_cosim \
	    $(addprefix $(CURDIR)/,$(RTL_SOURCES)) > vlnggen.log 2>&1
	test -f $(COSIM_BUILD)/.so || { tail -20 $(COSIM_BUILD)/vlnggen.log; exit 1; }
	mv $(COSIM_BUILD)/.so $@
	test "$$(grep -o 'din_[a-z]*\|dout' $(COSIM_BUILD)/_obj_dir/inputs.h \
	    $(COSIM_BUILD)/_obj_dir/outputs.h | cut -d: -f2 | tr '\n' ' ')" = \
	    "din_high din_low dout "

# ---------------------------------------------------------------------------
# ngspice demo of the library
# ---------------------------------------------------------------------------
# The deck simulates 1 us, so its analysis time is also the time per us.

cosim-demo: $(COSIM_LIB)
	mkdir -p build/cosim_demo
	ngspice -b tests/cases/cosim_demo.sp > build/cosim_demo/run.log 2>&1; \
	    status=$$?; \
	    grep -a -E '^[a-z_]+ = ' build/cosim_demo/run.log; \
	    awk '/Total analysis time/ {print "cpu_s_per_us = " $$NF}' \
	        build/cosim_demo/run.log; \
	    grep -a -q '^cosim_demo = pass' build/cosim_demo/run.log && [ $$status -eq 0 ]

# ---------------------------------------------------------------------------
# Source list for scripts
# ---------------------------------------------------------------------------

.PHONY: rtl-sources

rtl-sources:
	@echo $(RTL_SOURCES)
