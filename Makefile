# ----------------------------------------------------------------------------
# Makefile  gourdpulse build, benches and sign-off
# ----------------------------------------------------------------------------
CONFIG     := signoff/gourdpulse.toml
CORNER     ?= tt
PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
BENCHES    := channel enc linearity csa_loop peaking peaking_ends dac_dnl power pd_loop shaper_loop startup

export PYTHONPATH := $(CURDIR)

.PHONY: all netlists gmid layout layout-png test signoff $(BENCHES) model-params search logic-reset mismatch crossings clean

all: netlists gmid

# ---- generated sources ----
netlists:
	$(PYTHON) scripts/dac_array.py circuits/gp_dac_array.sp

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
# The typical parameter file feeds the search bench; it is remade from the
# block runs of the model bench at tt.
model-params:
	signoff sim $(CONFIG) model --corner tt
	cp build/signoff/gourdpulse.sim.model/spec/model/tt/params_tt.toml gourdpulse/params_tt.toml

# ---- search logic (command benches at no corner) ----
search:
	signoff sim $(CONFIG) search --corner tt

logic-reset:
	signoff sim $(CONFIG) logic_reset --corner tt

# ---- long runs, outside CI ----
mismatch:
	$(PYTHON) scripts/mismatch.py --samples 30 --out doc/mismatch.rst

crossings:
	$(PYTHON) scripts/crossings.py --out doc/crossings.rst

clean:
	rm -rf build
