Fresh characterisation
======================

This page describes the fresh characterisation as it is built today. You give
it a corner and a list of sky130_fd_sc_hd cells, and it writes a Liberty library
whose timing and pin capacitances all come from ITAL's own ngspice runs of the
cells' extracted netlists. The page Threshold shift describes how a point is
aged. The aged libraries come later. The ITAL architecture describes them, and
signoff/pending lists what they still need.

Design
------

The flow has six stages. Each stage reads and writes files under build/, so
you can rerun any stage alone and read every intermediate result with a text
editor.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - stage
     - command
     - what it does
   * - header
     - ``ital header``
     - reads the kit's Liberty for the corner and keeps the cell interfaces,
       the thresholds and the index grids
   * - extract
     - ``ital extract``
     - extracts each cell from the kit's layout with Magic and checks the
       netlist
   * - arcs
     - part of ``ital char``
     - finds the timing arcs and side states from each output's function
   * - decks and runs
     - ``ital char``, which calls make and ``ital run``
     - renders every point not yet cached into decks and runs one ngspice per
       deck
   * - tables and refinement
     - ``ital char``
     - builds the tables from the slowest side states, checks them between
       grid points and refines the grid where they miss
   * - library
     - ``ital write``
     - writes the library of the cells that passed

The stages leave these files.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - file under build/
     - holds
   * - header/CORNER.dict
     - the header dict of the corner
   * - extract/work/CELL/
     - Magic's own files for one cell, with its log
   * - extracted/CELL.spice
     - the checked netlist with its capacitors sorted
   * - CORNER/CELL.spice
     - a copy of that netlist, which sign-off simulates at the fresh corner
   * - decks/CELL.CORNER.PASS.CHUNK.sp and decks/jobs.mk
     - the decks of this run and the make file that runs them
   * - run/DECK/
     - the ngspice log of one deck and the record of its run
   * - points/HASH.txt
     - the cached result of one point
   * - char/CORNER/CELL.dict
     - the cell's status, reason, final grid, misses, tables and
       capacitances
   * - char/CORNER/CELL.csv
     - every state at every point of the final grid, with its result
   * - liberty/CORNER/ital_sky130_fd_sc_hd__CORNER.lib
     - the library
   * - liberty/CORNER/ital_sky130_fd_sc_hd__CORNER.split/
     - the same library split per cell, as the page Liberty tools describes

Running it
----------

``make`` runs the whole flow on the embedded default, which is the corner
tt_025C_1v80 with sky130_fd_sc_hd__buf_8 and sky130_fd_sc_hd__a2bb2oi_1. It
calls the stages in order, with the two stages of the page Threshold shift
after the extraction.

.. code-block:: sh

   bin/ital header
   bin/ital extract
   bin/ital char
   bin/ital write
   bin/ital shift
   bin/ital netlists

Each command takes the options below. Run ``bin/ital`` without arguments to
see them.

.. list-table::
   :header-rows: 1
   :widths: 16 44 20 20

   * - option
     - meaning
     - default
     - taken by
   * - ``-corner C``
     - the corner, one of the embedded corners
     - tt_025C_1v80
     - header, extract, char, write, report
   * - ``-cells LIST``
     - full cell names as one Tcl list
     - buf_8 and a2bb2oi_1
     - header, extract, char, write, report
   * - ``-jobs N``
     - how many ngspice runs go at once
     - ``ITAL_JOBS``, else the number of processors
     - char
   * - ``-kit K``
     - the kit folder under ``PDK_ROOT``
     - sky130A
     - header, extract, char

Through make you set the same things with ``CORNER``, ``CELLS`` and ``JOBS``.
``ITAL_BUILD`` moves the whole build folder, which the tests use to keep their
products apart.

A second run simulates only the points that have no cached result. A command
that fails prints ``ital:`` and the reason, and exits with status 1.

Header
------

``ital header`` reads the kit's Liberty for the corner and saves what the later
stages need. From the library it keeps the thresholds, the slew derate, the
units, the nominal and default operating conditions and the driver waveform.
From each cell it keeps the pins with their direction, function and related
supply pins, the pg_pins, the area and each output's index_1 and index_2. All
tables of one output must share one grid. No kit table, capacitance, power or
leakage number is kept.

