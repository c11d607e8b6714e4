Design review
=============

This page is the project's record of design decisions and review items. It
follows every finding R1 to R9 of the Design review of the ITAL architecture,
R10 to R14 of its review of the time-step gate, the build budget and the
adder release, R17 of its review of soft breakdown, the further corners and
the release build, the three problems found while planning, and the five cases of
the second review of the plan (issue 6). Each row gives the failing case, the fix and the
test or run that covers it. The section Changes while building records where
the fresh flow departs from the plan, and why.

A row whose part is not built yet says so and names its row in
signoff/pending, where the part stays listed until it is built and passes. The
design review rated R1 to R9. R10 to R14, R17, the problems found while
planning and the cases of the second review carry no rating, and their rows
say so. R15, R16, R18 and R19 come with the parts they cover, soft breakdown,
the further corners and cluster runs, which signoff/pending lists as not
built.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 26 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1, split limit
     - The round trip splits the kit's tt corner. Even with all whitespace
       removed the kit's mux4_1 stays over the split limit, so split stops and
       the round trip fails on every run.
     - high
     - Split writes number lists in their shortest exact form, values are
       compared as numbers, and a cell still over the limit is written as
       ordered parts cut at pin-group boundaries.
     - tests/liberty_split.test: split-exact and split-over (a cell of
       exactly 50,000 bytes is one file, one byte more is cut into parts that
       join back equal), kit-mux4 and kit-mux4-short, kit-fa-exact and
       kit-fa-over, make-join. tests/liberty_roundtrip.test kit-split holds
       every file of the kit's corner to the limit, and kit-tree compares
       the values as numbers.
   * - R2, aged tables on the refined grid
     - Refinement adds points to the fresh grid, for example in the last slew
       interval of a2bb2oi_1 B1 to Y cell_fall. The aged runs were counted on
       the kit's grid, so the fit has no value at the new points or the aged
       library keeps the coarse grid.
     - high
     - The training shifts run after refinement on the final grid, scale fails
       on any point without a fit, and the centre check is repeated on the
       100 mV tables.
     - ``ital train`` runs the training shifts on each cell's final fresh
       grid and checks the centres of the 100 mV tables, which refine the
       aged grid where they miss, as the page Aged libraries describes.
       tests/fit.test scale-no-fit and fit-cell-no-state show that scale and
       the fit fail on a grid point without a line. Sign-off's arcs check at
       tt_025C_1v80_dvth060 and tt_025C_1v80_dvth150 judges the aged tables
       between grid points, and the reports errors_tt_025C_1v80_dvth060 and
       errors_tt_025C_1v80_dvth150 give its errors.
   * - R3, budget
     - A cold CI run on two cores, once the model loads, a refinement pass and
       the fault's rebuild are counted, can run past CI's own limit of 60 minutes.
     - high
     - One result is cached per transient and decks are written per cell and
       pass in chunks, so a refined grid or a changed template reruns only the
       points it touches. The window is sized per point. The training shifts
       run on the slowest states, and the fault's build recharacterises only
       a2bb2oi_1.
     - The per-point cache and the chunked decks are covered by
       tests/deck.test write-cached and write-once. The wall time of
       ``make test`` on two cores is in the report Characterisation at
       tt_025C_1v80, section Run, written by ``make timed``. The parts for the
       shift come with it.
   * - R4, shift_on_nmos crashing its build
     - The planned patch made the decks alter the NMOS. The echo guard then
       failed every run, the fault's build exited with an error, and sign-off
       counts a failed build as no catch.
     - high
     - The fault is planted in ``ital::deck::aged_devices``, the one procedure
       that lists the devices to age with their base value and target. The
       patched decks run cleanly and a2bb2oi_1's rising delays come out unaged.
       A test shows that a PMOS echoed off its target fails the run.
     - The fault shift_on_nmos of signoff/aged.toml, whose patch
       tests/faults/shift_on_nmos.patch plants it, and whose build trains
       a2bb2oi_1 alone. Sign-off reports it caught on a2bb2oi_1's rising
       delays at tt_025C_1v80_dvth060. tests/aged_netlist.test echo-guard-run
       shows that a PMOS run off its target fails the run and caches nothing,
       and tests/shift.test ages-off-target checks the parser alone.
   * - R5, NBTI overflow
     - When the temperature factor drops at a switch from on to off, the
       equivalent time of the trapping model overflows to Inf without an error
       and ``ital mission`` prints inf.
     - high
     - The model of Cha, Liu and Milor (2017), section Key Technical Terms and
       Definitions, carries u = ln(t_eq / 1 s) and advances it as
       u + ln(1 + dt exp(-u)). A non-finite charge fails the run naming the
       segment, and both the on-to-off switch and a step from 125 C to -40 C
       are tested.
     - tests/nbti.test step-hot-cold, where phi falls by about 10^8 and the
       charge stays finite and equal to a hand calculation, switch-on-off,
       advance-large and non-finite. The page NBTI model and missions
       describes the stepping.
   * - R6, OpenSTA readback
     - ``sta::write_liberty`` rounds values and leaves out power, so a round
       trip that swaps rise and fall capacitance or power would pass.
     - medium
     - OpenSTA reads both libraries back at full precision with
       ``get_property``, ``report_dcalc`` and ``report_power``, and the two
       readbacks must be equal.
     - tests/liberty_readback.test: swap-capacitance and swap-power plant
       each swap in a copy and the readback catches it, change-table and
       change-leakage catch one changed entry. tests/liberty_roundtrip.test
       kit-readback reads the kit's whole corner back equal. tests/readback.test small-capacitance
       checks the rise and fall capacitance readback against the attributes.
   * - R7, ext2spice order
     - Setting cthresh before ``ext2spice lvs`` gives a netlist with no
       capacitors. ITAL and sign-off would simulate the same bare netlist, and
       sign-off's reference check would judge it by the bound for extracted
       netlists.
     - medium
     - Magic runs ``ext2spice lvs``, then ``ext2spice cthresh 0``, then
       ``ext2spice``. The netlist check fails unless every output and internal
       net carries a capacitor.
     - tests/extract.test. The order hazard script gives a netlist without
       capacitors and the check names its nets (hazard-2 and hazard-3). A
       netlist with a bare internal net fails (check-3).
   * - R8, aged libraries with fresh numbers
     - Scale wrote only delay and slew, so an aged library would keep the fresh
       capacitance and leakage, which matters most at hot corners.
     - medium
     - An aged library holds only numbers fitted against the shift. Pin
       capacitance is measured at every training shift, and leakage and power
       will be too.
     - tests/fit.test fit-cell fits the capacitance of every input as it
       fits the tables, and ``ital scale`` writes it from that line. The
       fault xnor3_rise_from_fall of signoff/aged.toml, whose build only
       scales again, shows that an aged table that keeps its fresh slope is
       caught by sign-off's arcs check at tt_025C_1v80_dvth060. Leakage and
       power are not characterised yet, pending rows unbuilt:power:leakage
       and unbuilt:power:internal-power.
   * - R9, cache key and model content
     - The key hashed the top model file by path and size, while the models
       live in the files it includes, so a kit update to the models alone would
       reuse stale results.
     - low
     - The key holds the content of every model file the run loads, followed
       through its includes, and the netlist's content.
     - tests/deck.test key-model-content, where a changed model file under a
       small kit changes every key, and key-netlist-content.
   * - R10, budget of the training shifts
     - The budget counted one transient a training point, but a point runs
       two edges, so a cold two-core run with the training shifts, the fault
       builds, three corners of sign-off and the adder would pass CI's 60
       minutes.
     - not rated
     - Each step of a two-core ``make test`` has a ceiling, and the fresh
       ``make test`` is held to 25 minutes and 3 transients a point.
     - ``make timed`` writes the wall time of each step of ``make test``, the
       transients a point of the fresh library and, apart, those of the
       training into the report Characterisation at tt_025C_1v80.
   * - R11, CELLTYPE of the per-instance SDF
     - OpenSTA's ``write_sdf`` names each CELLTYPE after the per-instance copy,
       so ``read_sdf`` on the original netlist warns on every instance, and an
       instance left out of the SDF raises no warning at all.
     - not rated
     - CELLTYPE is written as the original cell, and any arc that
       ``report_annotated_delay -report_unannotated`` counts as not annotated
       fails the run. An SDF that names an instance the netlist lacks fails
       on OpenSTA's warning.
     - tests/adder.test sdf-interpolated, sdf-lacking-instance and
       sdf-unknown-instance, and ``make adder`` in ``make test``, which reads
       back every SDF of the adder with every cell arc annotated.
   * - R12, both senses in one IOPATH
     - An IOPATH without an edge applies to both timing groups of an xnor3_1
       input, so the last one read wins, and three digits hide small aged
       increases.
     - not rated
     - Both-sense arcs keep their senses apart with edge-qualified IOPATHs,
       and delays are written with six digits.
     - tests/adder.test rewrite-positive-first, rewrite-negative-first,
       sdf-interpolated and sdf-both-senses, the last showing that the SDF without
       edges reads back other delays. ``make adder`` compares every arc of
       every instance, both senses of each xnor3_1 input among them, with
       the copies' own.
   * - R13, the adder's second computation
     - A hand sum of table delays against the 0 mV deck within the 10% path
       bound lets a swapped edge at one stage pass.
     - not rated
     - The hand sum, taken at OpenSTA's stage slews and loads, is compared
       with OpenSTA's path delay within 1 ps, and the deck stays against the
       SDF at 10%.
     - tests/adder.test stage-sum-fixture, stage-sum-swapped, which swaps
       the edge of each stage in turn, and judge-stage-sum. ``make adder``
       makes the same sum on the fresh longest path of each run.
   * - R14, the time-step sample
     - The time-step test covered four cells only, held the long-window run
       to 0.5%, and settings that left the step cap to ngspice, a fiftieth of
       the window, could pass while retried points stood off.
     - not rated
     - The sample takes one input of each of the eight cells, the long-window
       run is held to 0.1% of the converged run, and the step cap is tied to
       the ramp and the load time, never to the window.
     - tests/timestep.test, as the section Repairs to the transient settings
       describes.
   * - R17, the budget of further corners
     - The budget rows of the next parts were two to three times below the
       measured per-cell costs, so a cold two-core run with the further
       corners and breakdown would reach 76 to 80 minutes against CI's 60.
     - not rated
     - CI runs each code path on the cheapest cells that exercise it, and a
       release build runs every cell at every corner. Each part of a
       two-core ``make test`` has a ceiling, and one over it stands on
       signoff/pending as a budget row with its measured time.
     - ``make timed`` and ``make release``, as the section Repairs to the
       build's budget describes. tests/report.test budget cases.
   * - Found while planning, delvto calibration
     - delvto does not move the constant-current threshold one for one, so a
       shift applied as a plain delvto change falls short.
     - not rated
     - The offset is calibrated to 0.1 mV for each PMOS geometry, temperature
       and shift, and a single-device bench holds every requested shift to
       1 mV.
     - tests/vth_bench.test runs the calibration and the bench on the four
       PMOS geometries of the eight cells at all five shifts, bench-shifts and
       bench-series-gate. tests/shift.test holds the search and bench limits.
       The report Threshold shift bench at tt_025C_1v80 lists every geometry
       and shift.
   * - Found while planning, reset after alterparam
     - ``reset`` after ``alterparam`` restores every instance to its netlist
       values, so a sweep that alters first and resets second simulates the
       fresh cell at every shift.
     - not rated
     - The alters follow every reset, every run echoes the altered values, and
       a run whose echo is off its target fails.
     - tests/aged_netlist.test reset-hazard puts a reset after the alters of
       a copy of a 60 mV deck, and the echo guard fails the run.
   * - Found while planning, ABC needs inv_1 and nand2_1
     - Yosys's ABC cannot map a design with the six cells the project started
       with.
     - not rated
     - The library adds sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__nand2_1.
     - Both cells are in the fresh library, and the mapping step of
       ``make test`` maps the adder to it. tests/mapping.test covers the
       mapping, a library without an inverter among its cases.
   * - Second review, case 1, off time
     - In the NBTI model as planned an off segment only advances time at zero
       stress, so off time never lowers the trapped charge and gives no
       recovery.
     - not rated
     - Off segments follow a stated detrapping law with user coefficients that
       lowers the trapped charge with the segment's length, and stress resumes
       from the lowered charge. Its test requires n to fall during an off
       segment and to depend on the segment's length.
     - Held and built. ITAL's own detrapping law divides the charge by
       1 + R (t_off / t_stress)^beta. tests/nbti.test recovery-falls shows the
       charge falling in the off hours and further in longer ones, and
       recovery-climbs shows stress after recovery climbing back towards the
       stress-only curve.
   * - Second review, case 2, side states once aged
     - The shifts were to be simulated only on the states slowest when fresh
       and those close to them. A state dropped on its fresh delay can be the
       slowest once aged.
     - not rated
     - Every side state is simulated at 100 mV too, and each state whose line
       through 0 and 100 mV comes within 1% of the slowest anywhere from 0 to
       150 mV is fitted.
     - Held and built. tests/fit.test within-trade keeps both of two states
       that trade places between 0 and 150 mV, the later-slowest among them,
       and within-trade-at-zero shows that a choice at no shift alone would
       drop it. within-edge holds the bound of 1% from both sides.
   * - Second review, case 3, cache key contents
     - The planned key left out the output pin and the code that sets the
       stimulus and the aged devices, so two outputs of one input, or a
       changed step rule, could share a stale result.
     - not rated
     - The key holds every value rendered into the point, including the output
       pin, the loads on all outputs, the ramp, the step and the measurements,
       and the templates. The aged devices enter the key through their
       rendered alter lines with the requested shift and each OFFSET.
     - Held for the plan and fixed. tests/deck.test key-output-pin,
       key-other-load, key-step-rule, key-template for every template,
       key-shift and key-offset.
   * - Second review, case 4, second edge before settling
     - In a transient with both input edges the second edge can start before
       the output has settled. Held, and worse than the case said, because
       internal nodes carry over too.
     - not rated
     - Fixed at the cause. Each input edge runs from its own operating point
       and must end within 0.1% of its rail, or the window doubles.
     - tests/timestep.test window-delays, window-retry and window-unsettled.
   * - Second review, case 5, one shift per instance
     - The PMOS of one instance sit on different gate nets and differ in
       stress, so one shift per instance is undefined.
     - not rated
     - An instance's shift is the largest among its PMOS. The
       transistor-level adder gives each PMOS the shift of its own gate's
       stress probability, and the SDF error is reported against that.
     - Held. tests/adder.test instance-largest, stress-tiny and
       shifts-largest cover the stress of each PMOS and the instance's
       largest. ``make adder`` runs each mission's paths a second time with
       every PMOS at its own shift and reports what the largest adds.

