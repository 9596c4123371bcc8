PYTHON ?= python3
CONFIG = signoff/anstel.toml

.PHONY: all test unit signoff
all: cosim
	signoff sim $(CONFIG) cal --corner tt

test: unit cosim
	signoff run $(CONFIG)

unit:
	$(PYTHON) -m pytest -q tests

VLNGGEN = "$$(dirname "$$(command -v ngspice)")/../share/ngspice/scripts/vlnggen"
COSIM_DIR = build/rtl
COSIM_SOURCES = anstel_cal_cosim.sv anstel_cal.sv

# keep environment compiler flags away from the verilated build
unexport CFLAGS CXXFLAGS

.PHONY: cosim
cosim: $(COSIM_DIR)/anstel_cal_cosim.so

$(COSIM_DIR):
	mkdir -p $@

$(COSIM_DIR)/%.sv: rtl/%.sv | $(COSIM_DIR)
	cp $< $@

# vlnggen names its output after the first argument ending in .v, so with .sv
# sources it writes .so and _obj_dir, and the library is renamed here. ngspice
# exits 0 even when the build fails, so the recipe tests for the library.
$(COSIM_DIR)/anstel_cal_cosim.so: $(addprefix $(COSIM_DIR)/,$(COSIM_SOURCES))
	cd $(COSIM_DIR) && rm -rf .so _obj_dir && \
	  ngspice $(VLNGGEN) $(COSIM_SOURCES) < /dev/null > vlnggen.log 2>&1 && \
	  test -f .so || { cat vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/.so $@

# recalibration after a 1 us reset, outside CI: about 30 minutes at typical
.PHONY: recal
recal: cosim
	signoff sim signoff/recal.toml recal --corner tt

# sources of the cell-to-cell difference at 0.35 V, outside CI: operating points over the
# 10 seeds with each group's mismatch alone, about 10 minutes on 3 cores
.PHONY: shares
shares:
	JOBS=3 $(PYTHON) benches/mismatch/shares.py build/shares

# outside CI: a fresh operating point against a 50 MHz train, at typical and slow
.PHONY: trains
trains:
	signoff sim signoff/trains.toml trains --corner tt
	signoff sim signoff/trains.toml trains --corner ss_cold

# outside CI: the short benches at the two crossings of the specification's ranges
.PHONY: crossings
crossings:
	signoff run signoff/crossings.toml
