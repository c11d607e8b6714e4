Fresh characterisation
======================

This page is your guide to the fresh characterisation. You give ITAL a corner
and a list of sky130_fd_sc_hd cells, and it writes a Liberty library whose
timing and pin capacitances all come from ITAL's own ngspice runs of the
cells' extracted netlists. The page Threshold shift describes how a point is
aged. The aged libraries come later. The ITAL architecture describes them,
and signoff/pending lists what they still need. The page Design review keeps
the record of how this flow came to differ from the plan.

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

A point is one side state of one arc at one input slew and one output load,
at one requested threshold shift. The fresh flow runs every point at no
shift. ITAL simulates each point that has no result yet and keeps its delays
and slews in a cache. The tables take the slowest side state at every grid
point. ITAL then simulates points between the grid points, adds grid points
where the tables miss them and runs another pass, until every cell either
passes or is left out. No number of the kit's timing, capacitance, power or
leakage tables enters the library.

Running a characterisation
--------------------------

``make`` runs the whole flow on the embedded default, which is the corner
tt_025C_1v80 with sky130_fd_sc_hd__buf_8 and sky130_fd_sc_hd__a2bb2oi_1. It
also extracts the other cells of the eight and runs the stages of the page
Threshold shift. You can run the fresh stages yourself, in this order.

.. code-block:: sh

   bin/ital header
   bin/ital extract
   bin/ital char
   bin/ital write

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
   * - ``-out FILE``
     - the report to write
     - none
     - report

Through make you set the same things with ``CORNER``, ``CELLS`` and
``JOBS``, for example ``make char CELLS=sky130_fd_sc_hd__buf_8``.
``ITAL_BUILD`` moves the whole build folder, which the tests use to keep
their products apart.

While it runs, ``ital char`` prints the points and decks of each pass, then
each cell's interval misses and status after the pass, and at the end each
cell's final status with its reason. A second run simulates only the points
that have no cached result, and keeps the whole stage when nothing it reads
has changed, as the section Cache and keys describes. A command that fails prints ``ital:`` and the
reason, and exits with status 1.

What you get
------------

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
   * - decks/CELL.CORNER.PASS.CHUNK.DIGEST.sp and decks/jobs.mk
     - the decks of this run and the make file that runs them. DIGEST is
       taken from the deck's point hashes.
   * - run/DECK/
     - the ngspice log of one deck, the hashes of its points and the record
       of its run
   * - points/HASH.txt
     - the cached result of one point
   * - char/CORNER/CELL.dict
     - the cell's status, reason, final grid, misses, tables and
       capacitances
   * - char/CORNER/CELL.csv
     - every side state at every point of the final grid, with its result
   * - liberty/CORNER/ital_sky130_fd_sc_hd__CORNER.lib
     - the library
   * - liberty/CORNER/ital_sky130_fd_sc_hd__CORNER.split/
     - the same library split per cell, as the page Liberty tools describes

``ital char`` clears build/decks when it starts, so it holds only the latest
run. It keeps build/run, because the report counts the runs behind every
cached point, and it saves the sum of those records with each cell. The CSV
gives, for each side state at each point, the
delays, the slews, the input charge over swing, the last window and the
number of tries, all in the library's units.

``ital write`` writes the library through the project's one Liberty writer
and splits it per cell beside it. The split fails if any file would pass the
limit that the page Liberty tools gives.

* The kit's units, thresholds, nominal values and operating conditions are
  written back unchanged.
* default_max_transition is the largest slew of the written tables.
* The driver waveform is ITAL's own ramp under its own template
  ital_driver_ramp, as the page Liberty tools describes. Every cell names it
  with driver_waveform_rise and driver_waveform_fall.
* There is one lu_table_template per grid size, and each table carries its own
  index_1 and index_2.
* Each cell has its area, pg_pins and pins. Input pins carry capacitance,
  rise_capacitance and fall_capacitance, and output pins carry
  max_capacitance.
* Each arc is a timing group with cell_rise, cell_fall, rise_transition and
  fall_transition.

The library has no internal or leakage power yet. signoff/pending lists both.

Header and extraction
---------------------

``ital header`` reads the kit's Liberty for the corner and saves what the later
stages need. From the library it keeps the thresholds, the slew derate, the
units and the nominal and default operating conditions. It leaves out every
limit and every table. From each cell it keeps the pins with their direction, function and related
supply pins, the pg_pins, the area and each output's index_1 and index_2. All
tables of one output must share one grid.