Changes while building
----------------------

These changes were made while the fresh flow was built. Each row gives what
the plan said, what ITAL does instead and why, and the test that covers it. The
page Fresh characterisation describes the flow as it now stands. Development
runs that left no record give no figures here.

.. list-table::
   :header-rows: 1
   :widths: 14 24 36 26

   * - change
     - the plan
     - ITAL now, and why
     - covered by
   * - extraction folder
     - Magic ran a plain ``extract all``, which writes the .ext file next to
       the kit's layout.
     - Magic first sets ``extract path`` to a work folder under build/, and
       the extraction fails if an .ext file appears in the kit, because ITAL
       never writes into the kit.
     - tests/extract.test kit-1 and kit-14
   * - one transient per input edge
     - One transient carried both input edges, and so did the first slice.
     - Each input edge runs from its own DC operating point, because the
       second edge of a shared transient started from internal nodes that had
       not come to rest. This is the fix of case 4 of the second review.
     - tests/timestep.test window-delays
   * - settling check
     - The window was sized from the previous point and doubled only when a
       measurement failed.
     - Every edge must end within the settling bound of its final rail, or
       the window doubles. A measurement can succeed on an output that has
       not settled, so a failed measurement is no sign of a short window.
     - tests/timestep.test window-retry and window-unsettled
   * - time step
     - The step was capped at 5 ps or a tenth of the ramp, whichever is
       smaller.
     - ngspice's error control sets the step below a cap scaled by the longer
       of the ramp and the load's time constant. The ITAL architecture,
       section Decks and the threshold shift, states the same rule. The
       section Repairs to the cost of a run below gives the study that set the
       cap.
     - tests/timestep.test settings-delays and settings-slews
   * - simulator options
     - The ITAL architecture names no simulator options.
     - The arc decks run gear with trtol, reltol, chgtol and abstol set by the
       settings study of the report Deck benchmark, against a converged run.
     - tests/timestep.test settings-delays and settings-slews
   * - cache key from values
     - The key hashed the template text and the point's own coordinates.
     - The key hashes the digests of the templates and every value rendered
       into them, which fix the point's text, because tcllib's SHA-256 is slow
       on the whole text of every point. Case 3 of the second review gives the
       failing case of the planned key.
     - tests/deck.test, key cases
   * - interval midpoints
     - Refinement checked only the centre of each grid interval.
     - ITAL also checks the midpoints on the grid lines, which show which axis
       needs a new point. A missed centre adds points on both axes only when
       neither edge beside it explains the miss.
     - tests/char.test, refine cases
   * - spans of shift
     - One line over 0, 50 and 100 mV.
     - A line missing its middle by half the bound splits its span, and one
       bending before 150 mV trains to 125 mV.
     - tests/fit.test, tests/check.test

