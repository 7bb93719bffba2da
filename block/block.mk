# ---------------------------------------------------------------------------
# block.mk -- routed test block of the ixw row cells
# ---------------------------------------------------------------------------
# Needs the views of 'make views' in build/. OpenROAD runs on JOBS threads.
SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c

export PDK  := ihp-sg13g2

BUILD       ?= build
BLOCK_DIR   := $(BUILD)/block
PYTHON_EXE  ?= python3

# Runs a command into a log and prints its wall time
timed_step = start=$$(date +%s.%N); \
	$(2) > $(BLOCK_DIR)/$(1).log 2>&1 || { tail -n 20 $(BLOCK_DIR)/$(1).log; exit 1; }; \
	printf 'time %-10s %6.1f s\n' $(1) "$$(echo "$$(date +%s.%N) - $$start" | bc)" | tee -a $(BUILD)/times.txt

.PHONY: block

block:
	@mkdir -p $(BLOCK_DIR)
	@$(call timed_step,openroad,IXW_JOBS=$(JOBS) openroad -exit -no_init block/ixw_block.tcl)
	@$(call timed_step,stream,$(PYTHON_EXE) block/stream.py)
	@tail -n 1 $(BLOCK_DIR)/stream.log
	@cat $(BLOCK_DIR)/ixw_block.report.txt
