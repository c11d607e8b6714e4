Liberty tools
=============

This page describes how ITAL reads, writes and rearranges Liberty files, and
how it proves that a library survives that unchanged. Every library ITAL
writes goes through the one writer described here.

Design
------

tcl/liberty/liberty.tcl parses a file into a tree of groups. Each group keeps its
type, its names, its statements and its subgroups, all in file order. A
statement is a simple attribute, a complex attribute or a define. Where a
statement follows a subgroup, as the kit writes fa_1's area after its
leakage_power groups, the group also keeps the count of statements before
each subgroup, so the writer puts every statement back where it was read.
Every value is kept as the text it was read as, so nothing is rounded on the
way in, and a library you rewrite differs from its source only in layout and
number form. The tokenizer takes the whole file in one ``regexp -all -inline``
pass, because a character loop in Tcl is too slow for a whole corner of the kit.

The reader takes what OpenSTA and Yosys take in the kit's libraries.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - input
     - what the reader does
   * - a bus or bit-range name without quotes, such as ``pin(din0[31:0])``
     - reads it as one name and writes it back as read
   * - a simple attribute whose line ends without its ``;``
     - reads it, prints a warning with the count of such lines and the first
       line number, and writes the ``;``
   * - a ``;`` missing anywhere else, such as between two attributes on one
       line or after a complex attribute
     - fails with the file and line
   * - an entry of values, index_1, index_2 or index_3 that is not a number
     - fails with the file, the line and the entry, so nothing is written
   * - a table that names a template the library does not define, or no
       template
     - fails with the file and the line of the table, as OpenSTA warns of it
   * - a table whose values do not fit its template, such as a row of two
       entries where index_2 has three points
     - fails with the file, the line of the row and the axis it misses
   * - a string that does not close on its line
     - fails at the line where the string opens, and says whether the file
       or only the line ends inside it
   * - a file whose name ends in ``.gz``
     - reads it through gunzip, and fails on a file that is cut or not
       compressed with gzip
   * - a cell named twice
     - fails with the lines of both cells, whether or not their content
       differs
   * - a stray character after a comment, as in the kit's pwrdetv2 IO
       libraries
     - fails with the file and line, as OpenSTA and Yosys do

A table is a group that holds a values statement and names a template
defined in the library, or the built-in ``scalar``. The template's
variables give its axes. An axis takes its points from the table's own
index statement, or else from the template's, and has none where neither
gives one. As OpenSTA reads it, a table holds a row of values for each point
of every axis but the last, and each row an entry for each point of the last
axis. So a cell_rise on a template of input_net_transition and
total_output_net_capacitance, with 7 points on each index, holds 7 rows of
7 entries. A template name defined twice, once for delays and once for
power, fits a table that fits either.

The writer has two number forms and two layouts.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - option
     - what it writes
   * - ``-numbers keep``
     - every value as it was read
   * - ``-numbers shortest``
     - numbers in their shortest exact decimal form, as the next section
       describes
   * - ``-layout indented``
     - two spaces a level, and each row of a values table on a line of its
       own
   * - ``-layout compact``
     - each statement on one line, with no indent

``ital liberty write`` and ``ital write`` use ``keep`` and ``indented``.
The split uses ``shortest`` and ``compact``.

The shortest exact form
-----------------------

The shortest form rewrites the decimal text of a number and never its value.
Padding zeros and a leading plus go, and of plain and exponent notation the
shorter is kept, the plain one on a tie. So 0.0100000000 becomes 0.01,
0.0005000000 becomes 5e-4 and 123000000 becomes 1.23e8. The work is done on
the digits as text, so a number with more digits than a double holds keeps
all of them.

The writer applies the form to bare numbers anywhere and to the quoted number
lists of index_1, index_2, index_3 and values, joined by commas with no
spaces. A quoted value elsewhere, such as a ``when`` string, is left as it is,
because it may be a name.

Commands
--------