Repairs to the first slice
--------------------------

A reading and a run of the first slice as a new user found the faults below.
Each row gives the failing case, the fix at its cause and the test that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 16 30 30 24

   * - item
     - failing case
     - fix
     - covered by
   * - plot growth
     - ngspice kept the plot of every transient of a deck, and each later
       command slowed as the plots piled up.
     - The decks run ``destroy all`` before every transient and save only
       the vectors that the measurements read. Every printed figure stays
       identical.
     - tests/chunk.test chunk-plots-identical. The report Deck benchmark
       gives the time saved.
   * - deck chunks
     - A pass ran as only a few large decks, so most of the cores stood idle.
     - Each cell's points of a pass go into as many decks as keep 120
       points each, in whole rows, which gives every job a deck once a pass
       has 120 points a job. The split does not depend on the count of jobs,
       so the library is the same on any machine.
     - tests/chunk.test chunks cases, and chunk-alone-agrees for a point
       alone against a large deck.
   * - non-finite figures
     - ``string is double`` takes nan and inf, so such a figure could be
       cached and picked as the slowest state.
     - A figure must be a finite number in the log, in the cache and in the
       choice of the slowest state. A deck that prints one fails, names
       itself and caches nothing.
     - tests/run.test parse-nan, parse-inf, run-nan, run-inf and result-nan.
       tests/char.test slowest-nan and slowest-inf.
   * - template keys
     - The key left out the window, estimate and record templates, though
       the charge is integrated over the window.
     - Every template a deck is made from enters every key.
     - tests/deck.test key-template cases, one for each template
   * - exit status of ``ital char``
     - A cell that failed left ``ital char`` at status 0, and make went on
       with a smaller library.
     - A cell left out without its row in signoff/pending fails
       ``ital char``, and the message gives the row with the measured error.
     - tests/char.test rows-missing, rows-present, rows-other-corner,
       rows-garbled and rows-no-file
   * - unbounded runs
     - A hung ngspice or Magic run held CI until its outer limit.
     - Every ngspice run, the calibration session among them, and every
       Magic run has a watchdog from its count of points or sweeps. It fails
       the run with its deck or cell named and caches nothing.
     - tests/watchdog.test
   * - packages of .ci/run
     - .ci/run checked for math::statistics, which nothing used, and not for
       json, which the report needs.
     - .ci/run checks every Tcl package and program that the code uses.
     - tests/ci.test
   * - driver waveform
     - The library carried the kit's normalized_driver_waveform table.
     - The library describes ITAL's own ramp under its own template, and the
       kit's waveform is only checked.
     - tests/write.test write-driver cases
   * - default_max_transition
     - The header kept the kit's default_max_transition, a limit, while a
       test claimed that no key carried one.
     - The header keeps no limit, and the writer sets default_max_transition
       to the largest slew of its tables.
     - tests/header.test header-kit-9 and tests/write.test
       write-max-transition

