# ----------------------------------------------------------------------------
# Makefile  gourdpulse build, benches and sign-off
# ----------------------------------------------------------------------------
CONFIG     := signoff/gourdpulse.toml
CORNER     ?= tt
PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
BENCHES    := channel test_charge enc enc_search linearity csa_loop peaking peaking_ends dac_dnl power pd_loop shaper_loop startup supply system

export PYTHONPATH := $(CURDIR)

.PHONY: all netlists gmid system-image layout layout-png test signoff $(BENCHES) model-params enc-table model-records datasheet search logic-reset peaking-table flow mismatch crossings csi clean

all: netlists gmid system-image

# ---- generated sources ----
netlists:
	$(PYTHON) scripts/dac_array.py circuits/gp_dac_array.sp

# ---- logic image of the system bench ----
# benches/system.sp loads gp_logic into ngspice's d_cosim from this Icarus
# image, so it is built with the generated sources, before any sign-off run.
# Its 10 MHz clock is a d_source file of 1 ms, rising at 75 ns + k x 100 ns.
SYSTEM_IMAGE := build/system/system_top
SYSTEM_CLOCK := build/system/clock.txt

system-image: $(SYSTEM_IMAGE) $(SYSTEM_CLOCK)

$(SYSTEM_IMAGE): benches/system_top.sv rtl/gp_logic.sv
	mkdir -p build/system
	iverilog -g2012 -o $@ -s system_top benches/system_top.sv rtl/gp_logic.sv \
	    2> build/system/iverilog.log || { cat build/system/iverilog.log; exit 1; }

$(SYSTEM_CLOCK):
	mkdir -p build/system
	awk 'BEGIN { print "0 1s"; for (k = 0; k < 20000; k++) \
	    printf "%.9e %s\n", 25e-9 + k * 50e-9, (k % 2 ? "1s" : "0s") }' > $@

# ---- DAC array layout ----
layout:
	mkdir -p build
	$(PYTHON_EXE) layout/devices.py build/gp_dac_array_devices.gds
	$(PYTHON) layout/gp_dac_array.py build/gp_dac_array_devices.gds build/gp_dac_array.gds

layout-png: layout
	$(PYTHON_EXE) layout/render_png.py build/gp_dac_array.gds doc/gp_dac_array_layout.png

# ---- sizing tables ----
gmid:
	$(PYTHON) scripts/gmid.py --out build/gmid

# ---- tests and sign-off ----
test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# one bench at one corner: make enc CORNER=slow
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ---- behavioural model ----
# Parameter files from the block runs of the model bench at each corner, one
# at each leakage of the search; the typical ones feed the search bench.
MODEL_CORNERS := tt slow fast slow_cold fast_hot

model-params:
	for corner in $(MODEL_CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner --at compare=0 && \
	    cp build/signoff/gourdpulse.sim.model/spec/model/$${corner}_compare_0.0/params_$${corner}_10pa.toml \
	       build/signoff/gourdpulse.sim.model/spec/model/$${corner}_compare_0.0/params_$${corner}_1na.toml gourdpulse/ || exit 1; \
	done

# The schematic's ENC of an event at release at every code and both leakages
# of the search, at tt, which the search bench prints its settled codes on
enc-table:
	signoff sim $(CONFIG) enc_search --corner tt
	cp build/signoff/gourdpulse.sim.enc_search/spec/enc_search/tt/enc_schematic.toml gourdpulse/

# ENC against code, linearity at every code and the light-pulse gain
model-records:
	$(PYTHON) scripts/model_records.py --out doc/model_records.rst --plots doc/plots

# ---- datasheet plots ----
# The schematic plots read the enc and linearity runs of the last
# `make signoff`, and the search plot the records of the last `make search`.
datasheet: model-records layout-png
	$(PYTHON) scripts/datasheet_plots.py --run build/signoff/gourdpulse/spec --search build/search --plots doc/plots

# ---- search logic (command benches at no corner) ----
search:
	signoff sim $(CONFIG) search --corner tt

logic-reset:
	signoff sim $(CONFIG) logic_reset --corner tt

# Peaking time of every code at each corner, which the search bench's
# checker holds the logic's wait against.
peaking-table:
	for corner in $(MODEL_CORNERS); do \
	    signoff sim $(CONFIG) peaking --corner $$corner --out build/peaking/$$corner || exit 1; \
	done
	$(PYTHON) scripts/peaking_table.py --runs build/peaking --out gourdpulse/peaking.toml

# ---- logic flow ----
flow:
	signoff sim $(CONFIG) flow --corner tt

# ---- long runs, outside CI ----
mismatch:
	$(PYTHON) scripts/mismatch.py --samples 30 --out doc/mismatch.rst

# JOBS=2 limits the cores that signoff takes
crossings:
	$(PYTHON) scripts/crossings.py --out doc/crossings.rst $(if $(JOBS),--jobs $(JOBS))

csi:
	$(PYTHON) scripts/csi_pulse.py --codes 8 63 --out doc/csi_pulse.rst

clean:
	rm -rf build
