LOGIC_DIR := build/logic
LOGIC_LIBRARY := $(LOGIC_DIR)/odisyn_logic_cosim.so
LOGIC_SOURCES := rtl/odisyn_logic.sv rtl/odisyn_logic_cosim.sv

.PHONY: logic logic-clean

logic: $(LOGIC_LIBRARY)

# vlnggen names its library after the first .v file it is given and skips .sv
# names, so the wrapper goes in as a .v copy. vlnggen exits with status 0
# even when Verilator fails, so the recipe checks for the library itself.
$(LOGIC_LIBRARY): $(LOGIC_SOURCES) logic.mk
	rm -rf $(LOGIC_DIR)
	mkdir -p $(LOGIC_DIR)
	cp rtl/odisyn_logic_cosim.sv $(LOGIC_DIR)/odisyn_logic_cosim.v
	cd $(LOGIC_DIR) && ngspice vlnggen -- -j 1 -Wall --top-module odisyn_logic_cosim \
		$(abspath rtl/odisyn_logic.sv) odisyn_logic_cosim.v < /dev/null
	test -f $@

logic-clean:
	rm -rf $(LOGIC_DIR)
