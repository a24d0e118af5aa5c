# ----------------------------------------------------------------------
# Makefile   set-up, primitive builds, tests and sign-off
# ----------------------------------------------------------------------

PYTHON      ?= python3.11
VENV        := .venv
HDL21_VENV  := .venv-hdl21
BIN         := $(VENV)/bin
QUARP       := $(BIN)/quarp
PRIMS       := build/prims

export PDK_ROOT ?= /opt/pdk

.PHONY: all venv prims ci test signoff-prims pending report clean

all: prims

# ======================================================================
# Set-up
# ======================================================================

venv: $(VENV)/.done $(HDL21_VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# Hdl21 pins its own pydantic, so it lives in a venv of its own
$(HDL21_VENV)/.done:
	$(PYTHON) -m venv $(HDL21_VENV)
	$(HDL21_VENV)/bin/pip install --quiet --upgrade pip
	$(HDL21_VENV)/bin/pip install --quiet hdl21==7.0.0 ihp-hdl21==7.0.0
	touch $@

# ======================================================================
# Primitive library
# ======================================================================

CELLS := mir mir_hv cvco_cbias mir_cc mir_pmin mir_hvmin
prims: $(CELLS:%=$(PRIMS)/%.gds)

$(PRIMS)/mir.gds: venv $(wildcard quarp/*.py quarp/*/*.py)
	$(QUARP) prim mirror --ratio 1:4 --w 1.0 --l 4.0 --dummies 2 --ring ptap -o $@

$(PRIMS)/mir_hv.gds: venv $(wildcard quarp/*.py quarp/*/*.py)
	$(QUARP) prim mirror --ratio 1:1 --w 1.0 --l 4.0 --dummies 2 --device hv --type p --ring ntap -o $@

$(PRIMS)/cvco_cbias.gds: venv $(wildcard quarp/*.py quarp/*/*.py)
	$(QUARP) prim caparray --units 16 --split 15:1 --centroid -o $@

# generator corners: centroid row with tap bars, smallest devices
$(PRIMS)/mir_cc.gds: venv $(wildcard quarp/*.py quarp/*/*.py)
	$(QUARP) prim mirror --ratio 2:2 --pattern centroid --device hv --ring none -o $@

$(PRIMS)/mir_pmin.gds: venv $(wildcard quarp/*.py quarp/*/*.py)
	$(QUARP) prim mirror --ratio 1:3 --type p --w 0.15 --l 0.13 --ring none -o $@

$(PRIMS)/mir_hvmin.gds: venv $(wildcard quarp/*.py quarp/*/*.py)
	$(QUARP) prim mirror --ratio 3:5 --device hv --w 0.3 --l 0.45 --dummies 1 -o $@

# ======================================================================
# Tests and sign-off
# ======================================================================

test: venv
	$(BIN)/python -m pytest -q

signoff-prims: prims
	signoff run signoff/prims.toml

pending:
	@echo "---- signoff/pending: open items ----"
	@cat signoff/pending

ci: venv prims test signoff-prims pending

clean:
	rm -rf build

# margins of the last sign-off run, for doc/prims.md
report:
	@$(BIN)/python -m quarp.report signoff/prims.limits.toml build/signoff/prims/spec/values.csv \
	    --run "signoff run signoff/prims.toml at commit $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d)"
