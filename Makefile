# dilstacksram build
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
# each ngspice run holds its instances' models in 4 GB of small blocks: malloc on transparent huge pages
export GLIBC_TUNABLES := glibc.malloc.hugetlb=1
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# xschem wants a ~/.xschem; CI runs with an empty HOME, so give it one of its own under build/.
XHOME      := $(CURDIR)/build/xhome
CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(CELLS:%=build/%.spice)
# the leaves with their wire loads (tools/wires.py, classes in macro/dss_wires.sp), as simulated
ANN        := $(CELLS:%=build/ann/%.spice)
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists ann wire-classes layout slice-png sim model model-plots stack-ratio plots unit test clean diode-drift half-leak pgate-devices pgate-wake pgate-sleep pattern-mc20
all: netlists rtl layout ann

include rtl/rtl.mk

netlists: $(NETLISTS)

build/%.spice: cells/%.sch | build/xhome/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build $< >build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/$*.xschem.log; exit 1; }

build/xhome/.xschem:
	mkdir -p $@

# Wire loads: each leaf with a capacitor on every inner net, and the slice flattened with its nets'
# loads (the models configuration's reference for the slice), from the class table.
ann: $(ANN) build/ann/dss_slice.spice

build/ann/%.spice: build/%.spice macro/dss_wires.sp tools/wires.py
	@mkdir -p build/ann
	python3 tools/wires.py leaf macro/dss_wires.sp $< $@

build/ann/dss_slice.spice: build/dss_slice.spice macro/dss_wires.sp tools/wires.py
	@mkdir -p build/ann
	python3 tools/wires.py slice macro/dss_wires.sp $< $@