The driver waveform must be a straight ramp from rail to rail over slew/0.6
times the slew derate, where 0.6 is the span of the slew thresholds. ITAL
checks every row of the kit's waveform against that ramp, because the decks
drive that ramp and nothing else.

Extraction
----------

``ital extract`` runs Magic in batch with the kit's magicrc, once a cell, in
build/extract/work/CELL. The script magic/extract.tcl loads the kit's layout and
runs these commands in order.

1. ``extract path`` to the work folder, so nothing is written into the kit
2. ``extract all``
3. ``ext2spice lvs``
4. ``ext2spice cthresh 0``
5. ``ext2spice``

``ext2spice lvs`` resets cthresh to infinity, so cthresh must follow it, or the
netlist comes out with no capacitors. The architecture ran a plain
``extract all``, which writes the .ext file next to the kit's layout. The
extraction now fails if such a file appears in the kit.

Magic writes its capacitors in a different order on each run. ITAL sorts them
and numbers them afresh, which keeps the netlist text, and with it the cache
key, the same from run to run.

The netlist must pass these checks before it is simulated.

* The subcircuit is named after the cell and its ports follow the kit's port
  order.
* Every device is a sky130_fd_pr model, with at least one pfet and one nfet.
* Every output and internal net carries a capacitor above zero.

The checked netlist goes to build/extracted/CELL.spice and its copy to
build/CORNER/CELL.spice. Sign-off simulates that copy, so ITAL and sign-off run
the very same netlist.

Arcs
----

The arcs come from the Liberty function of each output. NOT binds tightest,
then XOR, then AND, then OR, so ``A ^ B & C`` is ``(A ^ B) & C`` as OpenSTA
and Yosys read it.

For each output and each input its function uses, every assignment of the
other inputs under which the output follows the input is a side state. ITAL
simulates every side state of every input. States where the output follows the
input in the same direction form a positive_unate arc, and states where it
follows inversely form a negative_unate arc. An input with both kinds gets both
arcs, as the kit writes them. Inputs that the function does not use are held
low. A cell with two outputs is handled output by output, and the output that
is not measured carries the smallest load of its own grid.

Decks and runs
--------------

A deck is an ngspice control script rendered from the templates in decks/.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - template
     - holds
   * - decks/arc.sp
     - the deck header with the models, the netlist, the simulator options,
       the sources, the loads and the cell instance
   * - decks/arc_point.sp
     - one point, with its two input edges and its result line
   * - decks/arc_edge.sp
     - one input edge, with its window loop and its measurements
   * - decks/arc_window.sp and decks/arc_estimate.sp
     - the first window of a point
   * - decks/arc_record.sp
     - the slowest figures so far at each load, for the windows of later points
   * - decks/age.sp and decks/age_echo.sp
     - the alter of one PMOS's delvto and its echo, as the page Threshold
       shift describes

A deck holds whole arc and side-state groups of one cell and one pass, at most
400 points, so the model load is paid once a deck. The architecture sized
chunks by seconds of simulation. They are sized by a count now, as every other
limit of the flow is.

``ital char`` writes decks only for points without a result, and lists them in
build/decks/jobs.mk. It then runs ``make -f build/decks/jobs.mk -j N -k``. Each
rule calls ``ital run DECK``, which runs one ngspice in batch with one thread and
writes the log and a record of the run to build/run/DECK/. When the log passes
every check, the result of each point goes to build/points. At its start
``ital char`` clears build/decks and build/run, so they hold only the latest
run.

Input edges and the window
--------------------------

Each point runs two transients, one for the rising and one for the falling
input edge, and each starts from the DC operating point. The side inputs sit at
their state's levels throughout.

This is a change from the architecture, which ran one transient with both
edges. The second edge of such a transient starts from internal nodes that have
not come to rest. tests/timestep.test simulates a fixed sample, the four grid
corners and the centre of one side state of buf_8 A, a2bb2oi_1 A1_N and
a2bb2oi_1 B1, and runs it again with every window at least 40 ns. In a run of
that test against the two-edge deck, when its sample was still the two
diagonal corners and the centre, the long windows moved a2bb2oi_1 B1 to Y
cell_rise at the smallest slew and load by 3.6%. With each edge from its
operating point the same test moves no figure (0.000% in the run of make test
that reports/char_tt_025C_1v80.md names, which prints it).