The driver waveform must be a straight ramp from rail to rail over slew/0.6
times the slew derate, where 0.6 is the span of the slew thresholds. ITAL
checks every row of the kit's waveform against that ramp, because the decks
drive that ramp and nothing else. The kit's waveform is checked and never
written.

``ital extract`` runs Magic in batch with the kit's magicrc, once a cell, in
build/extract/work/CELL. The script magic/extract.tcl loads the kit's layout and
runs these commands in order.

1. ``extract path`` to the work folder, so nothing is written into the kit
2. ``extract all``
3. ``ext2spice lvs``
4. ``ext2spice cthresh 0``
5. ``ext2spice``

``ext2spice lvs`` resets cthresh to infinity, so cthresh must follow it, or the
netlist comes out with no capacitors. Magic writes its capacitors in a
different order on each run, so ITAL sorts them and numbers them afresh. That
keeps the netlist text, and with it the cache key, the same from run to run.

The netlist must pass these checks before it is simulated.

* The subcircuit is named after the cell and its ports follow the kit's port
  order.
* Every device is a sky130_fd_pr model, with at least one pfet and one nfet.
* Every output and internal net carries a capacitor above zero.

The checked netlist goes to build/extracted/CELL.spice and its copy to
build/CORNER/CELL.spice. Sign-off simulates that copy, so ITAL and sign-off run
the very same netlist.

Arcs and side states
--------------------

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

Simulating a point
------------------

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

``ital char`` writes decks only for points without a result and lists them in
build/decks/jobs.mk. Loading the kit's models costs as much as many points,
as the report Deck benchmark measures, so a deck holds many points of one cell
and one pass. ITAL splits each cell's points of a pass into the fewest decks
that hold at most 500 points each, give or take part of a row. In the deck
size sweep of the report Deck benchmark the seconds a point fall as the model
load's share of a deck falls by more than half from 120 to 500 points, and a
pass of the eight cells still gives each of eight jobs a deck, one a cell. The
split depends on the points
alone and not on the number of jobs, so the library comes out the same on any
machine. A deck takes whole
rows, one slew of one arc and side state at every load, so that each load's
first window can come from a lighter load of the same deck. Where a point
lands changes its first window only, and tests/chunk.test requires a point run
alone to agree with the same point in a deck of 49 within the settling bound of
0.1%. It then runs
``make -f build/decks/jobs.mk -j N -k``. Each rule calls ``ital run DECK``,
which runs one ngspice in batch with one thread and writes the log and a
record of the run to build/run/DECK/. When the log passes every check, the
result of each point goes to build/points.

Each point runs two transients, one for the rising and one for the falling
input edge, and each starts from the DC operating point. The side inputs sit
at their state's levels throughout. Before every transient the deck sets the
delvto of each PMOS, to its own netlist value on a fresh point. The decks
never use reset or alterparam, and the echo guard of the page Threshold shift
fails a run whose transients ran with any other value.

Each input edge runs for its ramp and a window after it. The first window is
the input ramp plus twice the expected delay and five times the expected slew,
and at least 200 ps. The expectation comes from a simulated neighbour of the
last grid, the next heavier point. On the first grid it comes from the slowest
result so far at the same load, or at the next lighter load scaled by the load
ratio. At the window's end the output must be within 0.1% of the swing of its
final rail. The section Window retries says what happens when it is not.

ngspice keeps the plot of every transient it has run, and each later command
slows as the plots pile up. The decks therefore run ``destroy all`` before
every transient, after the figures of the last one are copied into the
constants plot, and a ``.save`` line keeps only the vectors that the
measurements read, which are the voltages of the pins and the currents of the
input sources. Both leave every printed figure identical, which
tests/chunk.test checks on a deck of 49 points, and ``make bench`` measures
what they save in the report Deck benchmark.