Repairs to the Liberty tools
----------------------------

The Liberty tools were tried on every library under the kit's libs.ref and on
inputs the tests had not tried. Each row gives the failing case, the fix at
its cause and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 16 30 30 24

   * - item
     - failing case
     - fix
     - covered by
   * - bus names
     - The ten libraries of sky130_sram_macros were refused at their first
       bus pin, ``pin(din0[31:0])``, because the colon inside the brackets was
       taken for a separator.
     - A bracket in a bare word holds a bit or a range, so the name is one
       token, kept and written as read.
     - tests/liberty.test liberty-bus cases. tests/liberty_kit.test reads an
       SRAM library back through OpenSTA.
   * - lines without ``;``
     - 54 of the 627 libraries of sky130_fd_io were refused at
       ``default_operating_conditions : "Min_pvt14"`` with no ``;``.
     - A line end stands for the ``;`` of a simple attribute. The reader
       counts such lines, warns with the count and the first line, and the
       writer adds the ``;``. A ``;`` missing anywhere else still fails, and
       so do the pwrdetv2 and sio_macro libraries, whose stray ``*`` lines
       OpenSTA and Yosys refuse too.
     - tests/liberty.test liberty-line-end cases, liberty-garbled-4, -12 and
       -13. tests/liberty_kit.test reads such an IO library back through
       OpenSTA.
   * - values that are not numbers
     - ``values("0.1, abc")`` was read, written and split with exit 0.
     - Every entry of values, index_1, index_2 and index_3 must be a number,
       or the read fails with the file, line and entry, and nothing is
       written. A line continuation inside a quoted list is a gap, as OpenSTA
       reads it.
     - tests/liberty.test liberty-table-numbers cases, -write among them for
       the commands
   * - cells named twice
     - A library with one cell name twice was read, and split kept only one
       of the two copies.
     - The reader fails on a second cell of one name and gives both lines.
     - tests/liberty.test liberty-cell-twice cases
   * - edit of a number
     - ``liberty edit -set cell/X/pin/A/capacitance abc`` was accepted.
     - An attribute that holds a number takes only a number.
     - tests/liberty.test liberty-edit-8
   * - merge message
     - A failed merge of the tt and ff corners named only nom_temperature,
       and gave 85.000000000 as 85.0, because ``expr`` had turned it into a
       double.
     - The merge names every header statement that differs, each value as
       written.
     - tests/liberty.test liberty-merge-4, -9 and -10
   * - statement count of the compare
     - With the count check's ``!=`` turned into ``>``, every test still
       passed, and a group with one statement more at its end compared equal
       one way.
     - A test compares the snippet with a copy that has one statement more,
       in both orders.
     - tests/liberty.test liberty-compare-10
   * - split at the limit
     - With the split's ``<= $limit`` turned into ``< $limit``, every test
       still passed, because a cell of exactly the limit was cut and packed
       back into one part.
     - A test splits a cell whose one pin is exactly 50,000 bytes and holds
       two timing groups. The pin stays one file of 50,000 bytes.
     - tests/liberty_split.test split-pin-exact and split-pin-over
   * - order as read
     - The writer put a group's statements before its subgroups, so 16,436
       statements of the rewritten ff_n40C_1v95 corner moved, fa_1's area
       behind its leakage_power groups among them.
     - A group where a statement follows a subgroup keeps the count of
       statements before each subgroup, and the writer, subset, merge, edit
       and split keep that order. A library item after a cell goes into that cell's
       split file. The tree compare still ignores where statements stand
       among subgroups.
     - tests/liberty.test liberty-order cases and liberty-merge-order,
       tests/liberty_split.test split-library-order, tests/liberty_roundtrip.test
       kit-order for the token order of the rewritten tt corner
   * - CCS noise readback
     - ``bin/ital roundtrip -corner ss_n40C_1v60_ccsnoise`` failed after 3
       minutes, because the readback plan took the unnamed
       ``ccsn_first_stage ()`` groups for tables.
     - A table is a group that holds values, index statements at most and no
       subgroup. The plan counts any other group by type and reason, and the
       report names them.
     - tests/readback.test table cases and ccsn-sta-copy. tests/liberty_kit.test
       reads a two-cell subset of the corner back, and the survey of
       ``make bench`` the whole corner.
   * - buses and pads in the readback
     - The readback refused any cell with a bus, so no SRAM library could be
       read back, and it had no port for an inout pad.
     - A bus is a vector port from its bus type, read back bit by bit, and an
       inout pin is an inout port. The points on inout pins are counted
       apart, and the warning that OpenSTA gives on a default_fanout_load of
       0 is accepted by name for such a library only.
     - tests/readback.test bus, pad and accepted cases. tests/liberty_kit.test
       reads an SRAM library and two IO libraries back.
   * - ``roundtrip -lib``
     - ``roundtrip`` took only a corner of sky130_fd_sc_hd.
     - ``-lib FILE`` takes any library through the same read, write, split,
       join, tree compare and readback, in a folder of its own.
     - tests/roundtrip_lib.test
   * - every library of the kit
     - Only the tt corner was tried, so the refusals above went unseen.
     - ``make bench`` reads, writes and compares every library under the
       kit's libs.ref in child processes that make runs, names each
       refusal, and reads four of them back through OpenSTA.
     - tests/survey.test. The report Liberty round trip of tt_025C_1v80.
   * - the command line
     - bin/ital held the bodies of ``liberty`` and ``roundtrip``.
     - The bodies are procedures of the ital package in tcl/command.tcl, and
       bin/ital holds the usage, the option parser and one table from each
       command and verb to its options, its words and its procedure.
     - tests/command.test
   * - README for a fresh machine
     - The README did not give the versions the project runs with, what the
       readback needs of OpenSTA, where the kit comes from, or that .ci/run
       needs root to install a package.
     - The README's section Environment gives all four, and that signoff
       comes installed on the machine.
     - A reading of the README

