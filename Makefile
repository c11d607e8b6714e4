# ITAL build and test

SHELL := /bin/bash
CORNER ?= tt_025C_1v80
CELLS ?= sky130_fd_sc_hd__a2bb2oi_1 sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__fa_1 \
	sky130_fd_sc_hd__xnor3_1 sky130_fd_sc_hd__nor4b_4 sky130_fd_sc_hd__buf_8 \
	sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1
# The shift is calibrated for every PMOS geometry of the eight cells
SHIFT_CELLS ?= $(CELLS)
EXTRACTED := $(sort $(CELLS) $(SHIFT_CELLS))
JOBS ?= $(shell nproc)
ITAL := bin/ital
LIBRARY := build/liberty/$(CORNER)/ital_sky130_fd_sc_hd__$(CORNER).lib
SAMPLE := samples/ital_sky130_fd_sc_hd__$(CORNER)
export TMPDIR ?= /tmp

.PHONY: all header extract shift netlists char library train fit aged mapping adder sample histograms report unit signoff test timed bench clean

# Shifts of the aged libraries, mV, and their corners
AGED_SHIFTS ?= 60 150
AGED_CORNERS := $(foreach shift,$(AGED_SHIFTS),$(CORNER)_dvth$(shell printf %03d $(shift)))

# Main job on the embedded default: extract, calibrate the shift, characterise,
# write the fresh library, then train and write the aged libraries
all: library netlists aged

header:
	$(ITAL) header -corner $(CORNER) -cells "$(EXTRACTED)"

extract: header
	$(ITAL) extract -corner $(CORNER) -cells "$(EXTRACTED)"

shift: extract
	$(ITAL) shift -corner $(CORNER) -cells "$(SHIFT_CELLS)"

netlists: shift
	$(ITAL) netlists -cells "$(CELLS)"

char: extract
	$(ITAL) char -corner $(CORNER) -cells "$(CELLS)" -jobs $(JOBS)

library: char
	$(ITAL) write -corner $(CORNER) -cells "$(CELLS)"

train: shift
	$(ITAL) train -corner $(CORNER) -cells "$(CELLS)" -jobs $(JOBS)

fit: train
	$(ITAL) fit -corner $(CORNER) -cells "$(CELLS)"

aged: fit
	for shift in $(AGED_SHIFTS); do \
		$(ITAL) scale -corner $(CORNER) -cells "$(CELLS)" -shift $$shift || exit 1; \
	done
	for mission in missions/*.tcl; do \
		$(ITAL) scale -corner $(CORNER) -cells "$(CELLS)" -mission $$mission || exit 1; \
	done

# Map the adder to every library ITAL wrote, prove it and time it
mapping:
	$(ITAL) map

# Age the mapped adder instance by instance under every mission, write its SDFs
# and read each back through OpenSTA
adder:
	$(ITAL) adder -jobs $(JOBS) -report build/reports/adder_ageing.md

# Refresh the committed sample, the per-cell split of the library just built
sample:
	mkdir -p samples
	rm -rf $(SAMPLE).split $(SAMPLE).lib
	cp -r $(basename $(LIBRARY)).split $(SAMPLE).split

# Error histograms of every corner from the last signoff run, kept in build/ by make test
histograms:
	for corner in $(CORNER) $(AGED_CORNERS); do \
		$(ITAL) histograms -corner $$corner -report build/reports/errors_$$corner.md || exit 1; \
	done

report:
	$(ITAL) report -corner $(CORNER) -cells "$(CELLS)" -out reports/char_$(CORNER).md
	for corner in $(CORNER) $(AGED_CORNERS); do \
		$(ITAL) histograms -corner $$corner -report reports/errors_$$corner.md \
			-run "the signoff run of the build at commit $$(git rev-parse --short HEAD)" || exit 1; \
	done
	$(ITAL) fit -corner $(CORNER) -cells "$(CELLS)" -report reports/fit_$(CORNER).md
	$(ITAL) missions -report reports/missions.md
	$(ITAL) adder -jobs $(JOBS) -report reports/adder_ageing.md
	$(ITAL) shift -corner $(CORNER) -cells "$(SHIFT_CELLS)" -report reports/vth_bench.md

unit:
	$(MAKE) --no-print-directory -f tests/unit.mk -j $(JOBS)

# Join the committed sample first, which sign-off compares with the library
signoff:
	$(ITAL) liberty join $(SAMPLE).split $(SAMPLE).lib
	signoff run signoff/ital.toml

# Every step runs, and the target fails if any step failed
# Each step's wall seconds go to build/timing/phases.txt, which make report reads.
test:
	@status=0; mkdir -p build/timing; rm -f build/timing/phases.txt; \
	phase() { local name=$$1 start=$$(date +%s); shift; echo "== $$name"; "$$@" || status=1; \
		echo "$$name $$(( $$(date +%s) - start ))" >> build/timing/phases.txt; }; \
	phase "unit tests" $(MAKE) --no-print-directory unit; \
	phase "fresh library" $(MAKE) --no-print-directory library netlists; \
	phase "training and aged libraries" $(MAKE) --no-print-directory aged; \
	phase "mapping" $(MAKE) --no-print-directory mapping; \
	phase "adder" $(MAKE) --no-print-directory adder; \
	phase "signoff" $(MAKE) --no-print-directory signoff; \
	phase "histograms" $(MAKE) --no-print-directory histograms; \
	echo "== signoff/pending"; cat signoff/pending || status=1; \
	exit $$status

# Time make test on two cores from a cold build, then write the report
timed:
	rm -rf build
	@start=$$(date +%s); status=0; \
	taskset -c 0,1 $(MAKE) --no-print-directory test || status=$$?; \
	end=$$(date +%s); mkdir -p build/timing; \
	printf 'command taskset -c 0,1 make test\nseconds %s\nstatus %s\ndate %s\ncommit %s\n' \
		$$((end - start)) $$status "$$(date -u +%Y-%m-%d)" "$$(git rev-parse --short HEAD)" > build/timing/make_test.txt; \
	$(MAKE) --no-print-directory report; \
	exit $$status

# Join a split library, the folder LIB.split, into LIB.lib
%.lib: %.split/header.lib %.split/cells.list
	$(ITAL) liberty join $*.split $@

# Benchmarks into reports/: the Liberty round trip of the kit's corner with its
# read time and memory and the survey of every library of the kit, then the
# deck benchmark: the transient settings, the deck size, a cached make against
# a cold build, and one deck of many points against a deck a point
bench: extract
	$(ITAL) survey -corner $(CORNER) -report reports/liberty_roundtrip.md
	ITAL_JOBS=$(JOBS) $(ITAL) bench -corner $(CORNER) -report reports/bench_decks.md

clean:
	rm -rf build