ngspice integrates with gear, trtol 0.05, chgtol 1e-16 and abstol 1 nA, and
ngspice's default reltol of 1e-3. The largest time step is the longer of the
input ramp and the load times 1 kOhm, and the print step a tenth of it. Each
stop time is rounded up to a whole print step, because an arbitrary stop time
can abort the transient with a time step too small. The settings come from the
settings study of the report Deck benchmark, which runs a sample of inv_1,
nand2_1, a2bb2oi_1 and buf_8 arcs at the fastest and slowest ramps and the
lightest and heaviest loads under several settings and against a converged
run. The former settings were trtol 0.15 and a step cap of a tenth of that
time. Lifting the cap tenfold alone cuts the sample's iterations by almost two
thirds and leaves its worst error where it was, as the settled tails under the
cap cost most of the steps. The chosen settings spend part of that saving on a
tighter trtol. Settings that meet 0.1% on the whole
sample take more iterations than the former ones on the library's grids, so
ITAL keeps the cheaper settings and lists the miss. Each deck ends with
ngspice's counts of iterations, time points and rejected time points, which
the run record keeps.

tests/timestep.test shows how much the settings and the window matter. It
takes the study's sample, every side state of its arcs at the four grid corners
and the centre, and runs it again with the study's tightest settings, trtol
0.01, reltol 1e-6 and an eighth of the former step cap. Every delay and slew
must be within 0.1% of that converged run, or the miss must stand in
signoff/pending under miss:timestep and the name of the case, which it does
today. It also runs the sample with every
window at least 40 ns and requires every figure to stay within 0.5%. It prints
the largest difference of each run.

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
largest load of its tables, which refinement never extends.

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
with no missed midpoint beside it adds the midpoint of the axis whose two
midpoints beside it err more, on average, and of both axes when they err
alike. Bilinear interpolation is exact for the product of slew and load, so a
centre's error is about the sum of the two axes' bends, and the midpoints
measure each bend alone. The new points go only into the grid of
the table that missed, so a cell_fall that misses at light loads gains load
points while the arc's other tables and the cell's other arcs keep theirs.
Each table writes its own index_1 and index_2, as Liberty allows. One
transient gives all four figures of a point, so an arc simulates the union of
its tables' points, and the next pass simulates only the new ones. ITAL
allows at most three refinement passes and 16 points on each axis of a table.
Liberty and OpenSTA set no bound on a table's size, so the point limit only
bounds the cost of a table that keeps missing, at 256 grid points, about five
times the kit's 49. The largest table of the eight cells is inv_1's cell_fall,
whose delay crosses zero at the slowest slews and lightest loads. It needs 15
load points, as the report Characterisation at tt_025C_1v80 shows.

Reading the report
------------------

This page gives no characterisation figures. The report Characterisation at
tt_025C_1v80 in reports/ gives them, with the run that made them. ``make
report`` writes it from the build and sign-off's report, so you run it after
``make signoff``. ``make timed`` deletes build/, times ``make test`` on two
cores from that cold start and then writes the report, so only that run gives
a wall time.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - section
     - what it tells you
   * - Run
     - the command, commit and date of the run, its wall time and its exit
       status, or the commit alone when the build has no timed run, and the
       wall time of .ci/run when build/timing/ci.txt holds one
   * - Cells
     - for each cell its status, the sizes of its tables with the count
       refined beyond the kit's grid, side states, points, passes,
       refinements, transients, mean seconds a transient and model loads
   * - Side states
     - for each arc its side states and how many of its table entries have
       another state within 1% of the slowest
   * - Agreement with the kit
     - sign-off's median error of every delay and slew against the kit's
       tables, with its bound, and the same median for each cell and each
       output edge, absolute and signed

.ci/run writes build/timing/ci.txt in the clone it runs in. To report that
time, copy the file into your build/timing before ``make report``.

Points count every side state at every point of an arc's tables, once for a
point that several of its tables share. Transients
count the ngspice runs behind the points of the last characterisation, two a
point plus any window retries, over the grid and the interval checks. They come
from the run records in build/run, which ``ital char`` keeps, so a fully cached
build reports the runs that made its points. The mean time leaves out the
model loads, one a deck.

Window retries
--------------

When the output has not come within its settling bound at the window's end,
the window doubles and the edge runs again, at most three times. A retried
edge gives the figures that a long enough first window would have given, which
tests/timestep.test window-retry checks, and the CSV shows its last window and
its tries. After the last doubling the run fails and the log
holds a line ``ital: unsettled`` with the point's hash, the input edge, the
last window and the output voltage.

Before each edge the output must also sit at the rail that the arc's sense
expects. If it does not, the log holds a line ``ital: wrong level`` and the run
fails. Both cases cache nothing for the deck.

