SHELL := /bin/bash
.DEFAULT_GOAL := all

VENV := .venv
STAMP := $(VENV)/.installed
PYTHON := $(VENV)/bin/python
KPEX_PYTHON := /root/.pyenv/versions/3.12.1/bin/python
KPEX_VENV := .kpex
KPEX_VERSION := 0.6.12
KPEX_STAMP := $(KPEX_VENV)/.installed-$(KPEX_VERSION)
STAGE := tools/stage
CONFIG := signoff/pad.toml
SIGNOFF_LOG := build/logs/signoff-pad.log

DEBS := python3-venv patch make git time poppler-utils
TOOLS := klayout magic netgen ngspice signoff patch

# the venv is made from the python3 found before .venv/bin is put first
BASE_PATH := $(PATH)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

SUDO := $(if $(filter 0,$(shell id -u)),,sudo)

.PHONY: all install gds lef views extract wide-space fringe levels levels-check currents vce-step code-study bias-study op-grid spread-study rails-study statics-check nodeb pictures pytest signoff test tools clean

all: gds lef

install: $(STAMP) $(KPEX_STAMP)

$(STAMP): pyproject.toml
	@missing=$$(for package in $(DEBS); do \
	    dpkg-query -W -f='$${Status}\n' $$package 2>/dev/null | grep -q 'ok installed$$' || echo $$package; \
	done); \
	if [ -n "$$missing" ]; then \
	    echo "installing" $$missing; \
	    $(SUDO) apt-get update && \
	    $(SUDO) env DEBIAN_FRONTEND=noninteractive apt-get install -y --no-install-recommends $$missing; \
	fi
	@echo "python3 -m venv $(VENV)"
	@PATH='$(BASE_PATH)' python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test,docs]'
	touch $@

# klayout-pex needs Python 3.12, which the project's own venv need not have
$(KPEX_STAMP):
	@found=$$('$(KPEX_PYTHON)' -c 'import sys; print("Python %d.%d" % sys.version_info[:2])' 2>/dev/null) || found="not a Python"; \
	if [ "$$found" != "Python 3.12" ]; then \
	    echo "missing Python 3.12: klayout-pex is installed into $(KPEX_VENV) from KPEX_PYTHON=$(KPEX_PYTHON), which is $$found;" \
	        "install Python 3.12 there or run make KPEX_PYTHON=PATH" >&2; \
	    exit 1; \
	fi
	rm -rf $(KPEX_VENV)
	$(KPEX_PYTHON) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/python -m pip install --quiet klayout-pex==$(KPEX_VERSION)
	touch $@

gds lef: views

views: $(STAMP) $(KPEX_STAMP)
	$(PYTHON) -m ufpadskew.build

extract: $(STAMP) tools
	signoff extract $(CONFIG)

# M1.e, M1.f, Mn.e and Mn.f with the gaps between two wide lines, which the kit's deck misses
wide-space: $(STAMP)
	$(PYTHON) -m ufpadskew.widespace

# the bank bench with the MOS fringe that the sign-off's netlist drops (signoff/pending, netlist:mos_fringe)
fringe: $(STAMP) tools
	signoff extract $(CONFIG) ufp_capbank3
	$(PYTHON) -m ufpadskew.sim.fringe

# node B of the extracted slice against the bank bench with the fringe kept and a hand estimate of the wiring
nodeb: $(STAMP) tools
	signoff extract $(CONFIG) ufp_capbank3
	$(PYTHON) -m ufpadskew.sim.nodeb

# the slice's level calculation writes the targets that the prbs and cascode benches read
levels: $(STAMP) tools
	$(PYTHON) -m ufpadskew.sim.levels

levels-check: $(STAMP) tools
	$(PYTHON) -m ufpadskew.sim.levels --check

# the 0.25 ps step study on the slice's netlist, which the prbs bench adds to vce_max_v
vce-step: views tools
	$(PYTHON) -m ufpadskew.sim.vcestep

# the code sweep again beside the bank left out and capacitors added at node B, written to benches/code_study.toml
code-study: $(STAMP) tools
	$(PYTHON) -m ufpadskew.sim.codestudy

# loop gains of ufp_bias and its cold starts with the slice, written to benches/bias_study.toml
bias-study: $(STAMP) tools
	$(PYTHON) -m ufpadskew.sim.biasstudy

# the slice with ufp_bias at every process, temperature, supply and input state, written to benches/op_grid.toml
op-grid: $(STAMP) tools
	$(PYTHON) -m ufpadskew.sim.opgrid

# the spread of the tails' currents over mismatch, a group of devices at a time, written to benches/spread_study.toml
spread-study: $(STAMP) tools
	$(PYTHON) -m ufpadskew.sim.spread

# the slice and ufp_bias as drawn behind supply paths of series inductance and decoupling, written to benches/rails_study.toml
rails-study: views tools
	$(PYTHON) -m ufpadskew.sim.rails

# the statics bench's operating points against a switched run of the same mismatch sample
statics-check: $(STAMP) tools
	$(PYTHON) -m ufpadskew.sim.statics

# greatest static current of each of the slice's resistors against the process specification's limits
currents: $(STAMP) tools
	$(PYTHON) -m ufpadskew.sim.currents

pytest: $(STAMP)
	$(PYTHON) -m pytest -q

signoff: $(STAMP) tools
	@mkdir -p $(dir $(SIGNOFF_LOG))
	set -o pipefail; signoff run $(CONFIG) 2>&1 | tee $(SIGNOFF_LOG)

test: tools
	@$(STAGE) install $(MAKE) --no-print-directory install
	@$(STAGE) build $(MAKE) --no-print-directory all
	@$(STAGE) pytest $(MAKE) --no-print-directory pytest
	@$(STAGE) widespace $(MAKE) --no-print-directory wide-space
	@$(STAGE) fringe $(MAKE) --no-print-directory fringe
	@$(STAGE) nodeb $(MAKE) --no-print-directory nodeb
	@$(STAGE) levels $(MAKE) --no-print-directory levels-check
	@$(STAGE) currents $(MAKE) --no-print-directory currents
	@$(STAGE) statics $(MAKE) --no-print-directory statics-check
	@$(STAGE) signoff $(MAKE) --no-print-directory signoff

tools:
	@status=0; \
	for tool in $(TOOLS); do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool is not on PATH" >&2; status=1; }; \
	done; \
	if [ -z "$$PDK_ROOT" ] || [ ! -d "$$PDK_ROOT/ihp-sg13g2" ]; then \
	    echo "missing kit: PDK_ROOT must name a folder that holds ihp-sg13g2" >&2; status=1; \
	fi; \
	exit $$status

clean:
	rm -rf build