Repairs to the cost of a run
----------------------------

The next steps multiply the points by six cells and four shifts, so the cost
of a point, of a deck and of a run with nothing to do was measured and cut.
Each row gives the failing case, the fix at its cause and the test or run that
covers it. The report Deck benchmark gives every figure of the fixes.

.. list-table::
   :header-rows: 1
   :widths: 16 30 30 24

   * - item
     - failing case
     - fix
     - covered by
   * - transient settings
     - Most accepted time points were forced by the step cap in the settled
       tail of each window, and the decks missed a converged run by about
       half a percent on the slews of a2bb2oi_1 B1.
     - A settings study runs a sample of four cells at the fastest and
       slowest ramps and the lightest and heaviest loads under several
       settings and two tight runs. The decks run trtol 0.05 with ten times
       the former step cap, which takes fewer iterations and halves the
       error. Settings within 0.1% cost more than the former ones on the
       library's grids, so the check of tests/timestep.test stands as a
       listed miss in signoff/pending. Each deck reports ngspice's
       iterations and time points into its run record.
     - tests/timestep.test settings-delays and settings-slews, listed
       misses. The report Deck benchmark, sections Transient settings and
       Library figures under earlier settings. tests/run.test, count
       cases.
   * - deck size
     - The model load was two fifths of a deck of 147 points, and the split
       kept at least 120 points a deck.
     - A pass is split into the fewest decks of at most 500 points, chosen
       from a sweep of decks of 120, 250 and 500 points.
     - tests/chunk.test chunks-at-size and chunks-past-size. The report Deck
       benchmark, section Deck size.
   * - a cached make
     - A make with every point cached took 52 s on the 8-core machine at
       commit 5f76fc0. Run one stage at a time on the same build, the
       threshold calibration took 28 s, the refinement passes redoing their
       Tcl work 13 s, the extraction of every cell with Magic 5 s and the
       reading of the kit's Liberty 3 s.
     - Each stage keeps a stamp with a key of its inputs by content and of
       the code, and the calibration of each geometry and the bench are kept
       like points, under a key of their deck text and the model files.
     - tests/stamp.test and tests/shift_cache.test. The report Deck
       benchmark, section Cached make.
   * - unit tests in parallel
     - tests/all.tcl ran the test files one after another while most cores
       stood idle.
     - tests/unit.mk runs each file in a tclsh and a build folder of its own,
       ``JOBS`` at once, prints each file's summary as it ends and keeps one
       total that fails when a file fails, skips a test or does not report.
       ``make unit JOBS=4`` took 176 s at commit 0608653, and the same make
       file with one job 425 s.
     - tests/unit.test

Repairs to the transient settings
---------------------------------

