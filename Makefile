# rugged-swing build
CELLS := rulv_inv_1 rulv_buf_2 rulv_stinv_1 rulv_clkbuf_8 rulv_inv_4 rulv_buf_8 rulv_invhvt_1
KIT_CELLS := $(shell python3 -c "import tomllib; print(' '.join(tomllib.load(open('signoff/hd_harvester.cells.toml', 'rb'))['library']['cells']))")
PYTHON := .venv/bin/python
VENV := .venv/.installed
JOBS := $(shell nproc)
TYPICAL_LIB := build/lib/rulv__tt_025C_0v50.lib
BLOCK_BUILD := build/block/wakeup
BLOCK_RESULTS := $(BLOCK_BUILD)/results/sky130hd/wakeup/base


.PHONY: all test venv cells lef verilog views extract kit-extract survey char lib kit-char kit-lib units model study-devices study-clkbuf study-buf8 drive-figures block-synth block signoff pytest update-views bench-char profile-char clean

all: venv cells views kit-lib extract block units model drive-figures signoff

test: venv cells views kit-lib extract block pytest signoff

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

extract: build/extracted/.done

build/extracted/.done: build/gds/.drawn $(wildcard cells/*/*.spice)
	signoff extract signoff/rulv.toml $(CELLS)
	touch $@

# extract the kit's layouts of the listed cells
kit-extract: build/extracted/.kit

build/extracted/.kit: signoff/hd_harvester.toml signoff/hd_harvester.cells.toml
	signoff extract signoff/hd_harvester.toml $(KIT_CELLS)
	touch $@

survey: build/survey/kit_drivers.json

build/survey/kit_drivers.json: $(VENV) build/extracted/.kit benches/kit_drivers.py rugged_swing/spice.py
	$(PYTHON) benches/kit_drivers.py --out build/survey

char: build/char/.done

build/char/.done: $(VENV) build/extracted/.done build/lef/.written build/survey/kit_drivers.json \
		rugged_swing/characterize.py rugged_swing/library.py rugged_swing/spice.py rugged_swing/units.py
	$(PYTHON) -m rugged_swing.characterize --out build/char --jobs $(JOBS) $(CELLS)
	touch $@

lib: build/lib/.written

build/lib/.written: build/char/.done rugged_swing/liberty.py
	$(PYTHON) -m rugged_swing.liberty --char build/char --out build/lib --prefix rulv $(CELLS)
	touch $@

# the kit cells of the list at the harvester corners, flops included
kit-char: build/kit_char/.done

build/kit_char/.done: $(VENV) build/extracted/.kit build/survey/kit_drivers.json signoff/hd_harvester.cells.toml \
		rugged_swing/kit_char.py rugged_swing/kit.py rugged_swing/sequential.py rugged_swing/characterize.py \
		rugged_swing/spice.py rugged_swing/units.py
	$(PYTHON) -m rugged_swing.kit_char --out build/kit_char --jobs $(JOBS)
	touch $@

kit-lib: build/lib/.kit_written

build/lib/.kit_written: build/kit_char/.done rugged_swing/liberty.py
	$(PYTHON) -m rugged_swing.liberty --char build/kit_char --out build/lib --prefix hd_harvester $(KIT_CELLS)
	touch $@

# the models take their specify delays from the typical Liberty just built
verilog: build/verilog/.written

build/verilog/.written: build/lib/.written rugged_swing/verilog.py
	$(PYTHON) -m rugged_swing.verilog --lib $(TYPICAL_LIB) --out build/verilog $(CELLS)
	touch $@

views: lef lib verilog

units: build/units/units.json

build/units/units.json: $(VENV) rugged_swing/units.py rugged_swing/spice.py
	$(PYTHON) -m rugged_swing.units --out build/units

# the Schmitt model's device parameters at every corner, then the model beside the extracted rulv_stinv_1,
# which rewrites the generated tables of doc/schmitt_model.rst and plots each figure under build/model/plots
model: build/model/parameters.json build/extracted/.done
	$(PYTHON) -m rugged_swing.schmitt_report --params build/model/parameters.json --out build/model \
		--table doc/schmitt_model_table.rst --jobs $(JOBS)

build/model/parameters.json: $(VENV) rugged_swing/schmitt_params.py rugged_swing/schmitt_model.py rugged_swing/spice.py
	$(PYTHON) -m rugged_swing.schmitt_params --out build/model

# the Schmitt device study behind the choice of devices (doc/schmitt_devices.rst); not run by CI
study-devices: $(VENV)
	$(PYTHON) -m rugged_swing.schmitt_study --out build/study/devices --jobs $(JOBS)

# the clock buffer device study behind doc/clkbuf_devices.rst, which rewrites its generated table; not run by CI.
# It reads the extracted rulv_buf_2 and rulv_inv_1, so run make extract first. Its post-layout stage draws,
# extracts and runs each drawn variant under build/study/clkbuf/layout, and never writes build/gds or build/extracted.
study-clkbuf: $(VENV)
	$(PYTHON) -m rugged_swing.clkbuf_study --out build/study/clkbuf --jobs $(JOBS) --table doc/clkbuf_devices_table.rst

# the input-stage study of rulv_buf_8 behind doc/drives.rst, which rewrites its generated table; not run by CI.
# It draws, extracts and runs each input stage under build/study/buf_8, and never writes build/gds or build/extracted.
study-buf8: $(VENV)
	$(PYTHON) -m rugged_swing.buf_study --out build/study/buf_8 --jobs $(JOBS) --table doc/buf_8_stages_table.rst

# the figures of the drives beside rulv_inv_1 and the kit's inv_1, from the Liberty in build/lib (doc/drives.rst)
drive-figures: $(VENV) build/lib/.written build/lib/.kit_written
	$(PYTHON) -m rugged_swing.drive_figures --lib build/lib --out doc/drive_figures_table.rst

# CPU seconds per cell and corner of the last characterisation, from its records; a benchmark, not a test
bench-char: $(VENV)
	$(PYTHON) -m rugged_swing.bench_char

# the profile of three slow jobs behind doc/characterisation.rst; not run by CI
profile-char: $(VENV) build/extracted/.done build/extracted/.kit build/survey/kit_drivers.json
	$(PYTHON) -m rugged_swing.profile rulv_buf_2:harvester-typ sky130_fd_sc_hd__xor2_1:harvester-slow \
		sky130_fd_sc_hd__dfrtp_1:harvester-slow

# the wake-up counter through the flow's synthesis step, from the committed views
block-synth: $(BLOCK_RESULTS)/1_synth.odb

$(BLOCK_BUILD)/dont_use.txt: $(VENV) signoff/hd_harvester.cells.toml rugged_swing/block.py
	$(PYTHON) -m rugged_swing.block dont-use --out $@

# Yosys caches merged Liberty files under TMPDIR by the set of files, not their order, so the flow gets its own
$(BLOCK_RESULTS)/1_synth.odb: $(BLOCK_BUILD)/dont_use.txt block/wakeup/config.mk block/wakeup/wakeup.sdc \
		block/wakeup/rtl/*.v lib/*.lib lef/*.lef signoff/rulv.toml
	rm -rf $(BLOCK_BUILD)/results $(BLOCK_BUILD)/logs $(BLOCK_BUILD)/reports $(BLOCK_BUILD)/objects $(BLOCK_BUILD)/tmp
	mkdir -p $(BLOCK_BUILD)/tmp
	env -u MAKEFLAGS -u MAKELEVEL TMPDIR=$(abspath $(BLOCK_BUILD)/tmp) $(MAKE) -C $(FLOW_HOME) \
		DESIGN_CONFIG=$(abspath block/wakeup/config.mk) WORK_HOME=$(abspath $(BLOCK_BUILD)) synth
	$(PYTHON) -m rugged_swing.block check $(BLOCK_RESULTS)/1_2_yosys.v

# the wake-up counter placed and routed to 6_final.odb and 6_final.gds, with the drawn rulv layouts;
# the flow's own steps after synthesis are cleared first, because it does not track its hook scripts
block: $(BLOCK_RESULTS)/6_final.gds

$(BLOCK_RESULTS)/6_final.gds: $(BLOCK_RESULTS)/1_synth.odb build/gds/.drawn block/wakeup/dont_touch.tcl \
		block/wakeup/post_cts.tcl
	rm -f $(BLOCK_RESULTS)/[2-6]_* $(BLOCK_BUILD)/logs/sky130hd/wakeup/base/[2-6]_*
	env -u MAKEFLAGS -u MAKELEVEL TMPDIR=$(abspath $(BLOCK_BUILD)/tmp) $(MAKE) -C $(FLOW_HOME) \
		DESIGN_CONFIG=$(abspath block/wakeup/config.mk) WORK_HOME=$(abspath $(BLOCK_BUILD)) finish
	$(PYTHON) -m rugged_swing.block check $(BLOCK_RESULTS)/6_final.v

pytest: $(VENV)
	$(PYTHON) -m pytest -q

# each run's time, for the budget lines
signoff:
	@for name in rulv hd_harvester wakeup; do \
		start=$$(date +%s); \
		signoff run signoff/$$name.toml || exit 1; \
		echo "=== signoff/$$name.toml: $$(( $$(date +%s) - start )) s"; \
	done

# copy built views into the committed folders; CI never calls this
update-views: views kit-lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

clean:
	rm -rf build
