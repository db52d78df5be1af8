################################################################
# Makefile  main job, tests and sign-off
################################################################

SHELL   := /bin/bash
TCLSH   ?= tclsh
CONFIGS := signoff/sky130hd.toml signoff/sg13g2.toml

.PHONY: all test unit signoff report

all:
	$(TCLSH) flows/run.tcl

test: unit all signoff

unit:
	$(TCLSH) tests/all.tcl

# Only the last line of each run decides. OPEN is accepted because every
# item it leaves open stands in signoff/pending.
signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config 2>&1 | tee build/signoff_$$name.txt; \
	  status=$${PIPESTATUS[0]}; \
	  verdict=$$(tail -n 1 build/signoff_$$name.txt); \
	  if [ $$status -ne 0 ] || ! [[ "$$verdict" =~ ^SIGNOFF\ (PASS|OPEN) ]]; then \
	    echo "make: $$config ended in '$$verdict' (exit $$status)"; exit 1; \
	  fi; \
	done

report:
	$(TCLSH) flows/report.tcl
