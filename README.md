# ITAL

ITAL (Instance Threshold Ageing for Liberty) characterises sky130_fd_sc_hd standard cells with ngspice and writes Liberty that OpenSTA and Yosys read. It follows the gate-level degradation flow of the ageing-abstraction thesis, Conclusion. The full design, fresh and aged, is in the ITAL architecture.

The fresh flow is built. It reads the interface and grids of each cell from the kit's Liberty, extracts the cell from the kit's layout with Magic, finds the timing arcs and side states from the cell's function, simulates every point with ngspice, refines each table's grid where interpolation misses, and writes the library. It builds all eight cells of the specification at tt_025C_1v80: sky130_fd_sc_hd__a2bb2oi_1, __mux2i_2, __fa_1, __xnor3_1, __nor4b_4, __buf_8, __inv_1 and __nand2_1. Yosys maps a 4-bit adder to every library that ITAL writes, proves the result equal to the design and OpenSTA times it, and `ital histograms` sorts the library's errors against ngspice and against the kit's tables by class of arcs.

The Liberty tools are built too. ITAL reads and writes the kit's standard-cell corners, its SRAM macro libraries and its IO libraries, plain or compressed with gzip, keeps every value exact and every statement in the order it was read, and can subset, merge, edit, split and join libraries. Of the kit's libraries it refuses only the IO libraries that OpenSTA and Yosys refuse too. The kit's tt corner makes a round trip through them that a tree compare and a full-precision readback through OpenSTA both find unchanged, and the report Liberty round trip of tt_025C_1v80 gives the result for every library under the kit's libs.ref.

The PMOS threshold shift is built. ITAL calibrates the delvto offset that moves the constant-current threshold of each PMOS geometry by each requested shift, proves every offset on a single-device bench, applies the shifts inside the arc decks with a guard on every altered device, and writes the aged reference netlists that sign-off simulates.

The aged libraries are built. ITAL trains every cell at PMOS threshold shifts of 50 and 100 mV on its final fresh grid, fits a least-squares line of every delay, slew and pin capacitance against the shift, and writes the libraries at 60 and 150 mV and at the shift of each mission, which sign-off judges at shifts the fit never saw. Where a line misses its middle training shift by more than half the bound, the training splits its span of shift in two and fits a line to each half. `ital check` then simulates every aged library on its reference netlists at each grid point and interval centre of the lightest loads and at every load of the slowest slew, and fails where a written cell misses 5% or 2 ps. Two planted faults show that sign-off catches an aged library that ages the wrong transistors or keeps a fresh slope. CI trains and judges five of the eight cells, the ones of the planted faults, the adder and the two-stage buffer. The aged tables of fa_1, mux2i_2 and nor4b_4 are judged only by the release build, `make release`, whose sign-off run the error histograms and the fit report in reports/ come from.

The NBTI model is built. A mission scenario of years, temperatures, off time and stress probability gives a PMOS threshold shift through the trapping-detrapping model of Cha, Liu and Milor (2017), with an off-time recovery of ITAL's own, and `ital scale -mission` writes the library at that shift. ITAL ships a server and an automotive-style mission.

Per-instance ageing of the adder is built. Icarus Verilog simulates the mapped adder, each PMOS takes the share of time its gate is low as its stress, internal gate nets included, each instance takes the largest shift of its PMOS under a mission, and OpenSTA reads the SDF of every instance's aged copy back on the original netlist with every arc annotated. ngspice then times the three longest paths of each SDF in decks of the whole adder, and each must lie within 10% of the SDF's delay.

Power, oxide breakdown and the ss and ff corners are not built yet. Each of them has a row with its reason in signoff/pending, as do buf_8 and fa_1 at 150 mV, beyond the trained range, whose lines miss the bound there and which stay out of that library.

The user guide in doc/ describes the parts as built. Its page Fresh characterisation covers the flow, its page Threshold shift covers the calibration, the bench and the aged netlists, its page Aged libraries covers the training, the fit and the scaling, its page NBTI model and missions covers the model and the mission files, its page Per-instance ageing of the adder covers the activity, the stress, the SDF and the path check, its page Liberty tools covers the reader, the writer and the round trip, its page Mapping and error histograms covers the two checks that follow sign-off, and its page Design review lists each finding with the test or run that covers it.

## Getting started

On a fresh machine you need the kit, PDK_ROOT and the tools that Environment lists. Two commands then cover the normal work.

