BUILD := build
VLNGGEN_DIR := $(BUILD)/vlnggen
LIBRARY := $(BUILD)/umabias_sar_cosim.so
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all library model calibrate test pytest layout rules signoff plots crossings flow sweeps clean

all: calibrate

library: $(LIBRARY)

# vlnggen names its library after the first source that ends in .v, so the sources are linked
# under that suffix and read as SystemVerilog with -sv.
$(LIBRARY): rtl/umabias_sar_cosim.sv rtl/umabias_sar.sv
	rm -rf $(VLNGGEN_DIR)
	mkdir -p $(VLNGGEN_DIR)
	ln -s $(CURDIR)/rtl/umabias_sar_cosim.sv $(VLNGGEN_DIR)/umabias_sar_cosim.v
	ln -s $(CURDIR)/rtl/umabias_sar.sv $(VLNGGEN_DIR)/umabias_sar.v
	cd $(VLNGGEN_DIR) && ngspice vlnggen -- -sv --top-module umabias_sar_cosim umabias_sar_cosim.v umabias_sar.v
	mv $(VLNGGEN_DIR)/umabias_sar_cosim.so $@

MODEL := $(BUILD)/umabias.osdi

model: $(MODEL)

$(MODEL): model/umabias.va
	mkdir -p $(BUILD)
	openvaf $< -o $@

calibrate: $(LIBRARY) layout
	signoff sim signoff/umabias.toml calibrate --corner typical

test: pytest rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole; the pending list is printed after the verdicts.
signoff: $(LIBRARY) layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# The drawn core, which the drawn sign-off in signoff/umabias_core.toml reads
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
layout:
	$(KLAYOUT_PYTHON) layout/umabias_core.py $(BUILD)/layout/umabias_core.gds

# Our own measurement of LU.b and the wide-metal space rules on the drawn core
rules: layout
	$(KLAYOUT_PYTHON) layout/rules.py $(BUILD)/layout/umabias_core.gds --cell umabias_core

# The datasheet's curves from a whole signoff run (RUN names its spec folder, NOTE the run).
# The whole run leaves psrr out, so its curve comes from a run of that bench alone
# (PSRR_RUN, PSRR_NOTE).
RUN ?= $(BUILD)/signoff/umabias/spec
NOTE ?= last signoff run
PSRR_RUN ?= $(BUILD)/signoff/doc_ripple/spec
PSRR_NOTE ?= last psrr run
plots:
	$(PYTHON) scripts/plot_calibrate.py $(RUN)/calibrate/typical/calibrate.txt \
	  doc/calibrate_typical.png --title "calibrate, typical corner ($(NOTE))"
	$(PYTHON) scripts/plot_datasheet.py startup $(RUN) doc/datasheet_startup.png --note "$(NOTE)"
	$(PYTHON) scripts/plot_datasheet.py code $(RUN) doc/datasheet_code.png --note "$(NOTE)"
	$(PYTHON) scripts/plot_datasheet.py psrr $(PSRR_RUN) doc/datasheet_psrr.png --note "$(PSRR_NOTE)"

# Outside CI: every bench once at the crossings of the ranges, recorded in doc/crossings.rst
crossings: $(LIBRARY)
	$(PYTHON) scripts/crossings.py --cores 4

# Outside CI: the model bench at typical, slow and fast, then the model over every code by
# temperature and supply with the parameters it fitted, written to doc/sweeps/
sweeps:
	$(PYTHON) scripts/sweeps.py --cores 2

# The stock OpenROAD flow on the search logic, into build/flow
flow:
	flow/run.sh $(BUILD)/flow

clean:
	rm -rf $(VLNGGEN_DIR) $(LIBRARY) $(MODEL)
