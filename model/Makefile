MODEL_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR  := $(patsubst %/,%,$(dir $(MODEL_DIR)))
BUILD_DIR ?= $(ROOT_DIR)/build/model

MODEL_SOURCES := $(addprefix $(MODEL_DIR)/,pll_params.sv vco.sv divider.sv pfd.sv pump.sv \
                 loop_filter.sv output_gate.sv pll_analog.sv model_top.sv)
LOGIC_SOURCES := $(wildcard $(ROOT_DIR)/rtl/*.sv)

.PHONY: model clean-model

model: $(BUILD_DIR)/model_top

$(BUILD_DIR)/model_top: $(MODEL_SOURCES) $(LOGIC_SOURCES) $(MODEL_DIR)/Makefile
	mkdir -p $(BUILD_DIR)
	verilator --binary --timing --timescale 1ps/1fs -O3 -Wno-fatal -Wno-lint -Wno-style \
		--top-module model_top --Mdir $(BUILD_DIR)/obj -o ../model_top \
		$(MODEL_SOURCES) $(LOGIC_SOURCES) > $(BUILD_DIR)/verilator.log 2>&1 \
		|| (cat $(BUILD_DIR)/verilator.log; exit 1)

clean-model:
	rm -rf $(BUILD_DIR)
