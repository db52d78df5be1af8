################################################################
# Makefile  main job, tests and sign-off
################################################################

SHELL   := /bin/bash
TCLSH   ?= tclsh
CONFIGS := signoff/sky130hd.toml signoff/sg13g2.toml

.PHONY: all test unit readme wires signoff report mapping

# Each step that passes leaves its wall time and core count in
# build/timing/STEP.txt for the run report.
STARTED  = mkdir -p build/timing; start=$$(date +%s)
FINISHED = echo "seconds=$$(( $$(date +%s) - start )) cores=$$(nproc)" > build/timing/$@.txt

all:
	@$(STARTED); $(TCLSH) flows/run.tcl && $(FINISHED)

test: unit readme wires all signoff mapping

unit:
	@$(STARTED); $(TCLSH) tests/all.tcl && $(FINISHED)

# Every block of the README's Use section, in a fresh tclsh and a fresh
# sta, each in its own folder under build/readme/.
readme:
	@$(STARTED); $(TCLSH) flows/readme.tcl && $(FINISHED)

# Wire models against Magic's extraction and ngspice; the results go to
# build/wires/ for the run report.
wires:
	@$(STARTED); $(TCLSH) flows/wires.tcl && $(FINISHED)

# Only the last line of each run decides. OPEN is accepted because every
# item it leaves open stands in signoff/pending.
signoff:
	@$(STARTED); \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config 2>&1 | tee build/signoff_$$name.txt; \
	  status=$${PIPESTATUS[0]}; \
	  verdict=$$(tail -n 1 build/signoff_$$name.txt); \
	  if [ $$status -ne 0 ] || ! [[ "$$verdict" =~ ^SIGNOFF\ (PASS|OPEN) ]]; then \
	    echo "make: $$config ended in '$$verdict' (exit $$status)"; exit 1; \
	  fi; \
	done; \
	$(FINISHED)

report:
	$(TCLSH) flows/report.tcl

# Yosys maps the test design onto every written library. An unmatched
# glob stays as written, so no library at all is caught as a failure.
mapping:
	@$(STARTED); \
	set -- build/*/*/lib/*.lib; \
	if [ ! -f "$$1" ]; then \
	  echo "make: no library under build/*/*/lib; run 'make' first"; exit 1; \
	fi; \
	$(TCLSH) flows/mapping.tcl "$$@" && $(FINISHED)
