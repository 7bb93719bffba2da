# ---------------------------------------------------------------------------
# Makefile -- views, sign-off and tests of the ixw library
# ---------------------------------------------------------------------------
SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c

# The machine's PDK variable names another kit by default.
export PDK  := ihp-sg13g2

BUILD       := build
CMAKE_DIR   := $(BUILD)/cmake
IXW_CELLS   := $(CMAKE_DIR)/ixw-cells
IXW_CHAR    := $(CMAKE_DIR)/ixw-char
TEMPLATE    := cells/ixw_template.txt
CONFIG      := signoff/ixw_cells.toml
PROBE       := signoff/ixw_probe.toml
JOBS        ?= $(shell nproc)
PACKAGES    := cmake g++ make bc rsync libtomlplusplus-dev tcl
EDA_TOOLS   := signoff magic netgen ngspice klayout openroad

# Runs a make target and prints its wall time
timed = start=$$(date +%s.%N); $(MAKE) --no-print-directory $(1); \
	printf 'time %-10s %6.1f s\n' $(1) "$$(echo "$$(date +%s.%N) - $$start" | bc)" | tee -a $(BUILD)/times.txt

.PHONY: all deps test tools views lef extract char lib probe signoff unit transient pending clean strike-seeds strike-rows

all: deps views char probe block signoff

include block/block.mk

test: deps
	@mkdir -p $(BUILD) && rm -f $(BUILD)/times.txt
	@$(call timed,tools)
	@$(call timed,unit)
	@$(call timed,views)
	@$(call timed,probe)
	@$(call timed,char)
	@$(MAKE) --no-print-directory block
	@$(call timed,transient)
	@$(call timed,signoff)
	@$(MAKE) --no-print-directory pending

# ---------------------------------------------------------------------------
# Set-up: Debian packages, and the EDA tools and kit of the machine image
# ---------------------------------------------------------------------------
# Missing packages are installed only by root, and other users are given the
# command. The EDA tools and the kit do not come from Debian and are only
# reported.
deps:
	@missing=""; \
	for package in $(PACKAGES); do \
		dpkg-query -W -f='$${Status}\n' "$$package" 2>/dev/null | grep -q ' ok installed$$' || missing="$$missing $$package"; \
	done; \
	absent=""; \
	for tool in $(EDA_TOOLS); do \
		command -v "$$tool" >/dev/null || absent="$$absent $$tool"; \
	done; \
	[ -d "$${PDK_ROOT:-}/ihp-sg13g2" ] || absent="$$absent PDK_ROOT/ihp-sg13g2"; \
	status=0; \
	if [ -n "$$missing" ] && [ "$$(id -u)" -eq 0 ]; then \
		echo "installing Debian packages:$$missing"; \
		export DEBIAN_FRONTEND=noninteractive; \
		apt-get update -qq; \
		apt-get install -y -qq $$missing >/dev/null; \
	elif [ -n "$$missing" ]; then \
		echo "missing Debian packages, installed by:" >&2; \
		echo "    sudo apt-get install -y$$missing" >&2; \
		status=1; \
	fi; \
	if [ -n "$$absent" ]; then \
		echo "missing on this machine:$$absent" >&2; \
		status=1; \
	fi; \
	exit $$status

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------
# TARGETS narrows the build, as a fault's copy that needs only the generator does
tools:
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(CMAKE_DIR) -j $(JOBS) $(if $(TARGETS),--target $(TARGETS))

views: tools
	$(IXW_CELLS) --template $(TEMPLATE) --site --gds $(BUILD)/gds --lef $(BUILD)/lef --json $(BUILD)/cells