Failures
--------

A run fails on a non-zero exit, any ngspice error or failed measurement, an
aborted transient, an unsettled or wrong-level output, an echoed delvto off its
target, or a point without its result. ``ital run`` then prints the deck's
path, the problems it found and the last 15 lines of its log in
build/run/DECK/. The other decks of the pass finish, then ``ital char`` stops
and make stops. Nothing of the failed deck is cached and no default is written.
The points of the decks that passed stay cached, so the next run simulates only
what failed.

When a cell still misses after the last refinement pass, or would need more
points on an axis than the limit allows, ``ital char`` reports it as failed
with its worst miss. The reason is in build/char/CORNER/CELL.dict. The cell
needs a row in signoff/pending, of the form
``ital:liberty:CELL/CORNER/present``, that gives the measured error. Without
that row ``ital char`` fails and prints the row to add, so ``make`` stops.
With it, ``ital write`` leaves the cell out of the library and writes the other
cells.

A figure that is not a finite number, such as nan or inf, fails the run like a
failed measurement, and the choice of the slowest side state refuses one.

Every ngspice and Magic run has a watchdog well above its expected time. A
deck gets 120 s and 2 s a point, the shift calibration session and the
threshold bench 120 s and 10 s a sweep, and a Magic extraction 300 s. When the
watchdog ends a run, it fails with its deck or cell named and caches nothing.
The watchdog only ends a run that hangs and never decides a figure.

A missing kit, an unset ``PDK_ROOT``, an unknown corner or cell, a driver
waveform that is not a ramp and a netlist that fails its check all stop the
stage with a message that names the file or the net.

Cache and keys
--------------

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

These parts fix the rendered text of the point. ITAL hashes them rather than
the text itself, because tcllib's SHA-256 runs in plain Tcl and is slow on the
whole text of every point. A changed model file, netlist, template or OFFSET therefore reruns
exactly the points it touches, and nothing else.

The window is not part of the key, because each edge starts from rest and ends
settled. To simulate everything again, you delete build/ with ``make clean``,
which ``make timed`` also does.

The stages before and after the points keep their results the same way, so
that a second ``make`` with nothing changed simulates nothing and reads no
kit Liberty. Each stage keeps a stamp in build/stamps with a key of every
input it reads, by content, and of the project's code, which is every file of
tcl/, decks/ and magic/. A stage whose stamp holds the same key and whose
outputs exist says that it kept them and stops.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - stage
     - key
   * - header
     - the kit's Liberty of the corner and the cells
   * - extract
     - each cell's layout, Magic's set-up file and technology file, the kit's
       set-up Tcl, the kit's SPICE file and magic/extract.tcl
   * - char
     - the corner, the cells, each cell's content key and the header
   * - shift
     - for each PMOS geometry its calibration deck text, the shifts and the
       model files, and for the bench its whole deck text and the model files,
       kept in build/calibration
   * - write and netlists
     - none, as they run in well under a second

The keys hold no tool's binary. After you install another version of ngspice
or Magic, delete build/ with ``make clean``.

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
       other outputs' loads, the step rule, the transient settings, every
       template, the shift and its OFFSETs, and not the window estimate
     - tests/deck.test, key cases
   * - a cached point writes no deck, and a point listed twice runs once
     - tests/deck.test, write-cached and write-once
   * - a failed deck names itself and caches nothing, and a figure of nan or
       inf fails it
     - tests/run.test
   * - a deck that never ends, a calibration session that never answers and
       a Magic run that never ends are each killed by their watchdog
     - tests/watchdog.test
   * - deck sizes, whole rows, a point alone against a large deck, and
       identical figures with and without ``destroy all`` and ``.save``
     - tests/chunk.test
   * - a cell left out without its pending row fails ``ital char``
     - tests/char.test, rows cases
   * - .ci/run checks every Tcl package and program that the code uses
     - tests/ci.test
   * - the settings against a converged run, a long window, a retried window
       and an unsettled output
     - tests/timestep.test
   * - the settings study, the deck size sweep and their tables against hand
       calculations
     - tests/bench.test
   * - the stamps of the stages and the kept calibration and bench
     - tests/stamp.test and tests/shift_cache.test
   * - the iterations and time points of a run record
     - tests/run.test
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