| command | what it does |
|---|---|
| `make` | Extracts and characterises the eight cells at tt_025C_1v80 and writes build/liberty/tt_025C_1v80/ital_sky130_fd_sc_hd__tt_025C_1v80.lib. It also calibrates the threshold shift, writes the aged reference netlists, trains the cells and writes the aged libraries at 60 and 150 mV under build/liberty. |
| `bash .ci/run` | Installs what is missing with apt-get, then runs `make test` with an empty HOME. That runs the unit tests, the Liberty round trip among them, builds the library, trains the five cells of signoff/aged.toml, writes their aged libraries and checks them against their reference netlists, maps the adder to every library, ages the adder instance by instance, runs `signoff run` on signoff/ital.toml and signoff/aged.toml side by side, sorts their errors into histograms and prints signoff/pending. |

On a fresh clone of commit 45badd4, `bash .ci/run` took 1087 s on this machine's eight cores and kept 46% of them busy. `make timed`, which runs `make test` on two cores from a cold build, took 2189 s at commit ea2b4ff. Every part stayed within its ceiling of the architecture's Budgets section except the training and aged libraries with their check, 754 s against 600, which stand on signoff/pending. The report Characterisation at tt_025C_1v80 gives the time of each step of that run, and a CI run at commit 045d4e5 on six cores.

`make release` at commit ea2b4ff built the eight cells at the three tt corners and at the two missions from an empty build/release in 1136 s on six cores, keeping 76% of them busy. Its check of the aged libraries put every cell at 60 mV and at both missions within 0.74 of the bound, and its sign-off of signoff/release.toml ended SIGNOFF OPEN with arcs 723 of 723 passed and only buf_8 and fa_1 at 150 mV open, which stand on signoff/pending. The error histograms, the fit report and the report Aged tables against their reference netlists in reports/ come from that run.

A second `make` keeps every stage whose inputs have not changed and simulates only the points that have no cached result. Every simulated point is cached under build/points, and the threshold calibration of each PMOS geometry and the threshold bench are kept the same way, so after a change to one netlist or one template ngspice reruns exactly the points it touches. In the run of the report Deck benchmark at commit 7009b57, a fully cached `make` took 6.9 s with 6 jobs against 759.4 s for a cold build of the same commit, and ran no deck. `make test` runs every step even when one fails, and fails at the end if any step failed.

## Sign-off

`signoff` is a tool the project needs. It is installed on the machine and is not part of this repository, and .ci/run stops with a message if it is missing. It reads a configuration in signoff/, simulates the cells again and judges the libraries against ngspice and the kit's tables. Each configuration includes a locked limits file that names the cells it judges, and the make targets take their cell lists from those files.

| configuration | corners | cells | run by |
|---|---|---|---|
| signoff/ital.toml | tt_025C_1v80 | the eight | `make test`, so CI |
| signoff/aged.toml | tt_025C_1v80_dvth060 and tt_025C_1v80_dvth150, with the three planted faults | a2bb2oi_1, xnor3_1, inv_1, nand2_1 and buf_8 | `make test`, so CI |
| signoff/release.toml | tt_025C_1v80, tt_025C_1v80_dvth060 and tt_025C_1v80_dvth150, from build/release | the eight | `make release` |

Only a last line of SIGNOFF PASS is signed off. Today each run ends SIGNOFF OPEN, because the items on signoff/pending are open. A row leaves signoff/pending when its part is built and passes. A row that leaves a cell out of a corner names the configuration that judges it, so such a cell has a row under aged and one under release.

signoff writes its full report to build/signoff/NAME/report.json, NAME being the configuration's file name. `make report` and the histograms read their figures from there.

## Make targets

