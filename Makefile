# dovetail-delay: cells, views and sign-off for IHP SG13G2

PYTHON311 ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
# KLayout-PEX installs on Python 3.12 alone, which pyenv keeps off PATH (tools/find_python.sh)
KPEX_VENV := .venv-kpex
# The KLayout application embeds a Python of its own (3.13 in 0.30.8), which cannot import the
# packages above; this venv holds the same pins for it, less the klayout module it brings itself
KLAYOUT_VENV := .venv-klayout
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export FLOW_HOME ?= /opt/orfs/flow

CELLS := dovetail_levelup dovetail_taper_hv dovetail_taper_lv dovetail_delay_fixed dovetail_inv_lv dovetail_inv_hv dovetail_tap dovetail_fill
LOGIC_CELLS := dovetail_levelup dovetail_taper_hv dovetail_taper_lv dovetail_delay_fixed dovetail_inv_lv dovetail_inv_hv
CORNERS := typ_27C typ_m40C typ_125C slow_125C fast_m40C sf_m40C fs_125C

GDS := $(CELLS:%=build/gds/%.gds)
BUILT_LEF := $(CELLS:%=build/lef/%.lef) build/lef/dovetail_site.lef
EXTRACTED := $(LOGIC_CELLS:%=build/extracted/%.spice)
BUILT_LIB := $(CORNERS:%=build/lib/dovetail_%.lib)
BUILT_VERILOG := $(CELLS:%=build/verilog/%.v)
SOURCES := $(shell find dovetail -name '*.py') $(wildcard cells/*.spice)
BLOCK := build/block/dovetail_block.def build/block/dovetail_block.odb build/block/dovetail_block.spef \
	build/block/dovetail_block.gds build/block/antenna.rpt
WIRES := build/lane/lane_wires.sp

.PHONY: all venv kpex-venv klayout-venv klayout gds lef extract lib verilog views block lanes wires update test pytest pu-kit stage supply-sweep skew-study detectors sta-gap fallbacks signoff clean

all: views

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON311) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

kpex-venv: $(KPEX_VENV)/.done
$(KPEX_VENV)/.done: requirements-kpex.txt tools/find_python.sh
	python=$$(tools/find_python.sh 3.12) && $$python -m venv --clear $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements-kpex.txt
	touch $@

klayout-venv: $(KLAYOUT_VENV)/.done
$(KLAYOUT_VENV)/.done: requirements.txt tools/find_python.sh tools/klayout_python.py
	@command -v klayout >/dev/null || { echo "no klayout on PATH: this venv is built for the Python that the KLayout application embeds" >&2; exit 1; }
	version=$$(klayout -b -r tools/klayout_python.py) && python=$$(tools/find_python.sh "$$version") \
		&& $$python -m venv --clear $(KLAYOUT_VENV)
	grep -v '^klayout==' requirements.txt > $(KLAYOUT_VENV)/requirements.txt
	$(KLAYOUT_VENV)/bin/pip install --quiet --disable-pip-version-check -r $(KLAYOUT_VENV)/requirements.txt
	touch $@

# the KLayout application with the dovetail PCell library loaded
klayout: klayout-venv
	tools/klayout.sh -e

# layout
gds: $(GDS)
$(GDS) &: $(SOURCES) | venv
	$(PY) -m dovetail.cells.build --out build/gds $(CELLS)

# abstracts
lef: $(BUILT_LEF)
$(BUILT_LEF) &: $(GDS) | venv
	$(PY) -m dovetail.views.lef --gds 'build/gds/{cell}.gds' --out 'build/lef/{cell}.lef' --site build/lef/dovetail_site.lef $(CELLS)

# netlists with parasitics, from signoff's own extraction
extract: $(EXTRACTED)
$(EXTRACTED) &: $(GDS) $(wildcard cells/*.spice)
	signoff extract signoff/dovetail.toml $(LOGIC_CELLS)

# Liberty at every corner, then Verilog from the typical corner
lib: $(BUILT_LIB)
$(BUILT_LIB) &: $(EXTRACTED) $(BUILT_LEF) | venv
	$(PY) -m dovetail.characterise --cells $(CELLS) --corners all --netlists build/extracted --lef build/lef --out build/lib --work build/char --jobs $(JOBS)

verilog: $(BUILT_VERILOG)
$(BUILT_VERILOG) &: $(BUILT_LIB) | venv
	$(PY) -m dovetail.views.verilog --lib build/lib/dovetail_typ_27C.lib --out build/verilog

views: gds lef lib verilog

# the routed block: four pad lanes and an observation lane, placed, routed and streamed
block: $(BLOCK)
build/block/lane.tcl: dovetail/kit.py dovetail/slice.py dovetail/block/lanes.py | venv
	$(PY) -m dovetail.block.lanes tcl --out $@
$(BLOCK) &: flow/dovetail_block.v flow/block.tcl flow/libraries.tcl flow/stepped.tcl flow/stream.py \
		build/block/lane.tcl dovetail/block/lanes.py dovetail/block/defread.py $(BUILT_LEF) $(GDS) | venv
	openroad -no_init -no_splash -threads 1 -exit flow/block.tcl > build/block/openroad.log 2>&1 \
		|| { tail -n 30 build/block/openroad.log; exit 1; }
	$(PY) -m dovetail.block.lanes step --def build/block/routed.def --out build/block/dovetail_block.def
	openroad -no_init -no_splash -threads 1 -exit flow/stepped.tcl > build/block/stepped.log 2>&1 \
		|| { tail -n 30 build/block/stepped.log; exit 1; }
	$(PY) flow/stream.py --def build/block/dovetail_block.def --lef $(BUILT_LEF) --gds $(GDS) \
		--top dovetail_block --out build/block/dovetail_block.gds

# each pad lane inside its 80 um window, PU and PD over the pad's c2p
lanes: $(BLOCK) | venv
	$(PY) -m dovetail.block.lanes check --def build/block/dovetail_block.def --lef $(BUILT_LEF)

# lane 0's wires for the skew bench; every lane must carry the same, and D[0] must meet a formula
$(WIRES): build/block/dovetail_block.spef dovetail/block/lanewires.py | venv
	$(PY) -m dovetail.block.lanewires spice --spef $< --lane 0 --out $@
wires: $(WIRES) | venv
	$(PY) -m dovetail.block.lanewires check --spef build/block/dovetail_block.spef --def build/block/dovetail_block.def

# copy the rebuilt views over the committed ones
update: views
	cp $(BUILT_LEF) lef/
	cp $(BUILT_LIB) lib/
	cp $(BUILT_VERILOG) verilog/

pytest: venv kpex-venv klayout-venv
	$(PY) -m pytest -q tests

signoff: views block $(WIRES)
	signoff run signoff/dovetail.toml

# stands in for the rows pu_vs_kit_rise and pu_vs_kit_fall, which signoff cannot run (signoff/pending)
pu-kit: $(EXTRACTED) $(WIRES) | venv
	$(PY) -m dovetail.study.pu_kit --check --jobs $(JOBS)

# the stand-in output stage: the cascode's width, the pad's edges at every corner, the crowbar's
# displacement share (doc/output_stage.rst)
stage: $(EXTRACTED) $(WIRES) | venv
	$(PY) -m dovetail.study.stage --check --jobs $(JOBS)

# the skew at every process and temperature with VDD and VDDIO crossed (doc/supply_sweep.rst)
supply-sweep: $(EXTRACTED) $(WIRES) | venv
	$(PY) -m dovetail.study.supply_sweep --check --jobs $(JOBS)

# the skew on KLayout-PEX netlists, beside Magic's, the kit's pre-driver and its delay gates
# (doc/skew_study.rst)
skew-study: $(EXTRACTED) $(WIRES) $(BUILT_LEF) | venv kpex-venv
	$(PY) -m dovetail.study.skew_study --check --jobs $(JOBS)

# the detectors' trip levels by transient and by DC sweep, and the skew they cost
detectors: $(EXTRACTED) $(WIRES) | venv
	$(PY) -m dovetail.study.detectors --check --jobs $(JOBS)
	$(PY) -m dovetail.study.detector_skew --check --jobs $(JOBS)

# OpenSTA on the block's netlist and SPEF against the skew bench on lane 0 (doc/sta_gap.rst)
sta-gap: $(EXTRACTED) $(WIRES) build/block/dovetail_block.spef | venv
	$(PY) -m dovetail.study.sta_gap --check --jobs $(JOBS)

# what PDKMaster draws in place of each klayout.db fallback, and the rule that the kit's DRC finds
fallbacks: | venv
	$(PY) -m dovetail.pcells.fallbacks --out build/fallbacks

test: pytest pu-kit stage skew-study lanes wires detectors signoff supply-sweep sta-gap

clean:
	rm -rf build