The time-step check is an accuracy check, so it gates CI and never stands on
signoff/pending. It had stood there as a listed miss, and this repair makes it
a gate and pays for it. Each row gives the failing case, the fix at its cause
and the test or run that covers it. The report Deck benchmark gives the
figures of the settings and of the cold build, and the report
Characterisation at tt_025C_1v80 the two-core time.

.. list-table::
   :header-rows: 1
   :widths: 16 30 30 24

   * - item
     - failing case
     - fix
     - covered by
   * - the time-step check gates CI
     - tests/timestep.test passed while signoff/pending listed
       miss:timestep:settings-delays and settings-slews, with the settings
       0.35% off the converged run in the run of the report Deck benchmark
       at commit 6fec736.
     - The test fails when any delay or slew of its sample is more than 0.1%
       off the converged run, and it no longer reads signoff/pending. Both
       rows are gone.
     - tests/timestep.test settings-delays and settings-slews, and
       settings-earlier-fail, which runs the sample under the settings before
       this repair and requires them to miss.
   * - the fixed sample
     - The sample took arcs of four cells only, so fa_1 and xnor3_1, the
       costliest, were never held to the bound (design review R14).
     - The sample takes one input of each of the eight cells, every side
       state and timing group of it, at the corners and the centre of the
       kit's grid.
     - tests/timestep.test, whose sample is the settings study's
   * - the cheapest settings that meet the bound
     - Of the gear settings studied in the run of the report Deck benchmark
       at commit 9b7e060, only trtol 0.04 with reltol 1e-4 met 0.1%, at
       about twice the iterations of the settings before. The worst
       points sat at the slowest ramps and lightest loads, where ``meas``
       joins widely spaced time points by straight lines.
     - The decks integrate by the trapezoidal rule at trtol 0.12 and reltol
       1e-4, with a step cap of three times the longer of the ramp and the
       load time, and refine each output crossing by inverse cubic
       interpolation through the two time points on each side. The study
       takes the candidate with the fewest iterations a point whose errors,
       with the spread of the converged runs added, stay within 0.1%.
     - tests/timestep.test. tests/deck.test render-crossings.
       tests/bench.test cheapest and spread cases. The report Deck
       benchmark, section Transient settings.
   * - a second sample
     - The choice rested on one sample.
     - ``make bench`` runs the chosen settings on other inputs of fa_1,
       xnor3_1, nor4b_4 and mux2i_2 against a converged run of them, and
       fails after its report when a figure is beyond 0.1%.
     - tests/bench.test confirm-row. The report Deck benchmark, section
       Second sample.
   * - the long-window run
     - The run with every window at least 40 ns was held to 0.5% of the
       settings' own figures, five times the bound.
     - It is held to 0.1% of the converged run. The step cap stays tied to
       the ramp and the load time, never to the window.
     - tests/timestep.test window-delays and window-slews
   * - the deck watchdog
     - A converged deck of one arc of fa_1 ran past its watchdog of 120 s and
       2 s a point and was killed.
     - A deck's allowance a point grows with its tolerances and its step cap,
       read from the deck, so that only a deck that hangs is killed.
     - tests/watchdog.test watchdog-chosen, -converged, -looser and the
       garbled cases. tests/timestep.test converged-watchdog shows every
       converged deck of the sample ending in at most half its watchdog.
   * - the input charge under trapezoidal steps
     - With trapezoidal steps the input source's current alternates from one
       time point to the next after the ramp, and a point run alone moved its
       charge by 0.21% against the same point in a deck, in the run of
       tests/chunk.test at commit 4f508df before the fix, where the windows
       differ.
     - The charge integral ends on the last time point before the end of the
       window.
     - tests/chunk.test chunk-alone-agrees
   * - transients of a cold build
     - The interval checks were two thirds of the transients of a cold
       build, and a two-core ``make test`` took 1884 s at commit a8688b4 with
       settings that missed the bound.
     - Only the interval centres are checked, each on the states that its
       own edge's table picks around it. The delay and the slew of one edge
       share a grid, and a grid point or a centre that only one edge needs
       runs that edge alone. The axis to split comes from the table's own
       bends, so no edge midpoint is simulated.
     - tests/char.test plan, bend and decide cases. tests/deck.test
       render-one-edge and key-edges. The report Deck benchmark, section
       Cached make, gives the transients by kind, and the report
       Characterisation at tt_025C_1v80 the transients a point.
   * - model loads
     - ngspice took about 8 s to load the kit's models with ``.lib``, a
       large share of each deck.
     - Each deck writes out the lines of the kit's tt section with absolute
       paths, which loads the same files in under a second.
     - tests/chunk.test chunk-section-identical
   * - idle cores at a cell's last pass
     - Every pass waited for its slowest cell, so one cell's last deck often
       ran alone.
     - Each cell runs in a process of its own under one make, and its decks
       take their slots from that make's job server.
     - tests/char.test dispatch-makefile, parallel-job-server and the kept
       cases. The report Deck benchmark gives the core use of a cold build.
   * - a survivor of the mutation draw
     - ``ital::command::all_checks`` with ``> 0`` turned into ``> 1`` passed
       every test, as the only test had two failing checks.
     - A test with one failing check among passing ones.
     - tests/command.test checks-one-fails and checks-one-fails-all-ran
   * - the committed sample
     - The sample came from older settings and differed in 7820 numbers.
     - It is rebuilt with each change of settings.
     - sign-off's rebuilt check, within 1% or 0.5 ps

Repairs to the Liberty readback and reader
------------------------------------------

