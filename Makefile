# dogwood-lane build and checks

PYTHON ?= python3
NGSPICE_SCRIPTS ?= $(dir $(shell command -v ngspice))../share/ngspice/scripts
COSIM := build/cosim/offset_search.so
RTL := rtl/offset_search.sv rtl/offset_search_cosim.sv

.PHONY: all cosim test signoff spectrum clean

all: cosim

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

# Run the project's own tests
test:
	$(PYTHON) -m pytest -q tests

# Run the whole sign-off
signoff: cosim
	signoff run signoff/dogwood.toml

# Convert a full-scale sine at typical and plot its spectrum
spectrum: cosim
	signoff sim signoff/dogwood.toml sine_low --corner tt
	$(PYTHON) -m benches.plot_spectrum build/signoff/dogwood.sim.sine_low/spec/sine_low/tt/codes.txt 9 doc/plots/spectrum_tt.png

clean:
	rm -rf build