You run each command as ``bin/ital liberty VERB``.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - command
     - action
   * - ``read FILE``
     - parses the file and prints its library name and counts, or the file,
       line and token of the first syntax error
   * - ``write ?-numbers F? ?-layout L? IN OUT``
     - rewrites a library
   * - ``subset -cells LIST IN OUT``
     - keeps the header and the named cells in library order. A name that is
       not in the library fails.
   * - ``merge OUT IN...``
     - keeps the first input's header statements, in their places among its
       groups, and takes the groups of every input, header groups before
       cells. A cell or header group
       defined twice, in one input or in two, must have equal content, or the
       merge fails and names it. The inputs must agree on units, nominal
       conditions, thresholds and slew derate, and a merge that fails names
       every one of these statements that differs.
   * - ``edit IN OUT -set PATH VALUE``
     - sets simple attributes. PATH is type and name pairs down to a group,
       then the attribute, for example
       ``cell/sky130_fd_sc_hd__inv_1/pin/A/capacitance``. The attribute must
       exist already. A quoted value stays quoted, and an attribute that holds
       a number takes only a number.
   * - ``split ?-numbers F? IN DIR``
     - writes DIR/header.lib, one file per cell in DIR/cells/ and
       DIR/cells.list, each file at most 50,000 bytes
   * - ``join DIR OUT``
     - joins a split folder into one library and parses it
   * - ``compare A B``
     - compares two libraries group by group, statement by statement and
       value by value, and fails on any difference

Two libraries compare equal when every group, every statement and every
value agrees, statements in order and subgroups in order. Where statements
stand among subgroups is not compared, because OpenSTA reads both orders
alike. Numbers agree when their exact decimal values do, so 0.0100000000
equals 0.01 and 0.5 differs from 0.50000000000000000001.

Split and join
--------------

The split writes the header, everything in the library before its first
cell, to header.lib, and each cell to cells/CELL.lib. A library statement or
group that follows a cell is written after that cell in its file, so the join
keeps it in place. In the compact layout with the
shortest numbers the largest cell of the kit's tt corner fits. A cell that is
still over the limit is cut into ordered parts, CELL.lib, CELL.1.lib and so
on. The cuts fall between groups, at pin groups where a pin fits whole, and
deeper only where a single pin is over the limit. Nothing is truncated. A
single statement block over the limit fails the split, naming its cell.

cells.list names the cell files in library order. The Makefile's pattern rule
joins a folder LIB.split into LIB.lib:

.. code-block:: sh

   bin/ital liberty split build/x/lib.lib build/x/lib.split
   make build/x/lib.lib

The join takes header.lib without its closing brace, then every listed file
in order, then the brace. A missing part, a header without its brace or a
listed name that is not a cell file fails the join.

``ital write`` splits the fresh library per cell beside it, so every build
shows that its files keep to the limit.

The driver waveform
-------------------

The fresh library that ``ital write`` produces describes the input ramp ITAL
drove its cells with, and holds no table of the kit's. For a library slew S,
the ramp runs from rail to rail in S times slew_derate_from_library, divided
by the fraction of the swing between the lower and upper slew thresholds of
its edge. At thresholds of 20 and 80 percent and a derate of 1, a slew of
1.5 ns is a ramp of 2.5 ns. The waveform ital_ramp, under the template
ital_driver_ramp, gives the times at which the ramp reaches the normalized
voltages 0, 0.5 and 1 for the smallest and largest slew of the library's
tables, which is all a straight ramp needs. When the rise and fall thresholds
differ, the cells name ital_ramp_rise and ital_ramp_fall instead. A header
dict that still holds the kit's waveform fails the write, and you rebuild it
with ``bin/ital header``.

The round trip
--------------

``bin/ital roundtrip -corner tt_025C_1v80`` reads the kit's corner, writes
it, splits it, joins it with make and reads it again. Then two compares must
find nothing.

* The tree compare finds every group, statement and value of the kit's file
  equal in the joined file.
* OpenSTA reads the kit's file and the joined file back, and the two
  readbacks must be equal line by line.

``bin/ital roundtrip -lib FILE`` takes any library through the same steps,
in a folder of its own under build/roundtrip/lib. You give either
``-corner`` or ``-lib``, and ``-report FILE`` writes the report of either.
The round trip prints the tree compare's result before the readback starts,
so you see it even when the readback fails.