| target | action |
|---|---|
| `all` | the default, `library`, `netlists` and `aged` |
| `header` | reads the kit's Liberty header and the cells' interfaces into build/header |
| `extract` | extracts the cells with Magic and checks the netlists |
| `shift` | calibrates the delvto offset of every PMOS geometry of the eight cells at every shift the training may run and at the shift of each aged corner and mission, and proves each on the single-device bench |
| `netlists` | writes build/models/aged_pfet.spice and the netlists of the cells at each aged corner and each mission |
| `char` | characterises the cells with ngspice |
| `library` | writes the fresh library |
| `train` | runs the training shifts on each cell of `TRAIN_CELLS`, by default every cell, each in a process of its own |
| `fit` | fits every delay, slew and pin capacitance against the shift |
| `aged` | writes an aged library of the cells of `TRAIN_CELLS` at each shift of `AGED_SHIFTS`, by default 60 and 150 mV, and at the shift of each mission under missions/ |
| `check` | simulates each aged library of the cells of `TRAIN_CELLS` on its reference netlists at the points of the lightest loads and the slowest slew, writes build/reports/aged_check_tt_025C_1v80.md, and fails where a written cell misses 5% or 2 ps |
| `mapping` | maps tests/cases/adder4.v to every library under build/liberty with Yosys and ABC, proves the mapped netlist equal to the design, and reports its longest path with OpenSTA. It fails on a cell outside the library, a Yosys or OpenSTA warning, or a proof that is not complete. |
| `adder` | simulates the mapped adder with Icarus Verilog, ages each instance under every mission in missions/, under each mission's static worst case and at 60 and 150 mV, writes and reads back each SDF through OpenSTA, times the longest paths in transistor-level decks, `JOBS` at once, and writes build/reports/adder_ageing.md. It fails when a gated path misses the bound. |
| `sample` | copies the library just built to samples/. Sign-off requires the committed copy to agree within 1%, or 0.5 ps for a time, with the library it judges. |
| `report` | writes reports/char_tt_025C_1v80.md from the build and sign-off's report, so run it after `signoff`, with the times of the records in build/timing and each part of a two-core `make test` against its ceiling, failing after it is written when a part over its ceiling has no row in signoff/pending or a row stands for a part within its ceiling. It then writes the missions' report reports/missions.md and the adder's report reports/adder_ageing.md, and runs the threshold bench again to write reports/vth_bench.md. |
| `unit` | runs the unit tests, `JOBS` test files at once, see Unit tests |
| `signoff` | runs `signoff run` on signoff/ital.toml and signoff/aged.toml side by side |
| `release` | builds the eight cells of signoff/release.limits.toml at every corner in build/release, with its own point cache, checks its aged libraries into reports/aged_check_tt_025C_1v80.md, runs `signoff run signoff/release.toml` and fails when either fails, then writes the error histograms of every corner and the fit report into reports/ from that run. It writes its wall time, the processor time of all its processes and the sign-off verdict to build/timing/release.txt. |
| `test` | unit tests, the fresh library, the training and aged libraries of the cells of signoff/aged.toml and their check, mapping, the adder, sign-off of signoff/ital.toml and signoff/aged.toml, error histograms of every corner into build/reports, then prints signoff/pending |
| `timed` | deletes build/, times `make test` on cores 0 and 1 with taskset, then writes the report |
| `bench` | runs `bin/ital survey`, which makes the Liberty round trip of the kit's corner, times ITAL's reader against OpenSTA's in one run, reads, writes and compares every library under the kit's libs.ref, and reads four of them and the tt corners of sky130_fd_sc_hdll and sky130_fd_sc_hs back through OpenSTA into reports/liberty_roundtrip.md. It then runs `bin/ital bench` into reports/bench_decks.md: a cold and a cached `make` of the same commit, the library's points under the former and the chosen transient settings, the settings study against a converged run, the deck size sweep, and one deck of many points against a deck a point. |
| `DIR/LIB.lib` | joins the split folder DIR/LIB.split into one library |
| `clean` | deletes build/ |

Each stage target runs the ones before it. You choose the corner and the cells with `CORNER` and `CELLS`, for example `make char CELLS=sky130_fd_sc_hd__buf_8`. The defaults are the embedded ones, tt_025C_1v80 with the eight cells that signoff/ital.limits.toml names. `TRAIN_CELLS` names the cells that `train`, `fit` and `aged` take, by default the same, and `make test` sets it to the cells of signoff/aged.limits.toml. `SHIFT_CELLS` names the cells whose PMOS geometries the shift calibrates, by default the same eight. `bin/ital cells FILE` prints the cells of a limits file, and make reads each list that way.

Because `timed` starts from an empty build/, it also clears the point cache and simulates everything again. The characterisation figures of the report Characterisation at tt_025C_1v80 come from that run.

## Unit tests

