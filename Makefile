XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlist pytest test sim clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

pytest:
	python3 -m pytest -q tests

# both configurations run at once, segment 3 on a quarter of the cores; each prints its
# verdict on its last line, and only SIGNOFF PASS is signed off
CORES := $(shell nproc)
SEG3_CORES := $(shell n=$$(( $(CORES) / 4 )); [ $$n -gt 0 ] || n=1; echo $$n)
MACRO_CORES := $(shell n=$$(( $(CORES) - $(SEG3_CORES) )); [ $$n -gt 0 ] || n=1; echo $$n)

test: netlist layout extract pytest
	@mkdir -p build
	signoff run -j $(SEG3_CORES) signoff/mbasp_seg3.toml > build/signoff_mbasp_seg3.log 2>&1 & seg3=$$!; \
	signoff run -j $(MACRO_CORES) signoff/mbasp.toml > build/signoff_mbasp.log 2>&1; macro=$$?; \
	wait $$seg3; seg3=$$?; \
	cat build/signoff_mbasp_seg3.log build/signoff_mbasp.log; \
	test $$seg3 -eq 0 && test $$macro -eq 0

sim: netlist layout
	signoff sim signoff/mbasp.toml locked --corner tt

clean:
	rm -rf build

# the kit's pcells write their preprocessed code to TMPDIR, so each run gets its own
PYTHON_EXE ?= python3
.PHONY: layout layout-png extract
layout: build/gds/mbasp_seg3.gds build/pex/mbasp_seg3.spice

build/gds/mbasp_seg3.gds: layout/mbasp_seg3.py build/xschem/mbasp_cell_x4.spice build/xschem/mbasp_mux4.spice
	@mkdir -p build/gds build/pycells
	TMPDIR=$(CURDIR)/build/pycells $(PYTHON_EXE) layout/mbasp_seg3.py --netlists build/xschem --out $@

# the picture in doc/ is committed, so it is remade only on request
layout-png: build/xschem/mbasp_cell_x4.spice build/xschem/mbasp_mux4.spice
	@mkdir -p build/gds build/pycells
	TMPDIR=$(CURDIR)/build/pycells $(PYTHON_EXE) layout/mbasp_seg3.py --netlists build/xschem --out build/gds/mbasp_seg3.gds --png doc/mbasp_seg3.png

# the layout is simulated from the project's extraction: magic writes a net's metal1 as the
# junction of one terminal on it, so each junction is set back to its drawn diffusion
SEG3_SCHEMATIC := spice/mbasp_seg3.sp build/xschem/mbasp_cell_x4.spice build/xschem/mbasp_mux4.spice
extract: build/pex/mbasp_seg3.spice

# signoff extract refuses a cell whose own netlist is not built yet, so magic runs from a copy
# of the configuration without it
build/extracted/mbasp_seg3.spice: build/gds/mbasp_seg3.gds $(SEG3_SCHEMATIC) signoff/mbasp_seg3.toml
	@mkdir -p build/pex
	sed '/^extracted = /d' signoff/mbasp_seg3.toml > build/pex/magic.toml
	signoff extract build/pex/magic.toml mbasp_seg3

build/pex/mbasp_seg3.spice: build/extracted/mbasp_seg3.spice python/mbasp/junctions.py
	@mkdir -p build/pex
	PYTHONPATH=python python3 -m mbasp.junctions $< $@

# the locked model over 256 codes at three corners, each from its own block decks; the plot in doc/
# is committed, so it is remade only here
SWEEP_CORNERS := tt ss_cold ff_hot
PLOT_PYTHON ?= $(firstword $(foreach python,python3 $(PYTHON_EXE),$(shell $(python) -c 'import matplotlib' 2>/dev/null && echo $(python))))
.PHONY: sweep
sweep: netlist layout extract
	@mkdir -p build/sweep
	@for corner in $(SWEEP_CORNERS); do \
		rm -f build/sweep/$$corner.csv; \
		signoff sim model/sweep.toml sweep --corner $$corner --out build/runs/sweep_$$corner > build/sweep/$$corner.log 2>&1; \
		status=$$?; cat build/sweep/$$corner.log; \
		test $$status -eq 0 && test -s build/sweep/$$corner.csv || exit 1; \
	done
	@test -n "$(PLOT_PYTHON)" || { echo "no python with matplotlib; give PLOT_PYTHON"; exit 1; }
	$(PLOT_PYTHON) benches/sweep.py --plot doc/model_sweep.png
