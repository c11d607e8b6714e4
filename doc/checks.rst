Mapping and error histograms
============================

This page describes two checks that ITAL runs on every library it writes,
after sign-off has judged it. The mapping check shows that Yosys and OpenSTA
can use the library on a real design. The error histograms show how far the
library's tables lie from ngspice and from the kit's tables, sorted by class
of arcs. ``make test`` runs both.

Design
------

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - check
     - command
     - what it does
   * - mapping
     - ``ital map``, ``make mapping``
     - maps tests/cases/adder4.v, a 4-bit ripple-carry adder, to every library
       under build/liberty with Yosys and ABC, proves the mapped netlist equal
       to the design and times it with OpenSTA
   * - error histograms
     - ``ital histograms``, ``make histograms``
     - reads signoff's report and its comparison with the kit's tables and
       writes a report and an SVG of the errors by class of arcs

Mapping the adder
-----------------

``ital map`` finds every library that ITAL wrote under build/liberty, or
takes the one you give with ``-lib FILE``, and runs these steps on each. All
scripts, logs and outputs of a library go to build/mapping/LIBRARY/, so you
can read a failure there.

1. ITAL reads the library and checks that ABC can map to it. ABC needs an
   inverter, a buffer and a two-input AND, NAND, OR or NOR gate. A library
   without one of them fails before Yosys runs, with a message that names what
   is missing. A cell with more than one output, such as fa_1, is left out of
   ABC's choice, and the step says so.
2. Yosys synthesises the design without ABC, maps it with one ``abc -liberty``
   run on the script yosys/combinational.abc and checks it. Every cell of the
   mapped netlist must be a cell of the library.
3. Yosys reads the library again with the cells' functions and proves every
   output of the mapped netlist equal to the design with ``equiv_make``,
   ``equiv_simple`` and ``equiv_status``.
4. OpenSTA reads the library and the mapped netlist, links the design and
   reports the longest path under a virtual clock, with no input transition
   and no output load.

The step prints the cells it used and a result line with the cell count, the
longest path and the proof, for example ``adder4 on
ital_sky130_fd_sc_hd__tt_025C_1v80: 36 cells, longest path ... ns, equivalence
proved``.

The step fails when any of these holds, and it tries every library before it
fails, naming each one that failed.

* No library was found, or a library or the design is missing.
* ABC cannot map to the library.
* Any line of a Yosys log, ABC's lines among them, holds a warning.
* The mapped netlist holds a cell that is not in the library, or no cell.
* The proof compares no signal or leaves any signal unproven.
* OpenSTA prints a warning or an error.

Yosys keeps the library it converts for ABC in a cache under TMPDIR, keyed by
path and modification time, and reuses a stale conversion when a library
changes but keeps its modification time. Each run therefore gets a fresh
temporary folder.

Error histograms
----------------

``ital histograms -corner CORNER -config signoff/NAME.toml`` reads three
files of the last sign-off run of that configuration, by default
signoff/ital.toml.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - input
     - what it gives
   * - build/signoff/NAME/report.json
     - table_ps and ngspice_ps of every delay and slew item of the arcs check
   * - build/signoff/NAME/models/reference.CORNER.csv
     - ITAL's value and the kit's at every point that the reference check
       compared
   * - the library that signoff/NAME.toml names for the corner
     - the timing sense of each arc, which neither of the other files gives

The library must be the one sign-off read, so the command compares its
SHA-256 with the digest in report.json and fails when they differ. signoff
names the two timing groups of a both-sense arc with ``~pos`` and ``~neg``.
The reference file does not, so a row of such an arc goes to the group whose
table holds its value at its grid point.

A class of arcs is one quantity (delay or slew), one output edge (rise or
fall) and one timing sense (positive_unate or negative_unate). For each class
and each source, ngspice or the kit, the report gives the count, the median,
the signed median, the 90th percentile, the worst error with the cell, arc,
table and point where it lies, and the counts in fixed bins of absolute error
of 0 to 1, 1 to 2, 2 to 5, 5 to 10, 10 to 25 and over 25%. It then gives the
kit median of each cell, over all rows and for each output edge. The report
states how each error is measured.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - option
     - meaning
   * - ``-config FILE``
     - the sign-off configuration whose run and corner libraries are read,
       by default signoff/ital.toml
   * - ``-report FILE``
     - the report, by default reports/errors_CORNER.md. The SVG goes beside it
       with the extension .svg.
   * - ``-json FILE``, ``-csv FILE``
     - other sign-off files than the defaults above
   * - ``-run TEXT``
     - the run that made the inputs, printed at the top of the report

gnuplot draws the SVG from a data file in build/histograms/. A missing
gnuplot fails the command. So does a missing file or section, an item or row
that cannot be read, and an arc or cell that the library does not have.

``make test`` writes the reports of signoff/ital.toml and signoff/aged.toml
to build/reports/, so a test run leaves reports/ alone. ``make release``
writes reports/errors_CORNER.md and its SVG for every corner from its run of
signoff/release.toml, naming the commit.
