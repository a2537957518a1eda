RTL_DIR   := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR  := $(patsubst %/,%,$(dir $(RTL_DIR)))
BUILD_DIR ?= $(ROOT_DIR)/build/logic
NGSPICE   ?= ngspice

CORE_SOURCES  := $(wildcard $(RTL_DIR)/*.sv)
COSIM_SOURCES := $(RTL_DIR)/cosim/pll_logic_cosim.v

.PHONY: logic clean-logic

logic: $(BUILD_DIR)/pll_logic_cosim.so

# vlnggen names the library after the first .v file on its command line and
# works in the current directory, so the wrapper stays a .v file and the
# build runs inside the build folder
$(BUILD_DIR)/pll_logic_cosim.so: $(CORE_SOURCES) $(COSIM_SOURCES)
	rm -rf $(BUILD_DIR)
	mkdir -p $(BUILD_DIR)
	cd $(BUILD_DIR) && $(NGSPICE) -b vlnggen -- --top-module pll_logic_cosim \
		$(COSIM_SOURCES) $(CORE_SOURCES) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f $@ || (cat $(BUILD_DIR)/vlnggen.log; exit 1)

clean-logic:
	rm -rf $(BUILD_DIR)
