# Trim logic bench and synthesis check

SHELL := /bin/bash
LOGIC_DIR := build/logic
LOGIC_RTL := rtl/liltrim_trim.sv
LOGIC_MODEL := model/liltrim_model.sv
LOGIC_TB := tests/logic/liltrim_trim_tb.sv
LOGIC_SCRIPT := tests/logic/model_bench.tcl
LOGIC_MISSES := tests/cases/logic_misses.txt

.PHONY: logic-test logic-lint logic-icarus logic-synth logic-reset

logic-test: logic-lint logic-icarus logic-synth logic-reset

# Judge a simulation log: $(1) log, $(2) target
# A failing case fails the target unless its name is listed in the misses file.
define logic_judge
	@summary=$$(grep -E '^logic: [0-9]+ passed, [0-9]+ failed' $(1) | tail -n 1); \
	if [ -z "$$summary" ]; then echo "logic-$(2): no summary line, see $(1)"; exit 1; fi; \
	unlisted=0; \
	for name in $$(sed -n 's/^case \([A-Za-z0-9_]*\): FAIL.*/\1/p' $(1)); do \
	  if grep -v '^#' $(LOGIC_MISSES) | grep -qx "$$name"; then \
	    echo "logic-$(2): $$name fails, listed miss"; \
	  else \
	    echo "logic-$(2): $$name fails, not listed"; unlisted=$$((unlisted + 1)); \
	  fi; \
	done; \
	echo "logic-$(2): $$summary"; \
	test $$unlisted -eq 0
endef

# Lint the logic only
# Verilator builds the model, but its $sscanf reads nothing from a packed vector with
# leading zero bytes, which the model's line buffer has, so no parameter file loads.
logic-lint:
	@echo "logic-lint: verilator -Wall on $(LOGIC_RTL)"
	@verilator --lint-only -Wall $(LOGIC_RTL)

logic-icarus: $(LOGIC_RTL) $(LOGIC_MODEL) $(LOGIC_TB) $(LOGIC_SCRIPT)
	@mkdir -p $(LOGIC_DIR)
	@SIGNOFF_DIR=$(CURDIR)/$(LOGIC_DIR) tclsh $(LOGIC_SCRIPT)
	$(call logic_judge,$(LOGIC_DIR)/model_bench.log,icarus)

logic-synth: $(LOGIC_RTL)
	@mkdir -p $(LOGIC_DIR)
	@echo "logic-synth: yosys synth of liltrim_trim"
	@yosys -p "read_slang $(LOGIC_RTL); synth -top liltrim_trim; \
	    select -assert-none t:\$$dlatch* t:\$$adlatch* t:\$$_DLATCH* t:\$$_SR_*; stat" \
	    >$(LOGIC_DIR)/yosys.log 2>&1 || { tail -n 20 $(LOGIC_DIR)/yosys.log; exit 1; }
	@echo "logic-synth: no latches, $$(awk '/Printing statistics/ {count = 0} /[$$]_[A-Z]*DFF[A-Z]*_/ {count += $$1} \
	    END {print count}' $(LOGIC_DIR)/yosys.log) flip-flops, see $(LOGIC_DIR)/yosys.log"

# Reset test of the synthesised netlist in Icarus
logic-reset: $(LOGIC_RTL) tests/logic/liltrim_reset_tb.sv tests/logic/reset.tcl
	@mkdir -p build/reset
	@SIGNOFF_DIR=$(CURDIR)/build/reset tclsh tests/logic/reset.tcl
