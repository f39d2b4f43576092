# dogwood-lane build and checks

VENV := build/venv
PYTHON := $(VENV)/bin/python
WITH_VENV := PATH=$(CURDIR)/$(VENV)/bin:$$PATH
JOBS ?= $(shell nproc)
NGSPICE_SCRIPTS ?= $(dir $(shell command -v ngspice))../share/ngspice/scripts
COSIM := build/cosim/offset_search.so
RTL := rtl/offset_search.sv rtl/offset_search_cosim.sv
PYTHON_EXE ?= python3

.PHONY: all venv cosim layout layout-plot test signoff spectrum crossed wake-sweep clean

all: venv cosim layout

# Install the Python packages
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# Build the search for d_cosim
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cp $(RTL) build/cosim/
	cd build/cosim && ngspice -b $(NGSPICE_SCRIPTS)/vlnggen offset_search_cosim.sv offset_search.sv > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	# vlnggen names its library after a .v source only, so rename the one it wrote
	mv build/cosim/.so $@
	test -s $@

# Draw the comparator and its trim array
layout: build/layout/comparator.gds

build/layout/comparator.gds: layout/comparator.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/comparator.tcl > build/layout/magic.log 2>&1 || (cat build/layout/magic.log; false)
	test -s $@

# Plot the comparator layout for the documents
layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/comparator.gds doc/plots/comparator_layout.png

# Run the project's own tests
test: venv
	$(PYTHON) -m pytest -q tests

# Run the whole sign-off on every configuration
signoff: all
	status=0; \
	for config in signoff/*.toml; do \
	    case "$$config" in *.limits.toml) continue ;; esac; \
	    echo "== signoff run $$config"; \
	    $(WITH_VENV) signoff run -j $(JOBS) "$$config" || status=1; \
	done; \
	exit $$status

# Convert a full-scale sine at typical and plot its spectrum
spectrum: all
	$(WITH_VENV) signoff sim signoff/dogwood.toml sine_low --corner tt
	$(PYTHON) -m benches.plot_spectrum build/signoff/dogwood.sim.sine_low/spec/sine_low/tt/codes.txt 9 doc/plots/spectrum_tt.png

# Run each block's shortest bench at the crossed corners
crossed: all
	$(WITH_VENV) signoff sim -j $(JOBS) benches/crossed.toml comparator_delay sequencer_timing bootstrap_ron cdac_settle short_settle dac_gain trim \
	    --corner ss_cold_high,ff_hot_low,ss_cold_bcs,ss_hot_bcs,ff_hot_wcs --out build/crossed

# Run the wake_offset row's corners and samples at both speeds
wake-sweep: all
	$(WITH_VENV) signoff sim -j $(JOBS) signoff/dogwood.toml wake_trim --at speed=0,1 --out build/wake_sweep

clean:
	rm -rf build