``bin/ital roundtrip -lib`` was tried on seven libraries of other kits on the
machine, and on three bad inputs. Each row gives the failing case, the fix at
its cause and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 16 30 30 24

   * - item
     - failing case
     - fix
     - covered by
   * - related_bus_pins
     - The round trip of the sky130_fd_sc_hdll tt corner failed on 450 timing
       probes, the first from u165/Z to u165/Z. Its muxb4to1, muxb8to1 and
       muxb16to1 cells name their inputs with related_bus_pins, which the
       plan did not read, so it fell back to the output pin itself.
     - The plan reads related_bus_pins as OpenSTA does, every bit of the
       related bus to every bit of the group's own pin. A timing group that
       names no related pin, or both statements, fails the plan.
     - tests/readback.test related-names cases, related-every and the mux
       cases on tests/cases/readback/bus_mux.lib. tests/roundtrip_lib.test
       lib-related-bus-pins. tests/liberty_kit.test kit-hdll cases on the
       muxb16to1 cells that ``liberty subset`` takes from the corner at test
       time.
   * - arcs that no probe reads
     - The readback failed on a probe that found no arc, but an arc that
       OpenSTA built and no probe read passed unseen.
     - The readback lists every arc OpenSTA built and fails on one that no
       probe reads, but for width and period arcs that an attribute gives and
       arcs of internal pins.
     - tests/readback.test mux-sta-arcs, run-unprobed and
       run-no-probed-list. tests/liberty_kit.test kit-hdll-arcs.
   * - a failed readback hid the tree compare
     - The hdll round trip's tree compare found no difference, but the
       failed readback stopped the run before it printed that.
     - The round trip prints the tree compare's result before the readback.
     - tests/roundtrip_lib.test lib-readback-fails
   * - compressed libraries
     - The hdll corners on the machine are compressed with gzip, and the
       reader took only plain text.
     - A name that ends in ``.gz`` is read through gunzip, and a cut or
       garbled file fails.
     - tests/liberty.test liberty-gzip cases
   * - tables that do not fit their template
     - ``bin/ital liberty write`` wrote, with exit 0, a values row of two
       entries where index_2 has three points, and a cell_rise naming a
       template the library does not define. OpenSTA warns of both.
     - The reader fails on a table that names no template of the library or
       whose rows or entries miss its axes, with the file and line, so
       nothing is written. An axis without an index of the table's own takes
       its template's.
     - tests/liberty.test liberty-table-shape and liberty-table-template
       cases, -write among them for the command. The survey of
       ``make bench`` names any library of the kit that the reader refuses,
       in the report Liberty round trip of tt_025C_1v80.
   * - a string that never closes
     - A file that ends inside a string failed with "unterminated string
       near '"'".
     - The reader names the line where the string opens, shows its text and
       says whether the file or only the line ends inside it.
     - tests/liberty.test liberty-garbled-3, -14 and
       liberty-garbled-string-end
   * - memory of a large readback
     - The round trip of the sky130_fd_sc_hs tt corner, 72 MB, took 22 min
       48 s and peaked at 3.3 GB against the architecture's 4 GB, as ITAL
       read each 785 MB readback whole before it scanned it.
     - The readbacks are scanned and compared as streams, a chunk of lines
       at a time, and the library's tree is freed before OpenSTA starts.
     - tests/readback.test compare-chunks, compare-chunks-short,
       compare-last-line and scan-chunks. The survey of ``make bench`` reads
       the hdll and hs tt corners back, and the report Liberty round trip of
       tt_025C_1v80, section OpenSTA readback of further libraries, gives
       the time and peak memory of each.

Repairs to the layout and the reader
------------------------------------

The package grew to 28 files in one folder before the ageing parts landed, and
a review of the code that changed since the last one found the items below.
Each row gives the failing case, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 16 30 30 24

   * - item
     - failing case
     - fix
     - covered by
   * - the locked limits files
     - sign-off's lock check fails until the project holds equal copies of
       the locked aged.limits.toml, corners.limits.toml and
       release.limits.toml.
     - The three files are copied in from the lock and committed, unedited.
     - ``signoff lock`` in the working tree, and the lock check of each
       ``signoff run``
   * - tcl/ by part
     - tcl/ held 28 files in one folder, and the next parts would add more.
     - The stage files sit in liberty/, char/, ageing/, design/ and report/,
       with ital.tcl, command.tcl and pkgIndex.tcl at the top. The package
       index sources them by path, the code digest takes every file under
       tcl/ by its path below the project, and the tests and the fault
       patches name the new paths.
     - Every unit test, run from the folders. tests/stamp.test digest-copy
       and the digest cases of a changed file. A ``make`` of the first
       commit after the move on a build of the commit before it, with 4
       jobs, ran no arc deck: every point came from the cache. It took
       155 s, as the header, the extraction, the threshold calibration and
       the threshold bench hold the code digest in their keys and ran again.
   * - long procedures
     - ital::activity::read_vcd, ital::liberty::parse, ital::bench::decks and
       ital::adder::report ran over 150 lines.
     - Each is split into named steps. The reader's statement walk stays in
       one procedure of 122 lines, as a call a statement would cost the
       reader its speed.
     - tests/ci.test length-product holds every procedure of the package to
       150 lines, and length-at-limit and length-unclosed test the count.
   * - the reader's speed
     - The kit's tt corner took 6.0 times as long to read as OpenSTA's
       read_liberty at commit 9b7e060, against 4.3 at commit f7f2434, after
       the refusals of short rows and undefined templates were added.
     - Counted with valgrind on a cut of the corner, the table check was
       9% of a read and the rest of the growth under 1%. The tokenizer now
       splits the text at its last comment, so that the regexp engine runs
       patterns without the comment lookahead, drops comments by glob, checks
       every number list in one match and counts the rows of every table that
       fits its first template shape at once. A table that does not goes
       through the check as before, so every refusal and message is kept.
       The read takes 52% of the instructions it took. The ratio is now the
       median of the ratios of paired runs, seven of each reader, as the
       shared machine moved single times by half either way.
     - tests/liberty.test, whose cases read with the reader before the
       change too, among them a slash inside a bare word before and after
       the last comment, rows of 256 and 257 entries and two failing
       tables. The report Liberty round trip of tt_025C_1v80 gives the
       ratio from the survey run it names.
   * - machine paths in the round trip report
     - The report named the hdll and hs libraries by this machine's absolute
       paths.
     - A library of another kit is named under its root setting, as
       $PDK_ROOT/... or $FLOW_HOME/....
     - tests/survey.test others-found and survey-readback-lines
   * - tests that claimed a person's work
     - tests/activity.test and tests/adder.test said that expected values
       were worked out by a person.
     - Each such test now names its second computation: the stretches of
       the dump counted in its comment, or the table entry interpolated at
       the stage's slew and load.
     - tests/activity.test and tests/adder.test, sdf-interpolated and
       judge-stage-sum among them
   * - a capacitance line at zero
     - A mutation of ital::scale::summary that writes a rise capacitance
       whose line reaches exactly zero at the shift passed every test.
     - Tests at exactly zero, for rise and for fall, and one a step short of
       it.
     - tests/fit.test scale-capacitance-zero-rise, -zero-fall and
       -above-zero
   * - a side state at the training margin
     - A mutation of ital::train::states_within from ``<=`` to ``<`` passed
       every test.
     - A state exactly the margin below the slowest, and one 1/128 past it,
       each in both orders, in numbers that binary floating point holds
       exactly.
     - tests/fit.test within-margin and within-past-margin
   * - one off hour a year
     - A mutation of the NBTI model that detraps nothing below an hour of
       off time a year passed every test.
     - One off hour a year after 2000 h at 85 C lowers the charge and the
       shift by the detrapping law, evaluated apart in the test to 1e-9
       relative.
     - tests/nbti.test recovery-one-hour
   * - numbers that lost their format
     - Splitting ital::adder::report showed that Tcl's expr turned a
       formatted choice back into a plain number, so the report wrote an
       increase of +0.0400 ns as 0.04 and a ratio of 5.00 as 5.0. The fit
       report wrote an R² of 0.9970 as 0.997.
     - The formatted value is chosen with if, outside expr.
     - tests/adder.test report-increases and report-ratio, tests/fit.test
       report-shown

