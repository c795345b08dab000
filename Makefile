# Baflin: the committed design through sign-off, and the tests
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
HDL21_PYTHON ?= .venv-hdl21/bin/python
CELLS = lna_core
export PYTHONPATH := $(CURDIR)

.PHONY: all venv netlist layout guard-ring ekv acceptance hand signoff test clean study-handover

all: venv
	$(MAKE) netlist layout signoff

venv: .venv/bin/python $(HDL21_PYTHON)

.venv/bin/python: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet $$(python3 -c "import tomllib; print(' '.join(tomllib.load(open('pyproject.toml', 'rb'))['project']['dependencies']))")
	touch $@

$(HDL21_PYTHON): baflin/netlist/hdl21-requirements.txt
	python3 -m venv .venv-hdl21
	.venv-hdl21/bin/pip install --quiet -r baflin/netlist/hdl21-requirements.txt
	touch $@

# Hdl21 writes the sign-off netlist; the jinja2 writer's copy is held to it in the tests
netlist:
	$(foreach cell,$(CELLS),$(HDL21_PYTHON) -m baflin netlist $(cell) --writer hdl21 --out build/netlist &&) true

layout:
	$(foreach cell,$(CELLS),$(PYTHON) -m baflin layout $(cell) &&) true

guard-ring:
	$(PYTHON) -m baflin.layout.guard_ring build/gds/lna_core.gds --cell lna_core --devices ML1 ML2

# EKV parameters fitted to the kit in ngspice, written to baflin/data/ekv.json
ekv:
	$(PYTHON) -m baflin.ekv_fit

# hand equations against ngspice on tests/cases, and the hand figures of doc/equations.md
acceptance:
	$(PYTHON) -m baflin.acceptance

hand:
	$(PYTHON) -m baflin.hand

signoff:
	signoff run signoff/vglna.toml

test: venv
	.venv/bin/python -m pytest -q

clean:
	rm -rf build

# studies outside CI, plain ngspice with the kit's models
study-handover:
	mkdir -p build
	sed "s|PDK_ROOT|$(PDK_ROOT)|" benches/studies/handover.sp > build/handover.sp
	ngspice -b build/handover.sp 2>/dev/null | grep -E "^[a-z0-9_]+ = "
