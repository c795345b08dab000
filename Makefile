# Baflin: the committed design through sign-off, and the tests
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
HDL21_PYTHON ?= .venv-hdl21/bin/python
CELLS = lna_core buffers attenuator acc
LAYOUT_CELLS = lna_core
export PYTHONPATH := $(CURDIR)

.PHONY: all venv netlist layout extract guard-ring ekv gmid switch acceptance hand size budget noise gain-ctrl plateaus noise-low iip3-low signoff test clean study-handover

all: venv
	$(MAKE) netlist layout signoff

venv: .venv/bin/python $(HDL21_PYTHON)

# .ci/venv-python picks the interpreter, and holds a PYTHON3 given to make to the same range
.venv/bin/python: pyproject.toml
	python=$$(.ci/venv-python $(PYTHON3)) && $$python -m venv .venv
	.venv/bin/pip install --quiet $$(.venv/bin/python -c "import tomllib; print(' '.join(tomllib.load(open('pyproject.toml', 'rb'))['project']['dependencies']))")
	touch $@

$(HDL21_PYTHON): baflin/netlist/hdl21-requirements.txt
	python=$$(.ci/venv-python $(PYTHON3)) && $$python -m venv .venv-hdl21
	.venv-hdl21/bin/pip install --quiet -r baflin/netlist/hdl21-requirements.txt
	touch $@

# Hdl21 writes the sign-off netlist; the jinja2 writer's copy is held to it in the tests
netlist:
	$(foreach cell,$(CELLS),$(HDL21_PYTHON) -m baflin netlist $(cell) --writer hdl21 --out build/netlist &&) true

layout:
	$(foreach cell,$(LAYOUT_CELLS),$(PYTHON) -m baflin layout $(cell) &&) true

# the extracted lna_core that the short benches and the noise model's test read
extract:
	signoff extract signoff/vglna.toml lna_core

guard-ring:
	$(PYTHON) -m baflin.layout.guard_ring build/gds/lna_core.gds --cell lna_core --devices ML1 ML2

# EKV parameters fitted to the kit in ngspice, written to baflin/data/ekv.json
ekv:
	$(PYTHON) -m baflin.ekv_fit

# device tables against IC and the passives, swept in ngspice, written to baflin/data/gmid.json
gmid:
	$(PYTHON) -m baflin.gmid

# on-resistance and noise of the closed Cn switches, swept in ngspice, written to baflin/data/switch.json
switch:
	$(PYTHON) -m baflin.switch

# hand equations against ngspice on tests/cases, and the hand figures of doc/equations.md
acceptance:
	$(PYTHON) -m baflin.acceptance

hand:
	$(PYTHON) -m baflin.hand

# first sizing: the pair and its mirror from the current budget, Lg and Rf by hand, Cn on the extracted cell
size:
	$(PYTHON) -m baflin.sizing

# short benches of the signal path at maximum gain at the seven corners, on the extracted input pair
budget: netlist layout extract
	$(PYTHON) -m baflin.short

# hand model of the noise figure against ngspice's budget at ss_125 and tt_27, and what each lever can give
noise: netlist layout
	signoff extract signoff/vglna.toml lna_core
	$(PYTHON) -m baflin.noise --levers

# the gain curve against VCTRL with the ACC, on the extracted input pair, at the seven corners
gain-ctrl: netlist layout extract
	$(PYTHON) -m baflin.gain_ctrl

# each gain step of that curve against its own path by hand
plateaus:
	$(PYTHON) -m baflin.plateaus

# NF where S21 at 500 MHz is -2 dB, the VCTRL found with the ACC, on the extracted input pair, at the seven corners
noise-low: netlist layout extract
	$(PYTHON) -m baflin.noise_low

# IIP3 at VCTRL = 0 V with the ACC, on the extracted input pair, at the seven corners
iip3-low: netlist layout extract
	$(PYTHON) -m baflin.iip3_low

signoff:
	signoff run signoff/vglna.toml

test: venv
	.venv/bin/python -m pytest -q

clean:
	rm -rf build

# studies outside CI, plain ngspice with the kit's models
study-handover:
	mkdir -p build/handover
	sed "s|PDK_ROOT|$(PDK_ROOT)|" benches/studies/handover.sp > build/handover/handover.sp
	echo "set num_threads=1" > build/handover/.spiceinit
	cd build/handover && ngspice -b handover.sp 2>/dev/null | grep -E "^[a-z0-9_]+ = "