The readback is needed because ``sta::write_liberty`` rounds values and
leaves power out, so a copy through it would pass a round trip that swaps
rise and fall capacitance or power. tcl/liberty/readback.tcl writes a netlist with
one instance of each cell, every pin on a port of its own, and a plan that
sta/readback.tcl carries out in OpenSTA. Every figure is printed with 10
digits.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - section
     - what OpenSTA reads back
   * - properties
     - each library cell's area and flags, and each library pin's direction,
       function, three-state enable and capacitance, the smallest and largest
       at full precision
   * - arcs
     - every timing arc OpenSTA built, from pin, to pin and role
   * - limits
     - max_transition and max_capacitance, with every pin driven far past
       them
   * - power
     - internal, switching and leakage power of each instance under a fixed
       activity, duty, rise slew, fall slew and load for every port. Rise and
       fall slews differ, so a swap of rise_power and fall_power changes the
       sum, and the duties differ, so every leakage state has its own weight.
   * - tables
     - every timing table at every point of its grid with ``report_dcalc``,
       and every power table at every point of its grid with
       ``report_power``
   * - capacitance
     - rise and fall capacitance of every input pin, as the rise and fall
       slews of a 1 kOhm drive

To put every table at every grid point, the plan packs the points of each
cell into rounds. In one round each port has one input slew or one load.
Cells share no port, so round k of every cell runs in the same OpenSTA round.
The report Liberty round trip of tt_025C_1v80 gives how many points and
rounds that takes on the kit's corner.

A table is a group that holds a values statement, index statements at most,
and no subgroup. A timing or internal_power group may hold other groups, such
as the kit's ccsn_first_stage CCS noise models, which OpenSTA does not read.
The plan reads none of them and counts them by type and reason, and the
report names them.

A bus becomes a vector port of the netlist, its range taken from the bus
type's bit_from, bit_to, bit_width and downto, and each bit is read back on
its own. A pin group of a bus may name the bus, one bit or a range of bits, and
a timing group inside it is read on every bit it covers. An inout pin becomes
an inout port. OpenSTA adds an inout pin's own capacitance to its load and
reads its tables off the grid, so those points are read back and compared but
counted apart.

A timing or internal_power group names the pins it relates to with
related_pin or related_bus_pins, and the plan reads both as OpenSTA does.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - statement
     - arcs the plan probes
   * - ``related_pin``
     - from each named pin. A related bus pairs bit by bit with a bus of its
       width, and gives every bit to a single pin.
   * - ``related_bus_pins``
     - from every bit of each named bus to every bit of the group's own pin.
       The muxb16to1 cells of sky130_fd_sc_hdll name their inputs this way,
       and OpenSTA builds 48 arcs in each, from D[15] to Z first.
   * - neither
     - from the group's own pin, for an internal_power group. A timing group
       that names neither fails the plan, and so does a group that names both.

The arcs section lists every timing arc that OpenSTA built, and the readback
fails on an arc that no probe reads. A width or period arc that an attribute
such as min_pulse_width_high gives has no table, and an arc of an internal pin
has no port, so these two need no probe.

Every IO library of the kit sets default_fanout_load to 0, which OpenSTA
reads with warning 1171. The plan lists that warning as accepted for such a
library. Any other warning from OpenSTA fails the readback, and so does a
timing table for which OpenSTA finds no arc.

A table variable other than input_net_transition, related_pin_transition,
constrained_pin_transition, input_transition_time and
total_output_net_capacitance fails the plan, and so does a cell with a bundle.
Tables of pins that have no port, such as internal pins, are counted and
named in the report.

A readback is many times the size of its library, as it gives every table
at every point of its grid. ITAL therefore scans each readback and compares
the two a chunk of lines at a time, 4 MiB from each file a read, so the
memory this takes does not grow with the library. Runs of lines that agree
are compared whole, and a run that differs line by line. The library's tree
is freed before OpenSTA starts, so the trees of the tree compare set the
round trip's peak.

Bench
-----

``make bench`` runs ``bin/ital survey``. It makes the round trip of the
kit's tt corner and then times ITAL's reader and OpenSTA's read_liberty on
the kit's file, seven times each, alternately and in fresh processes. Each
ITAL read and the OpenSTA read after it make a pair, and the ratio is the
median of the seven ratios of the pairs, because the load of a shared machine
moves a single time by up to half either way and a pair sees much the same
load. The architecture bounds the ratio at 20, and the bench fails above it.
Time is measured only here and never in a test, because the machines are
shared.

