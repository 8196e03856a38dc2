BUILD := build
VLNGGEN_DIR := $(BUILD)/vlnggen

.PHONY: all clean

all: $(BUILD)/umabias_sar_cosim.so

# vlnggen names its library after the first source that ends in .v, so the sources are linked
# under that suffix and read as SystemVerilog with -sv.
$(BUILD)/umabias_sar_cosim.so: rtl/umabias_sar_cosim.sv rtl/umabias_sar.sv
	rm -rf $(VLNGGEN_DIR)
	mkdir -p $(VLNGGEN_DIR)
	ln -s $(CURDIR)/rtl/umabias_sar_cosim.sv $(VLNGGEN_DIR)/umabias_sar_cosim.v
	ln -s $(CURDIR)/rtl/umabias_sar.sv $(VLNGGEN_DIR)/umabias_sar.v
	cd $(VLNGGEN_DIR) && ngspice vlnggen -- -sv --top-module umabias_sar_cosim umabias_sar_cosim.v umabias_sar.v
	mv $(VLNGGEN_DIR)/umabias_sar_cosim.so $@

clean:
	rm -rf $(VLNGGEN_DIR) $(BUILD)/umabias_sar_cosim.so
