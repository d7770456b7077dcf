PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT

KIT = $(PDK_ROOT)/ihp-sg13g2/libs.tech
XSCHEMRC = $(KIT)/xschem/xschemrc
MAGICRC = $(KIT)/magic/ihp-sg13g2.magicrc

VENV = .venv
PYTHON = $(VENV)/bin/python
VENV_STAMP = $(VENV)/requirements.txt
TESTS = tests

SIZES = design/tia10/sizes.toml
GENERATOR = tools/tia10_views.py

# first Python 3.11 or newer with venv wins
PYTHON_CANDIDATES = python3 python3.11 python3.12 python3.13 \
	$(wildcard $(PYENV_ROOT)/versions/3.1[1-9]*/bin/python3) /usr/bin/python3

.PHONY: all setup apt schematic params layout layout-check lef antenna kit-lvs signoff test crossings tables mismatch sweep \
	poles models parasitics cedge predict layout-ranges
.DELETE_ON_ERROR:

all: setup antenna layout-check kit-lvs signoff

setup: apt $(VENV_STAMP)

apt:
	@missing=""; \
	for package in $$(cat apt-packages.txt); do \
		dpkg-query -W -f='$${Status}\n' $$package 2>/dev/null | grep -q 'ok installed' || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
		echo "apt: installing$$missing"; \
		apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends $$missing; \
	fi

$(VENV_STAMP): requirements.txt
	@base=""; \
	for candidate in $(PYTHON_CANDIDATES); do \
		if $$candidate -c 'import sys, ensurepip, venv; sys.exit(sys.version_info < (3, 11))' >/dev/null 2>&1; then \
			base=$$candidate; break; \
		fi; \
	done; \
	if [ -z "$$base" ]; then \
		echo "setup: no Python 3.11 or newer with venv and ensurepip among: $(PYTHON_CANDIDATES)" >&2; exit 1; \
	fi; \
	echo "setup: $(VENV) from $$base ($$($$base --version 2>&1))"; \
	$$base -m venv --clear $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

# schematic and its netlist
schematic: build/tia10.spice

design/tia10/tia10.sch: $(SIZES) $(GENERATOR) | $(VENV_STAMP)
	$(PYTHON) tools/tia10_views.py schematic $(SIZES) $@

build/tia10.spice: design/tia10/tia10.sch tools/xschem_netlist.sh $(XSCHEMRC)
	tools/xschem_netlist.sh $< build

# layout
params: build/tia10/params.tcl

build/tia10/params.tcl: $(SIZES) $(GENERATOR) | $(VENV_STAMP)
	$(PYTHON) tools/tia10_views.py params $(SIZES) $@

layout: build/tia10.gds

