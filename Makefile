# rugged-swing build
CELLS := rulv_inv_1 rulv_buf_2
PYTHON := .venv/bin/python
VENV := .venv/.installed
JOBS := $(shell nproc)


.PHONY: all test venv cells lef verilog views extract units signoff pytest update-views clean

all: venv cells views extract units signoff

test: venv cells views extract pytest signoff

venv: $(VENV)

$(VENV): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@

# draw every cell in one process, because loading the technology takes seconds
cells: build/gds/.drawn

build/gds/.drawn: $(VENV) rugged_swing/layout/*.py rugged_swing/template.py
	$(PYTHON) -m rugged_swing.layout --out build/gds $(CELLS)
	touch $@

lef: build/lef/.written

build/lef/.written: build/gds/.drawn rugged_swing/lef.py
	$(PYTHON) -m rugged_swing.lef --gds build/gds --out build/lef $(CELLS)
	touch $@

verilog: build/verilog/.written

build/verilog/.written: $(VENV) rugged_swing/verilog.py
	$(PYTHON) -m rugged_swing.verilog --out build/verilog $(CELLS)
	touch $@

views: lef verilog

extract: build/extracted/.done

build/extracted/.done: build/gds/.drawn $(wildcard cells/*/*.spice)
	signoff extract signoff/rulv.toml $(CELLS)
	touch $@

units: build/units/units.json

build/units/units.json: $(VENV) rugged_swing/units.py rugged_swing/spice.py
	$(PYTHON) -m rugged_swing.units --out build/units

pytest: $(VENV)
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/rulv.toml

# copy built views into the committed folders; CI never calls this
update-views: views
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

clean:
	rm -rf build
