# ITAL unit tests under make, one target a test file
#
# `make unit` and `tclsh tests/all.tcl ?PATTERN?` run this file. Each file of
# UNIT_TESTS that matches UNIT_PATTERN runs in its own tclsh with its output in
# UNIT_LOGS/NAME.log. tests/all.tcl prints a line for each file as it ends and
# the total at the end, which fails when any file did not pass.

SHELL := /bin/bash
TCLSH ?= tclsh
UNIT_TESTS ?= tests
UNIT_PATTERN ?= *.test
UNIT_LOGS ?= build/tests
SUMMARY := $(dir $(lastword $(MAKEFILE_LIST)))all.tcl

# Start the files that simulate for minutes first, so that none of them is left
# to run alone at the end
LONGEST := liberty_roundtrip liberty_readback timestep vth_bench aged_netlist

TESTS := $(sort $(filter %.test,$(wildcard $(UNIT_TESTS)/$(UNIT_PATTERN))))
FIRST := $(foreach name,$(LONGEST),$(filter $(UNIT_TESTS)/$(name).test,$(TESTS)))
LOGS := $(patsubst $(UNIT_TESTS)/%.test,$(UNIT_LOGS)/%.log,$(FIRST) $(filter-out $(FIRST),$(TESTS)))

# Print each recipe line's output whole, and run every file even if a report fails
MAKEFLAGS += --output-sync=line --keep-going

.PHONY: total FORCE

total: $(LOGS)
	@$(TCLSH) $(SUMMARY) -total $(LOGS)

# Run one file and append its exit status, then report it
# The file runs without the flags, level and variables of this make, which make
# exports, so that a make run inside a test joins neither the job slots nor the
# output sync of this one and every test runs as it would from a shell. A run
# that fails leaves a log without its exit status, or none, which the total
# counts as a failure, so make goes on with the other files.
$(UNIT_LOGS)/%.log: $(UNIT_TESTS)/%.test FORCE
	@echo "unit: $*.test started"
	-@unset MAKEFLAGS MFLAGS MAKELEVEL TCLSH UNIT_TESTS UNIT_PATTERN UNIT_LOGS; \
		mkdir -p $(@D); rm -f $@; start=$$(date +%s); \
		$(TCLSH) $< > $@ 2>&1; status=$$?; \
		echo "unit: exit status $$status after $$(( $$(date +%s) - start )) s" >> $@
	@$(TCLSH) $(SUMMARY) -file $@

FORCE:
