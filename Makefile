# ITAL build and test

SHELL := /bin/bash
CORNER ?= tt_025C_1v80
ITAL := bin/ital

# Take the cells from the locked limits files, the one list of what each
# configuration judges: signoff/ital.toml the fresh library, signoff/aged.toml
# the aged libraries of make test, signoff/release.toml every corner of make release
limits_cells = $(or $(shell $(ITAL) cells signoff/$(1).limits.toml),$(error cannot read the cells of signoff/$(1).limits.toml))
ifeq ($(origin CELLS),undefined)
CELLS := $(call limits_cells,ital)
endif
ifeq ($(origin AGED_CELLS),undefined)
AGED_CELLS := $(call limits_cells,aged)
endif
ifeq ($(origin RELEASE_CELLS),undefined)
RELEASE_CELLS := $(call limits_cells,release)
endif

# The cells that make trains and writes aged, by default every cell
TRAIN_CELLS ?= $(CELLS)

# The shift is calibrated for every PMOS geometry of the eight cells
SHIFT_CELLS ?= $(CELLS)
EXTRACTED := $(sort $(CELLS) $(SHIFT_CELLS))
JOBS ?= $(shell nproc)
LIBRARY := build/liberty/$(CORNER)/ital_sky130_fd_sc_hd__$(CORNER).lib
SAMPLE := samples/ital_sky130_fd_sc_hd__$(CORNER)
export TMPDIR ?= /tmp

.PHONY: all header extract shift netlists char library train fit aged check mapping adder sample histograms report unit \
	signoff signoff-ital signoff-aged test timed release release-steps bench clean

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
	$(ITAL) train -corner $(CORNER) -cells "$(TRAIN_CELLS)" -jobs $(JOBS)

fit: train
	$(ITAL) fit -corner $(CORNER) -cells "$(TRAIN_CELLS)"

aged: fit
	for shift in $(AGED_SHIFTS); do \
		$(ITAL) scale -corner $(CORNER) -cells "$(TRAIN_CELLS)" -shift $$shift || exit 1; \
	done
	for mission in missions/*.tcl; do \
		$(ITAL) scale -corner $(CORNER) -cells "$(TRAIN_CELLS)" -mission $$mission || exit 1; \
	done

# Simulate every aged library on its reference netlists at the lightest loads
# and the slowest slew, and fail where a written cell misses the bound
check:
	$(ITAL) check -corner $(CORNER) -cells "$(TRAIN_CELLS)" -jobs $(JOBS) -report build/reports/aged_check_$(CORNER).md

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

# Error histograms of every corner from the last signoff runs, kept in build/ by make test
histograms:
	$(ITAL) histograms -corner $(CORNER) -report build/reports/errors_$(CORNER).md
	for corner in $(AGED_CORNERS); do \
		$(ITAL) histograms -corner $$corner -config signoff/aged.toml -report build/reports/errors_$$corner.md || exit 1; \
	done

# Reports of the build that make timed ran: the characterisation with its
# times and budgets, the missions, the adder and the threshold bench. The
# error histograms and the fit report come from make release.
report:
	$(ITAL) report -corner $(CORNER) -cells "$(CELLS)" -out reports/char_$(CORNER).md
	$(ITAL) missions -report reports/missions.md
	$(ITAL) adder -jobs $(JOBS) -report reports/adder_ageing.md
	$(ITAL) shift -corner $(CORNER) -cells "$(SHIFT_CELLS)" -report reports/vth_bench.md

unit:
	$(MAKE) --no-print-directory -f tests/unit.mk -j $(JOBS)

# Sign off the fresh library and the aged ones side by side, so that the
# fault builds of signoff/aged.toml start while signoff/ital.toml still runs
signoff:
	$(MAKE) --no-print-directory -j 2 --output-sync=target signoff-ital signoff-aged

# Join the committed sample first, which sign-off compares with the library
signoff-ital:
	$(ITAL) liberty join $(SAMPLE).split $(SAMPLE).lib
	signoff run signoff/ital.toml

signoff-aged:
	signoff run signoff/aged.toml

# Every step runs, and the target fails if any step failed
# Each step's wall seconds go to build/timing/phases.txt, which make report reads.
test:
	@status=0; mkdir -p build/timing; rm -f build/timing/phases.txt; \
	phase() { local name=$$1 start=$$(date +%s); shift; echo "== $$name"; "$$@" || status=1; \
		echo "$$name $$(( $$(date +%s) - start ))" >> build/timing/phases.txt; }; \
	phase "unit tests" $(MAKE) --no-print-directory unit; \
	phase "fresh library" $(MAKE) --no-print-directory library netlists; \
	phase "training and aged libraries" $(MAKE) --no-print-directory aged TRAIN_CELLS="$(AGED_CELLS)"; \
	phase "aged check" $(MAKE) --no-print-directory check TRAIN_CELLS="$(AGED_CELLS)"; \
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

# Build every cell of signoff/release.limits.toml at every corner in
# build/release, sign it off with signoff/release.toml, and write the error
# histograms of every corner and the fit report from that run. The wall time,
# the processor time of every process and the verdict go to
# build/timing/release.txt, which make report reads.
RELEASE_BUILD := $(CURDIR)/build/release
release:
	@mkdir -p build/timing $(RELEASE_BUILD); start=$$(date +%s); status=0; \
	/usr/bin/time -f '%U %S' -o $(RELEASE_BUILD)/usage.txt $(MAKE) --no-print-directory release-steps || status=$$?; \
	verdict=$$(tail -n 1 $(RELEASE_BUILD)/signoff.log 2>/dev/null); \
	printf 'command make release\nseconds %s\ncpu_seconds %s\nprocessors %s\nstatus %s\nverdict %s\ndate %s\ncommit %s\n' \
		$$(( $$(date +%s) - start )) "$$(awk 'END { printf "%.0f", $$1 + $$2 }' $(RELEASE_BUILD)/usage.txt)" "$$(nproc)" \
		$$status "$${verdict:-none, as sign-off did not run}" "$$(date -u +%Y-%m-%d)" "$$(git rev-parse --short HEAD)" \
		> build/timing/release.txt; \
	cat build/timing/release.txt; \
	exit $$status

release-steps:
	ITAL_BUILD=$(RELEASE_BUILD) $(MAKE) --no-print-directory library netlists aged \
		CELLS="$(RELEASE_CELLS)" TRAIN_CELLS="$(RELEASE_CELLS)"
	ITAL_BUILD=$(RELEASE_BUILD) $(ITAL) check -corner $(CORNER) -cells "$(RELEASE_CELLS)" -jobs $(JOBS) \
		-report reports/aged_check_$(CORNER).md
	rm -f $(RELEASE_BUILD)/signoff.log
	signoff run signoff/release.toml 2>&1 | tee $(RELEASE_BUILD)/signoff.log; exit $${PIPESTATUS[0]}
	for corner in $(CORNER) $(AGED_CORNERS); do \
		$(ITAL) histograms -corner $$corner -config signoff/release.toml -report reports/errors_$$corner.md \
			-run "the signoff run of make release at commit $$(git rev-parse --short HEAD)" || exit 1; \
	done
	ITAL_BUILD=$(RELEASE_BUILD) $(ITAL) fit -corner $(CORNER) -cells "$(RELEASE_CELLS)" -report reports/fit_$(CORNER).md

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