# The class table from the drawn slice's extraction, named by its run: make wire-classes RUN=x1
wire-classes: build/layout/dss_slice.gds build/dss_slice.spice
	$(if $(RUN),,$(error name the extraction's run: make wire-classes RUN=NAME))
	signoff extract signoff/dss_slice.toml dss_slice
	python3 tools/wires.py table build/extracted/dss_slice.spice build/dss_slice.spice $(RUN) >build/dss_wires.sp
	mv build/dss_wires.sp macro/dss_wires.sp

# The drawn slice: its GDS from the Magic script, and its LVS reference (dss_slice and its leaf cells).
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SLICE_LEAVES := $(addprefix build/,dss_bit6t.spice dss_pre.spice dss_wdrv.spice dss_sa.spice dss_lsh.spice)
layout: build/layout/dss_slice.gds build/dss_slice.spice

build/layout/dss_slice.gds: layout/dss_slice.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/dss_slice.log 2>&1
	@test -s $@ || { tail -20 build/layout/dss_slice.log; exit 1; }

build/dss_slice.spice: $(SLICE_LEAVES) macro/dss_slice.sp
	cat $^ >$@

# The layout's picture for the datasheet (doc/img/slice.png).
slice-png: build/layout/dss_slice.gds
	klayout -zz -r tools/layout_png.py -rd gds=$< -rd png=doc/img/slice.png

# The pattern bench at typical, through signoff (which supplies models, corner and cells).
sim: all
	signoff sim signoff/dilstacksram.toml pattern --corner tt --samples 0 --out build/signoff/s_pattern

model: all
	signoff sim signoff/dilstacksram.toml model --corner tt --samples 0 --out build/signoff/s_model

# The technique itself at tt: the core stacked against its halves on one rail (benches/stack_ratio.py).
stack-ratio: all
	signoff sim signoff/dilstacksram.toml stack_ratio --corner tt --samples 0 --out build/signoff/s_stack_ratio

# the plots need matplotlib, which nothing else here uses
HAVE_MPL = @python3 -c 'import matplotlib' 2>/dev/null || { echo "make $@ needs matplotlib: python3 -m pip install matplotlib"; exit 1; }

# The model's curves (doc/img/access_spread.png, midrail_1m.png) from the parameters of make model,
# or of another run's model folder (MODEL_RUN=build/signoff/dilstacksram/spec/model/tt RUN=name).
MODEL_RUN ?= build/signoff/s_model/spec/model/tt
model-plots:
	$(HAVE_MPL)
	RUN=$(RUN) python3 tools/model_plots.py $(MODEL_RUN)

# The datasheet's curves (doc/img/*.png) from typical-corner runs: build/signoff/s_BENCH (make sim,
# and signoff sim ... powerup/midrail --corner tt --out build/signoff/s_BENCH), or one signoff run's
# folder (PLOT_ROOT=build/signoff/dilstacksram after make test); RUN names the run in the titles.
# PLOTS picks some: make plots PLOTS="wake powerup".
PLOTS ?= wake access midrail powerup
PLOT_ROOT ?= build/signoff
plots:
	$(HAVE_MPL)
	RUN=$(RUN) python3 tools/plots.py $(PLOT_ROOT) $(PLOTS)

# The project's own measurements (benches/post, model) on synthetic runs with known answers.
unit:
	python3 -m unittest discover -s tests -t .

# The project's test: the unit tests, then signoff, whole, on every configuration; the last line
# of each is its verdict.
# A whole-macro ngspice run holds about 4.3 GB, so the parallel runs are set by memory as well as
# cores: one run per 4.5 GiB of the machine's memory, at most one per core, where a container's CPU
# quota counts as its cores (SIGNOFF_JOBS overrides).
MEM_JOBS    := $(shell awk '/MemTotal/ {n = int($$2 / 4718592); print (n < 1 ? 1 : n)}' /proc/meminfo)
CPU_JOBS    := $(shell n=$$(nproc); set -- $$(cat /sys/fs/cgroup/cpu.max 2>/dev/null); \
                 if [ "$${1:-max}" != max ]; then q=$$(( ($$1 + $$2 - 1) / $$2 )); [ $$q -lt $$n ] && n=$$q; fi; echo $$n)
SIGNOFF_JOBS ?= $(shell echo $$(( $(MEM_JOBS) < $(CPU_JOBS) ? $(MEM_JOBS) : $(CPU_JOBS) )))
test: all unit
	@rc=0; for c in $(CONFIGS); do echo "== signoff run -j $(SIGNOFF_JOBS) $$c"; \
	  signoff run -j $(SIGNOFF_JOBS) $$c || rc=1; done; exit $$rc

# The pattern bench at typical with 20 fixed-seed mismatch samples, outside CI (about 400 CPU-minutes),
# then the count of samples that read a bit wrong or gave no figure, from the run's values.csv.
MC_SAMPLES := 20
pattern-mc20: all
	-signoff sim -j $(SIGNOFF_JOBS) signoff/dilstacksram.toml pattern --corner tt --samples $(MC_SAMPLES) \
	  --out build/signoff/mc20
	@awk -F, -v n=$(MC_SAMPLES) '$$1 == "pattern_mc" && $$2 ~ / sample / && $$3 != "" { seen++; \
	  if ($$3 + 0 != 0) { bad++; print $$2 ": bit_errors " $$3 } } \
	  END { printf "pattern_mc at tt: %d of %d mismatch samples read a bit wrong, %d gave no figure\n", \
	  bad, n, n - seen }' build/signoff/mc20/spec/values.csv

# Each block's shortest bench at the specification's crossings, outside CI, each run in its own copy
# (the MIM crossings through the design-time benches/crossings.toml).
crossings: all
	tools/crossings.sh

# The kit's parasitic diode model alone on a floating 20 pF node (tests/cases/kit_diode_drift.sp):
# why the macro's well junctions are capacitors (doc/failures.md). Typical-corner models in front.
KIT_COMBINED := $(PDK_ROOT)/sky130A/libs.tech/combined
diode-drift: | build/xhome/.xschem
	@{ echo "* kit_diode_drift, typical models (written by make diode-drift)"; \
	  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"; \
	  for f in continuous/parameters_fet_tt continuous/parameters_res_nom continuous/parameters_cap_nom \
	    continuous/models_global continuous/models_diodes corners/tt; do \
	    echo ".include $(KIT_COMBINED)/$$f.spice"; done; \
	  sed 1d tests/cases/kit_diode_drift.sp; } >build/kit_diode_drift.sp
	cd build && ngspice -b kit_diode_drift.sp 2>&1 | grep -E '^v_end_(trap|gear) *='

# One half at rest at ff, its current by block (tests/cases/half_leak.sp, tools/half_leak.py): where
# the standby current at ff goes (doc/failures.md). The kit's ff models, 85 C, in front.
FF_INCS := continuous/parameters_fet_ff continuous/parameters_res_low continuous/parameters_cap_low \
  continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
  continuous/models_resistors continuous/models_capacitors corners/ff corners/ff/specialized_cells \
  rescap/res_low__cap_low rescap/res_low__cap_low__lin
half-leak: ann
	@{ echo "* half_leak at ff (written by make half-leak)"; \
	  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"; \
	  for f in $(FF_INCS); do echo ".include $(KIT_COMBINED)/$$f.spice"; done; \
	  echo ".temp 85"; cat $(ANN) macro/dss_wires.sp macro/dss_array.sp macro/dss_half.sp; \
	  python3 tools/half_leak.py --ic 1.7325; sed 1d tests/cases/half_leak.sp; } >build/half_leak.sp
	cd build && ngspice -b half_leak.sp 2>&1 | grep -E '^(i_half|v_gated) *='
	python3 tools/half_leak.py

# The standby gate's devices alone (tests/cases/pgate_devices.sp): off current per um at ff, 85 C
# and on current per um at ss, -40 C, a 1.3 V half; the numbers beside the sizes in dss_pgate.
pgate-devices: | build/xhome/.xschem
	@for c in "ff 85" "ss -40"; do set -- $$c; \
	  { echo "* pgate_devices at $$1, $$2 C (written by make pgate-devices)"; \
	    echo ".lib $(KIT_COMBINED)/sky130.lib.spice $$1"; echo ".temp $$2"; \
	    sed 1d tests/cases/pgate_devices.sp; } >build/pgate_devices_$$1.sp; \
	  echo "$$1, $$2 C:"; (cd build && ngspice -b pgate_devices_$$1.sp 2>&1 | grep -E '^(off|on) '); done

# One half's standby gate opening and closing (tests/cases/pgate_wake.sp): the gated rail's return
# time and the gated outputs' highest level, at ss, -40 C, a 1.3 V half and at ff, 85 C, 1.95 V.
pgate-wake: ann
	@for c in "ss -40 1.3" "ff 85 1.95"; do set -- $$c; \
	  { echo "* pgate_wake at $$1, $$2 C, half at $$3 V (written by make pgate-wake)"; \
	    echo ".lib $(KIT_COMBINED)/sky130.lib.spice $$1"; echo ".temp $$2"; echo ".param vhalf=$$3"; \
	    cat $(ANN) macro/dss_wires.sp macro/dss_array.sp macro/dss_half.sp; python3 tools/half_leak.py --ic $$3; \
	    sed 1d tests/cases/pgate_wake.sp; } >build/pgate_wake_$$1.sp; \
	  echo "$$1, $$2 C:"; (cd build && ngspice -b pgate_wake_$$1.sp 2>&1 | grep -E '^[a-z_0-9]+ = '); done

# One half's standby gate closed from READY (tests/cases/pgate_close.sp, design review V6) and opened
# from a gated rail at 25, 50 and 75 % of the half, as after a short SLEEP (tests/cases/pgate_short.sp,
# V5), at ss, -40 C, a 1.3 V half and at ff, 85 C, 1.95 V; PGS_JOBS runs at a time (1.6 GB each),
# one thread each.
PGS_CASES := close_0 short_0.25 short_0.5 short_0.75
PGS_JOBS ?= 8
pgate-sleep: ann
	@for c in "ss -40 1.3" "ff 85 1.95"; do for k in $(PGS_CASES); do set -- $$c; \
	  d=$${k%_*}; f=$${k#*_}; \
	  { echo "* pgate_$$k at $$1, $$2 C, half at $$3 V (written by make pgate-sleep)"; \
	    echo ".lib $(KIT_COMBINED)/sky130.lib.spice $$1"; echo ".temp $$2"; \
	    echo ".param vhalf=$$3 frac=$$f"; \
	    cat $(ANN) macro/dss_wires.sp macro/dss_array.sp macro/dss_half.sp; python3 tools/half_leak.py --ic $$3; \
	    sed 1d tests/cases/pgate_$$d.sp; python3 tools/half_leak.py --flips $$3; echo .endc; echo .end; \
	  } >build/pgate_$${k}_$$1.sp; done; done
	@for c in ss ff; do for k in $(PGS_CASES); do echo "$$k $$c"; done; done | \
	  xargs -P $(PGS_JOBS) -n 2 sh -c 'cd build && ngspice -b pgate_$$0_$$1.sp >pgate_$$0_$$1.log 2>&1'
	@ok=1; for c in ss ff; do for k in $(PGS_CASES); do echo "$$c, $$k:"; \
	  grep -q '^cells_flipped = [0-9]' build/pgate_$${k}_$$c.log || { echo "  no figures: build/pgate_$${k}_$$c.log"; ok=0; }; \
	  ! grep -qiE '^error|failed|= *$$' build/pgate_$${k}_$$c.log || { echo "  a measure failed: build/pgate_$${k}_$$c.log"; ok=0; }; \
	  grep -E '^[a-z_0-9]+ = ' build/pgate_$${k}_$$c.log; done; done; test $$ok = 1

clean:
	rm -rf build
