# Wake controller: included by the main Makefile (include rtl/rtl.mk).
#   make rtl        Icarus model of dss_wake for ngspice's d_cosim: build/dss_wake.vvp
#   make ctrl-sim   controller bench (Icarus); prints failures = N and x_outputs = N
#   make ctrl-sim-verilator   the same bench under Verilator (two-state: no unknowns to count)
#   make ctrl-flow  ORFS on dss_wake (sky130hd, slow and fast corners); prints slacks, violations
IVERILOG   ?= iverilog
VVP        ?= vvp
VERILATOR  ?= verilator
CTRL_RTL   := rtl/dss_wake.sv
CTRL_TB    := tests/ctrl/dss_macro_bm.sv tests/ctrl/tb_dss_wake.sv
CTRL_LOG   := build/ctrl/sim.log

.PHONY: rtl ctrl-sim ctrl-sim-verilator ctrl-flow

rtl: build/dss_wake.vvp

# d_cosim takes one input vector and one output vector: the top is the wrapper dss_wake_cosim.
build/dss_wake.vvp: rtl/dss_wake_cosim.sv $(CTRL_RTL)
	@mkdir -p build
	$(IVERILOG) -g2012 -Wall -s dss_wake_cosim -o $@ $^

build/ctrl/tb_dss_wake.vvp: $(CTRL_RTL) $(CTRL_TB)
	@mkdir -p build/ctrl
	$(IVERILOG) -g2012 -Wall -s tb_dss_wake -o $@ $^

# The bench counts its failures; a run that cannot compile, crashes, times out or prints no
# summary exits non-zero.
ctrl-sim: build/ctrl/tb_dss_wake.vvp
	@set -o pipefail; timeout 120 $(VVP) -n $< | tee $(CTRL_LOG)
	@grep -Eq '^failures = [0-9]+$$' $(CTRL_LOG) && grep -Eq '^x_outputs = [0-9]+$$' $(CTRL_LOG) \
	  || { echo "ctrl-sim: the bench printed no summary" >&2; exit 1; }

ctrl-sim-verilator: $(CTRL_RTL) $(CTRL_TB)
	@mkdir -p build/ctrl/vl
	$(VERILATOR) --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module tb_dss_wake \
	  -Mdir build/ctrl/vl -o tb -j 2 $^ >build/ctrl/vl/build.log 2>&1 \
	  || { tail -20 build/ctrl/vl/build.log; exit 1; }
	@set -o pipefail; timeout 120 build/ctrl/vl/tb | tee build/ctrl/vl/sim.log
	@grep -Eq '^failures = [0-9]+$$' build/ctrl/vl/sim.log

ctrl-flow:
	@NUM_CORES=$${NUM_CORES:-2} flow/run.sh