Each input edge runs for its ramp and a window after it. At the window's end
the output must be within 0.1% of the swing of its final rail. Otherwise the
window doubles and the edge runs again, at most three times, and then the run
fails. Before the edge the output must sit at the expected rail, which checks
the arc's sense.

The first window is the input ramp plus twice the expected delay and five
times the expected slew, and at least 200 ps. The expectation comes from a
simulated neighbour of the last grid, the next heavier point. On the first grid
it comes from the slowest result so far at the same load, or at the next
lighter load scaled by the load ratio.

The architecture sized the window from the previous point and doubled it only
when a measurement failed. A measurement can succeed on an output that has not
settled, so the settling check took its place.

The window is not part of the cache key, because each edge starts from rest
and ends settled. The long-window run of tests/timestep.test requires every
delay and slew to stay within 0.5% of the sample as characterised.

Time step
---------

The largest time step is a tenth of the longer of the input ramp and the load
times 1 kOhm. The architecture capped the step at 5 ps or a tenth of the ramp,
whichever is smaller. Now ngspice's error control sets the step, and the cap
only keeps a long settling tail under a heavy load from costing thousands of
steps.

ngspice integrates with gear, trtol 0.15 and chgtol 1e-16. In a development
run of 39 points, every tenth point of an a2bb2oi_1 check deck, the default
tolerances left slews up to 0.8% off the same points run with a quarter of the
step, trtol 0.05 and reltol 1e-4, and these settings left them 0.3% off.
abstol is 1 nA, because at 1 pA and 100 pA the step collapsed at
the stop time on an input source's current. The stop time is rounded up to a
whole step for the same reason.

tests/timestep.test also halves the step on its fixed sample and requires
delays and slews to stay within the same bound.

Measurement
-----------

The input is the library's ramp. Delay runs from the input's 50% crossing to
the output's 50% crossing. Slew runs between the output's 20% and 80%
crossings and is divided by the slew derate. All thresholds and the derate
come from the header, and the tables hold the figures in the library's time
unit.

Input pin charge is the integral of the input source's current over the edge
and its settling. rise_capacitance and fall_capacitance are the mean, over the
pin's side states, of charge over swing at the first grid point, the smallest
slew and load. capacitance is their mean. max_capacitance of an output is the
largest index_2 of its final grid.

Cache
-----

Each point has one result in build/points/HASH.txt. HASH is the SHA-256 of
these parts.

* The cell's content key, made of the netlist's content, the content of every
  model file that the corner's .lib section loads, followed through its
  includes, and the rendered deck header.
* The digests of every template a deck is made from, other than the header.
* Every value substituted into them, which covers the pin, the side levels,
  the loads on all outputs, the ramp, the step, the thresholds, the
  measurements, the retries, the requested shift and the OFFSET of every aged
  PMOS.

These parts fix the rendered point text. Hashing the values instead of the
text is faster, because tcllib's SHA-256 runs in plain Tcl. Timed with Tcl's
time command on one a2bb2oi_1 point, whose rendered text is 3,658 bytes,
hashing the text took about 7.5 ms. A changed model file, netlist, template or
OFFSET therefore reruns exactly the points it touches. The architecture hashed the
template text and the point's own coordinates, which left out the output pin
and the values that the Tcl code computes into the stimulus, such as the step.
The page Design review, case 3 of the second review, gives the failing case.

A run fails on a non-zero exit, any ngspice error or failed measurement, an
aborted transient, an unsettled or wrong-level output, or a point without its
result. Nothing of a failed deck is cached and no default is written.

Tables and refinement
---------------------

Each delay table holds at every grid point the slowest side state, and each
slew table holds that state's slew.

After each grid pass ITAL simulates the interval checks. These are the
midpoint of every slew interval at every load, the midpoint of every load
interval at every slew, and every interval centre, each on the states that are
slowest at the surrounding grid points.

* A delay misses when bilinear interpolation is off the simulated slowest
  delay by more than both 2.5% and 1 ps, which is half of sign-off's arc bound
  of 5% or 2 ps.
* A slew misses when it lies outside the range of the simulated states' slews
  by as much, because side states trade places between grid points.