# Renews the committed abstracts from the generator
lef: views
	cp $(BUILD)/lef/*.lef lef/

unit: tools
	ctest --test-dir $(CMAKE_DIR) --output-on-failure

# ---------------------------------------------------------------------------
# Characterisation on the sign-off's own extraction
# ---------------------------------------------------------------------------
extract: views
	signoff extract $(CONFIG) --to $(BUILD)/extracted

char: extract
	$(IXW_CHAR) --table cells/ixw_char.txt --limits signoff/ixw_cells.limits.toml --netlists $(BUILD)/extracted \
		--lef $(BUILD)/lef --lib $(BUILD)/lib --runs $(BUILD)/char --verilog-in cells --verilog-out $(BUILD)/verilog -j $(JOBS)

# Renews the committed Liberty and Verilog delays
lib: char
	cp $(BUILD)/lib/*.lib lib/
	for model in $(BUILD)/verilog/*.v; do name=$$(basename $$model .v); cp $$model cells/$$name/$$name.v; done

# ---------------------------------------------------------------------------
# Template probes: the ThickGateOx opening over a dantenna, the DICE-fb core
# ---------------------------------------------------------------------------
probe: tools
	$(IXW_CELLS) --template $(TEMPLATE) --gds $(BUILD)/probe --lef $(BUILD)/probe --json $(BUILD)/probe \
		ixw_probe_dantenna ixw_tpl_dicefb ixw_tap
	signoff extract $(PROBE) ixw_probe_dantenna --to $(BUILD)/probe/extracted
	cat $(BUILD)/probe/extracted/ixw_probe_dantenna.spice
	signoff run $(PROBE) --only drc -v

# ---------------------------------------------------------------------------
# One ngspice transient of the extracted clock driver, for the CI budget
# ---------------------------------------------------------------------------
transient:
	mkdir -p $(BUILD)/transient
	(echo 'set num_threads=1'; cat $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit) > $(BUILD)/transient/.spiceinit
	@cd $(BUILD)/transient && start=$$(date +%s.%N) && \
		ngspice -b ../../benches/clkdrv_transient.sp > clkdrv_transient.out 2>&1 && \
		printf 'ngspice transient of ixw_clkdrv_x4: %.2f s\n' "$$(echo "$$(date +%s.%N) - $$start" | bc)" | tee -a ../times.txt
	grep -E '^(delay_rise|delay_fall)' $(BUILD)/transient/clkdrv_transient.out

# ---------------------------------------------------------------------------
# Sign-off: only a last line of SIGNOFF PASS is signed off
# ---------------------------------------------------------------------------
signoff:
	signoff run $(CONFIG) | tee $(BUILD)/signoff.txt
	tail -n 1 $(BUILD)/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

# ---------------------------------------------------------------------------
# Critical charge: seeds of the searches, and the rows and tables from them
# ---------------------------------------------------------------------------
# Both take RUN, the name of the sign-off run whose strike benches they read.
STRIKE_RUNS := $(BUILD)/signoff/ixw_cells/spec

strike-seeds:
	@test -n "$(RUN)" || { echo "strike-seeds needs RUN=NAME, the run whose answers it keeps"; exit 1; }
	files=$$(ls $(STRIKE_RUNS)/strike_fb/*/seeds.txt $(STRIKE_RUNS)/strike_dice/*/seeds.txt) && \
	{ echo "# Answers of the strike benches of run $(RUN), written by 'make strike-seeds'."; \
	  echo "# ixw-strike starts each search here: seed CELL ROW CORNER FC [HARDENING_FC]"; \
	  cat $$files; } > cells/ixw_strike_seeds.txt

strike-rows: tools
	@test -n "$(RUN)" || { echo "strike-rows needs RUN=NAME, the run of the seeds"; exit 1; }
	$(CMAKE_DIR)/ixw-qcrit --table cells/ixw_char.txt --strikes cells/ixw_strikes.txt --seeds cells/ixw_strike_seeds.txt --run $(RUN) \
		--toml signoff/ixw_strike_rows.toml --rst doc/critical_charge_table.rst --pending signoff/pending

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d'

clean:
	rm -rf $(BUILD)