Repairs to the build's budget
-----------------------------

A clean clone ran ``bash .ci/run`` in 1593 s on eight cores at commit
6b8b2a0 while keeping 38% of them busy, and 2799 s on two at commit 9b7e060,
with the training over its ceiling at its fewest shifts. The further corners
and breakdown each add a build as large. Each row gives the failing case, the
fix and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 16 30 30 24

   * - item
     - failing case
     - fix
     - covered by
   * - a CI sample beside a release build
     - CI trained, scaled and signed off all eight cells at both aged
       corners, and the next parts would do so again at each further corner.
     - signoff/ital.toml judges the fresh tt library of the eight cells,
       signoff/aged.toml the aged tt corners of the five cells of its locked
       limits with the three planted faults, and signoff/release.toml every
       corner that ``make release`` builds, for the eight. ``make test``
       trains the five cells and runs the first two side by side. ``make
       release`` builds the eight in build/release with a point cache of its
       own, runs the third and fails when it fails. The aged tables of fa_1,
       mux2i_2 and nor4b_4 are judged only there.
     - The clean-clone CI run at commit d4edf9c, SIGNOFF PASS for
       signoff/ital.toml and SIGNOFF OPEN for signoff/aged.toml with the
       three faults caught. ``make release`` at commit d4edf9c, SIGNOFF OPEN
       with arcs 798 of 798 passed and only buf_8 at 150 mV open.
   * - one place for the cell lists
     - The make file, the package's defaults and the sign-off configurations
       each listed the cells.
     - make takes each list from the locked limits file that judges it,
       through ``bin/ital cells``, and a missing or garbled file stops make.
       A pending row that leaves a cell out names the configuration that
       judges it, and scale leaves a cell out that any configuration lists.
     - tests/command.test cells cases. tests/fit.test kept cases.
       tests/char.test rows-listed-any-configuration. tests/pending.test
       rule cases of one configuration's cell or corner under another.
   * - idle cores in the unit tests
     - The unit phase waited 253 s on liberty_roundtrip.test alone.
     - Its subset with planted faults is a file of its own,
       liberty_readback.test, and the round trip starts its two OpenSTA
       readbacks side by side.
     - In the clean-clone CI run on eight cores at commit d4edf9c,
       liberty_roundtrip.test took 156 s and liberty_readback.test 10 s,
       against 253 s for the one file at commit 290d6ae on six cores, and
       the unit phase 157 s.
   * - idle cores in the fault builds
     - sign-off gives each fault's build one thread, which nproc reports, so
       the build of shift_on_nmos trained a2bb2oi_1 with one job, for 321 s
       in the clean-clone CI run on six cores at commit 290d6ae.
     - The build takes its job count from the processors without that
       setting. Each fault still builds in a copy of its own.
     - The same build took 273 s on six cores at commit 5afbd98 and 235 s on
       eight at commit d4edf9c, as a single cell's passes give few decks at
       once.
   * - ceilings of each part
     - The budget row of the training stood on signoff/pending with no
       check that it was still true.
     - The characterisation report judges each part of the two-core ``make
       test`` against its ceiling, and fails once written where a part over
       its ceiling has no row giving its measured seconds, or a row stands
       for a part within its ceiling.
     - tests/report.test budget cases. The two-core ``make timed`` at commit
       3ca86a7 took 1924 s with every part within its ceiling, the training
       of the five cells 449 s against 600, so the row
       unbuilt:budget:training-shifts left signoff/pending.
   * - the library's points against a converged run
     - Only the two fixed samples were held to the converged run, yet under
       earlier settings library points had moved further than the samples
       suggested.
     - ``make bench`` runs every point of the cold build's library under the
       converged settings of the study too, reports the largest distance of
       each figure with where it lies, and fails after its report where one
       is beyond 0.1%.
     - tests/bench.test library-failures and library-distance-table. The
       report Deck benchmark, section Library figures against the converged
       run.