A missed slew or load midpoint adds that midpoint to its axis. A missed centre
with no missed midpoint beside it adds both. The new points go into the grid
of that output, which all its arcs share. ITAL allows at most three refinement
passes and 13 points an axis. A cell that still misses is left out of the
library with its worst miss.

The architecture checked only the interval centres. The midpoints on the grid
lines show which axis needs the point, so a centre adds points on both axes
only when neither edge beside it explains the miss.

build/char/CORNER/CELL.csv lists every side state at every point of the final
grid, with its delays, slews, input charge over swing and last window, all in
the library's units.

Library
-------

``ital write`` writes build/liberty/CORNER/ital_sky130_fd_sc_hd__CORNER.lib
through the project's one Liberty writer, then splits it per cell beside it.
The split fails if any file would pass the limit that the page Liberty tools
gives.

* The kit's header attributes, operating conditions and driver waveform are
  written back unchanged.
* There is one lu_table_template per grid size, and each table carries its own
  index_1 and index_2.
* Each cell has its area, pg_pins and pins. Input pins carry capacitance,
  rise_capacitance and fall_capacitance, and output pins carry
  max_capacitance.
* Each arc is a timing group with cell_rise, cell_fall, rise_transition and
  fall_transition.

The library has no internal or leakage power yet. signoff/pending lists both.

The decks never use reset or alterparam. Every point sets the delvto of each
PMOS, its own value on a fresh point, and the echo guard of the page Threshold
shift fails a run whose transients ran with any other value.

Failures and what you see
-------------------------

When a deck fails, ``ital run`` prints the deck's path, the problems it found
and the last 15 lines of its log in build/run/DECK/. The other decks of the
pass finish, then ``ital char`` stops and make stops. Nothing of the failed
deck is cached. The points of the decks that passed stay cached, so the next
run simulates only what failed.

When a cell still misses after refinement, ``ital char`` reports it as failed
and ``ital write`` leaves it out of the library, while the other cells are
written. Its reason, with the worst miss, is in build/char/CORNER/CELL.dict.
The cell then needs a row in signoff/pending, of the form
``ital:liberty:CELL/CORNER/present``, that gives the measured error.

A missing kit, an unset ``PDK_ROOT``, an unknown corner or cell, a driver
waveform that is not a ramp and a netlist that fails its check all stop the
stage with a message that names the file or the net.

Checks and their tests
----------------------

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - check
     - tested in
   * - the driver waveform is a straight ramp, and no kit table, capacitance,
       power or leakage number enters the header
     - tests/header.test
   * - extraction writes nothing into the kit
     - tests/extract.test, kit-1 and kit-14
   * - the netlist check refuses a wrong port order, a foreign model, a missing
       pfet or nfet and a bare output or internal net
     - tests/extract.test, check cases and kit-8
   * - cthresh set before ``ext2spice lvs`` gives a netlist with no capacitors,
       and the check names its nets
     - tests/extract.test, hazard-1 to hazard-3
   * - sorted capacitors make a second extraction the same text
     - tests/extract.test, sort-1 and kit-7
   * - function precedence, side states and senses
     - tests/arcs.test
   * - the cache key follows the model files, the netlist, the output pin, the
       other outputs' loads, the step rule, every template, the shift and its
       OFFSETs
     - tests/deck.test, key cases
   * - a cached point writes no deck, and a point listed twice runs once
     - tests/deck.test, write-cached and write-once
   * - a failed deck names itself and caches nothing
     - tests/run.test
   * - halving the step, a long window, a retried window and an unsettled
       output
     - tests/timestep.test
   * - bilinear interpolation and linear extrapolation
     - tests/table.test
   * - the interval check bounds, refinement and its limits, and the slowest
       state in either order
     - tests/char.test
   * - input capacitance, slew and delay of an ideal buffer, whose figures
       are known in closed form
     - tests/capacitance.test
   * - the library leaves out failed cells and holds no kit power or
       leakage number
     - tests/write.test
   * - every unbuilt part and missing cell or corner has its pending row
     - tests/pending.test

Results
-------

This page gives no characterisation figures. The report Characterisation at
tt_025C_1v80, which ``make timed`` writes to reports/, gives the grids, the
transients and their time, the side states and the agreement with the kit's
tables, each with the run that made it.