build/tia10.gds: build/tia10/params.tcl layout/tia10/tia10.tcl layout/tia10/finish_gds.py \
		$(wildcard layout/tia10/*.tcl layout/tia10/*.py) $(MAGICRC)
	@mkdir -p build/tia10/magic
	@rm -f build/tia10/magic/tia10.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tia10/tia10.tcl </dev/null
	@test -s build/tia10/magic/tia10.gds || { echo "layout: magic wrote no build/tia10/magic/tia10.gds" >&2; exit 1; }
	$(PYTHON_EXE) layout/tia10/finish_gds.py build/tia10/magic/tia10.gds $@

# guard rings and dummies of the stage one and replica array
layout-check: build/tia10.gds
	$(PYTHON_EXE) tools/check_layout.py build/tia10.gds

# the abstract; lef/tia10.lef is a committed copy of build/lef/tia10.lef
lef: build/lef/tia10.lef

build/lef/tia10.lef: build/tia10.gds layout/tia10/write_lef.tcl $(MAGICRC)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tia10/write_lef.tcl </dev/null
	@test -s $@ || { echo "lef: magic wrote no $@" >&2; exit 1; }

# the kit's antenna deck, which signoff does not run
antenna: build/tia10.gds
	$(PYTHON_EXE) tools/check_antenna.py build/tia10.gds --top-cell tia10 --run-dir build/tia10/antenna

# the kit's KLayout LVS deck, which signoff does not run
kit-lvs: build/tia10.gds build/tia10.cdl tools/kit_lvs.py
	$(PYTHON_EXE) tools/kit_lvs.py build/tia10.gds build/tia10.cdl --top-cell tia10 --run-dir build/tia10/kit_lvs

# the schematic in the LVS form of the kit's symbols
build/tia10.cdl: design/tia10/tia10.sch tools/xschem_netlist.sh $(XSCHEMRC)
	tools/xschem_netlist.sh $< build --lvs

# sign-off on what was just built
signoff: build/tia10.spice build/tia10.gds build/lef/tia10.lef
	@mkdir -p build/tia10
	@echo "signoff run signoff/tia10.toml (output in build/tia10/signoff.log)"
	@signoff run signoff/tia10.toml >build/tia10/signoff.log 2>&1; status=$$?; \
	tail -n 40 build/tia10/signoff.log; \
	exit $$status

# every crossing of the specification's ranges as a corner, run once outside CI
crossings: build/tia10.spice build/tia10.gds | $(VENV_STAMP)
	@mkdir -p build/crossings
	@rm -f build/crossings/table.md build/crossings/table.csv build/crossings/states.md build/crossings/states.csv
	$(PYTHON) tools/crossings.py config signoff/tia10.toml build/crossings/tia10.toml
	@echo "signoff run build/crossings/tia10.toml --only spec (output in build/crossings/signoff.log)"
	@# a missed row fails the run (exit 1), and the table shows it; an error (exit 2) stops here
	@signoff run build/crossings/tia10.toml --only spec >build/crossings/signoff.log 2>&1; status=$$?; \
	tail -n 20 build/crossings/signoff.log; \
	test $$status -le 1
	$(PYTHON) tools/crossings.py table build/crossings/tia10.toml build/signoff/tia10-crossings/spec/values.csv \
		build/crossings/table.md --csv build/crossings/table.csv
	$(PYTHON) tools/crossings.py states build/crossings/tia10.toml build/signoff/tia10-crossings/spec/ac \
		build/crossings/states.md --csv build/crossings/states.csv

# gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, rebuilt from ngspice sweeps, outside CI
tables: | $(VENV_STAMP)
	$(PYTHON) -m restia tables

# sigma of a unit finger's threshold and current factor from the kit's mismatch models, outside CI
mismatch: | $(VENV_STAMP)
	$(PYTHON) -m restia mismatch

# the C sweep study of restia against ngspice, outside CI; writes studies/c_sweep
sweep: | $(VENV_STAMP)
	$(PYTHON) -m restia sweep tests/cases/c_sweep/tia10_50pf.toml tests/cases/c_sweep/tia10_7pf.toml

# the pole study of restia against a transient step, outside CI; writes studies/poles
poles: | $(VENV_STAMP)
	$(PYTHON) -m restia poles tests/cases/poles/tia10_7pf.toml

# peaking against C at the worst lit crossing, on the extraction, outside CI; writes studies/predict/c_edge.*
cedge: build/tia10.spice build/tia10.gds | $(VENV_STAMP)
	signoff extract signoff/tia10.toml tia10 --to build/cedge/extracted --out build/cedge/extract
	$(PYTHON) -m restia cedge build/cedge/extracted/tia10.spice

# restia's open and closed loop against ngspice at every corner, outside CI; writes studies/models
MODELS_SIZES = tests/cases/sizes/tia10_l2.toml
JOBS ?=

# the schematic keeps the name tia10, so that its netlist holds the subcircuit tia10
build/models/tia10_l2/tia10.sch: $(MODELS_SIZES) $(GENERATOR) | $(VENV_STAMP)
	@mkdir -p $(@D)
	$(PYTHON) tools/tia10_views.py schematic $(MODELS_SIZES) $@

build/models/tia10_l2/tia10.spice: build/models/tia10_l2/tia10.sch tools/xschem_netlist.sh $(XSCHEMRC)
	tools/xschem_netlist.sh $< $(@D)

models: build/tia10.spice build/models/tia10_l2/tia10.spice | $(VENV_STAMP)
	$(PYTHON) -m restia models $(SIZES) build/tia10.spice $(MODELS_SIZES) build/models/tia10_l2/tia10.spice \
		$(if $(JOBS),--jobs $(JOBS))

# node and coupling capacitances of the RC extraction, outside CI; writes design/tia10/parasitics.toml
parasitics: build/tia10.spice build/tia10.gds | $(VENV_STAMP)
	signoff extract signoff/tia10.toml tia10
	$(PYTHON) -m restia parasitics build/extracted/tia10.spice $(SIZES) --out design/tia10/parasitics.toml

# restia's prediction held to a crossings run made here, both timed on one core, outside CI; writes studies/predict
predict: build/tia10.spice build/tia10.gds | $(VENV_STAMP)
	@mkdir -p build/predict
	$(PYTHON) tools/crossings.py config signoff/tia10.toml build/predict/crossings.toml
	@echo "signoff run build/predict/crossings.toml --only spec -j 1 (output in build/predict/signoff.log)"
	@signoff run build/predict/crossings.toml --only spec -j 1 --out build/predict/signoff \
		>build/predict/signoff.log 2>&1; test $$? -le 1
	$(PYTHON) tools/crossings.py states build/predict/crossings.toml build/predict/signoff/spec/ac \
		build/predict/states.md --csv build/predict/states.csv
	@OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) -m restia predict $(SIZES) --out studies/predict \
		--against build/predict/signoff/spec/values.csv --states build/predict/states.csv \
		--signoff-log build/predict/signoff.log --cedge studies/predict/c_edge.csv \
		--crossings-run "make predict at $$(git rev-parse --short HEAD), $$(date -u +%F)"; test $$? -le 1

test: setup
	$(PYTHON) -m pytest -q -n 2 --dist loadgroup $(TESTS)

# the sizes that the layout generator draws clean, a copy of the tree a case, outside CI; writes studies/layout_ranges
layout-ranges: | $(VENV_STAMP)
	$(PYTHON) -m restia layout-ranges $(SIZES)