`make unit` runs every tests/*.test file in a tclsh of its own, `JOBS` files at once, through the make file tests/unit.mk. A file writes its output to build/tests/FILE.log and builds in build/tests/FILE, where its scratch folders live too, so files that run at the same time keep their products apart. As each file ends you see one line with its counts of passed, failed and skipped tests, followed by its whole log if it did not pass. The last line is the total, in the form "N passed, N failed".

The target fails when a test fails or is skipped, and when a file stops before its summary, runs no test, exits with an error after its summary or leaves no log. The total counts a skipped test, and each such file, as one failed test.

To run one file or a pattern of files, give it to tests/all.tcl, which runs the same make file, for example `tclsh tests/all.tcl shift.test` or `JOBS=2 tclsh tests/all.tcl 'liberty*.test'`.

## Environment

ITAL runs on a Debian machine with these tools on the PATH. The versions are the ones the project runs and tests with.

| item | version | where it comes from |
|---|---|---|
| the kit | sky130A from open_pdks 1.0.493, with sky130_fd_sc_hd at commit 2a8fc29 | a build of the SkyWater SKY130 kit by open_pdks under `PDK_ROOT`, which you export, for example `export PDK_ROOT=/opt/pdk`. ITAL reads the kit's Liberty, layouts and models and never writes into the kit. |
| ngspice | ngspice-45 | installed on the machine. .ci/run installs Debian's package if it is missing. |
| Magic | 8.3.629 | installed on the machine, or Debian's package |
| Yosys | 0.69 | installed on the machine, or Debian's package |
| OpenSTA | 3.1.0 | the `sta` command, installed on the machine. Debian ships a far older version, so .ci/run stops with a message if `sta` is missing. |
| Tcl | 8.6.16 with tcllib 2.0 | installed on the machine, or Debian's tcl and tcllib. ITAL uses tcllib's sha256 and json packages. |
| Icarus Verilog | 13.0 | the `iverilog` and `vvp` commands, installed on the machine, or Debian's iverilog package |
| make and coreutils | GNU Make 4.4 | installed on the machine, or Debian's packages |
| signoff | the project's sign-off command | installed on the machine and not part of this repository, see Sign-off |

The round trip reads libraries back through OpenSTA. It runs `sta -no_init -no_splash -exit` on a script that needs `read_liberty`, `read_verilog` and `link_design`, `report_dcalc -digits`, `report_power -digits` with `set_power_activity`, `report_check_types`, `report_slews`, `get_property` on library cells and pins, and the `sta::redirect_string_begin`, `sta::cmd_scene`, `liberty_port_iterator` and `timing_arc_sets` commands of OpenSTA's Tcl layer. The project has run the readback with OpenSTA 3.1.0 only.

.ci/run installs a missing Debian package with apt-get, which needs root. On a machine that already has every tool it needs no root.

| setting | what it does |
|---|---|
| `JOBS` for make, `ITAL_JOBS` for `bin/ital char` called without `-jobs` and for `bin/ital bench` | the count of parallel ngspice runs, and for `make unit` of test files run at once, by default the number of processors. Each ngspice run uses one thread. |
| `ITAL_BUILD` | the build folder, by default build/ in the repository |
| `FLOW_HOME` | the flow folder of the OpenROAD flow scripts on the machine. `make bench` reads the sky130_fd_sc_hs tt corner from its platforms/sky130hs/lib and the sky130_fd_sc_hdll tt corner from sky130_fd_sc_hdll/nldm under `PDK_ROOT`, and fails when either is missing. |

## Layout

| path | holds |
|---|---|
| bin/ | `ital`, the command line. Run it without arguments for its commands, its options and the default cells. |
| tcl/ | the ital package: ital.tcl, command.tcl and pkgIndex.tcl at the top, and one file per stage in a folder by part, liberty/ (reader, writer, readback, round trip), char/ (header, extraction, arcs, decks, runs, refinement, tables, shift, netlists, writer), ageing/ (fit, training, scaling, the aged table check, NBTI model and missions), design/ (mapping, activity, the adder, its SDF and its deck) and report/ (reports, histograms, bench) |
| sta/ | the OpenSTA scripts of the readback, of the mapped adder and of its SDF |
| yosys/ | the Yosys scripts that map the adder and prove it, and the ABC script they use |
| decks/ | the ngspice deck templates |
| magic/ | the Magic extraction script |
| missions/ | the mission scenarios and, under coefficients/, the NBTI coefficient sets |
| signoff/ | ital.toml, aged.toml and release.toml, the locked limits file of each and of the further corners, and pending |
| tests/ | the tcltest files, with cases/ for inputs the project writes and faults/ for the patches of the planted faults |
| doc/ | the user guide in reStructuredText |
| reports/ | short generated reports, each naming the run that made it |
| samples/ | the committed copy of the fresh library |

build/ holds every intermediate result and is never committed.