The survey then reads every library under the kit's libs.ref, writes it with
its numbers as read, reads it again and compares the two trees. Libraries run
in batches in child processes, which make runs two at a time as it runs the
decks, so that memory stays bounded.
Four more libraries make the whole round trip with the OpenSTA readback. They
are the ss_n40C_1v60_ccsnoise corner, the first SRAM macro library, the first
IO library with lines that end without ``;`` and the tt GPIO pad library
gpiov2, which has inout and three-state pins.

Two libraries of other kits on the machine make the same round trip, each in
a child process of its own. They start first, as they take the longest.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - library
     - where the survey finds it
   * - sky130_fd_sc_hdll at tt, whose mux cells name related_bus_pins
     - sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz under
       ``PDK_ROOT``, read through gunzip
   * - sky130_fd_sc_hs at tt, a library of 72 MB
     - platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib under
       ``FLOW_HOME``

A library whose variable is not set or whose file is missing fails its row,
and with it ``make bench``. Every readback row gives the child's time, the
peak memory of its own process and that of OpenSTA's larger readback.

The report Liberty round trip of tt_025C_1v80 and every library of the kit
gives the round trip's counts, the largest split file, the cells cut into
parts, the read times and the peak memory, a row for each readback, then a
row for every library of the survey that did not compare equal, with its
result or the reader's message where it refused the library. The same run
writes every library with its result and counts to
build/reports/liberty_survey.csv. A refusal is written down and is no failure
of the bench. A library that reads but differs after the round trip, a library
that could not be surveyed and a readback that differs or cannot run each
fail ``make bench`` once the report is written.

Tests
-----

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - file
     - what it covers
   * - tests/liberty.test
     - the parser, bus and bit-range names, lines that end without ``;``,
       table entries that are not numbers, tables against their templates
       with a row or an entry just past each size, cells named twice, garbled
       inputs with their lines, a string open at the end of the file,
       compressed files, the shortest form, the writer's forms, the order of
       statements among subgroups, compare, subset, merge and edit
   * - tests/liberty_split.test
     - a cell of exactly 50,000 bytes is one file and one byte more is cut
       into parts, a pin of exactly 50,000 bytes stays whole, library items
       after a cell stay after it, the kit's mux4_1 with its numbers as read becomes parts,
       the kit's fa_1 padded to both sides of the limit, the join's failures
       and the make rule
   * - tests/readback.test
     - the plan and its rounds, figures read back at grid points against the
       table entries, rise and fall capacitance against their attributes, and
       the compare, also in chunks of a few bytes. Small libraries of the
       project's own cover CCS noise groups, buses with their types, bits and
       ranges, related_bus_pins to a pin and to a bus, an arc that no probe
       reads, an inout pad and the accepted warning.
   * - tests/liberty_kit.test
     - the kit's files read at test time and never committed. An SRAM macro
       library with bus pins, an IO library whose lines end without ``;``,
       an ordinary IO library, a two-cell subset of the
       ss_n40C_1v60_ccsnoise corner and the three muxb16to1 cells that
       ``liberty subset`` takes out of the compressed sky130_fd_sc_hdll tt
       corner are each read, written, compared equal and read back through
       OpenSTA with no difference.
   * - tests/roundtrip_lib.test
     - ``roundtrip -lib`` on a small library, its folder and report, two
       files of one name kept apart, a missing and a refused library, a
       planted difference that the check catches, a library with
       related_bus_pins, and a readback that fails after the tree compare's
       result
   * - tests/survey.test
     - the survey's batches, its child processes and their garbled or
       missing output, the choice of libraries to read back, libraries of
       other kits found or missing, its totals and report rows with times and
       peaks, on small libraries of the test's own
   * - tests/command.test
     - every command and liberty verb of bin/ital's table with a missing
       word, a leftover word and an unknown option, and verbs run end to end
   * - tests/liberty_roundtrip.test
     - the whole round trip of the kit's tt corner, with its two OpenSTA
       readbacks side by side, the written corner holding the kit's tokens in
       the kit's order, and OpenSTA and Yosys reading the joined corner with
       no warning
   * - tests/liberty_readback.test
     - swapped rise and fall capacitance, swapped rise and fall power, a
       changed delay entry and a changed leakage value in a subset of the
       kit's corner, each caught by the readback, and OpenSTA and Yosys
       reading the committed sample with no warning
