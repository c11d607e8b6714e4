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
tt_025C_1v80 with the eight cells of the specification. It also runs the
stages of the page Threshold shift. You can run the fresh stages yourself, in this order.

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
     - the eight cells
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

``ital char`` characterises each cell in a process of its own, ``ital cell``,
and runs them all under one make with ``-j N``. Each cell's decks take their
slots from that make's job server, so while one cell tabulates or waits for
its last deck, the others keep the processors busy. While it runs, ``ital
char`` prints the points and decks of each pass, then each cell's interval
misses and status after the pass, and at the end each cell's final status
with its reason. A second run simulates only the points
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
   * - decks/CELL.CORNER.PASS.CHUNK.DIGEST.sp and decks/jobs.LABEL.mk
     - the decks of this run and the make files that run them. DIGEST is
       taken from the deck's point hashes and LABEL from the cells and the pass.
   * - char/CORNER/fresh.mk
     - the make file that runs one ``ital cell`` for each cell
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

Each cell's run removes its old decks when it starts, so build/decks holds
only the latest run of each cell. It keeps build/run, because the report counts the runs behind every
cached point, and it saves the sum of those records with each cell. The CSV
gives, for each side state at each point, the
delays, the slews, the input charge over swing, the last window and the
number of tries, all in the library's units. A point that only one output
edge's tables hold has that edge's figures and leaves the other edge's blank.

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
     - one point, with its input edges and its result line
   * - decks/arc_edge.sp
     - one input edge, with its window loop and its measurements
   * - decks/arc_cross.sp
     - the refinement of one output crossing between time points
   * - decks/arc_window.sp and decks/arc_estimate.sp
     - the first window of a point
   * - decks/arc_record.sp
     - the slowest figures so far at each load, for the windows of later points
   * - decks/age.sp and decks/age_echo.sp
     - the alter of one PMOS's delvto and its echo, as the page Threshold
       shift describes

The deck loads the kit's models by the lines of the corner's section of
libs.tech/combined/sky130.lib.spice, written out with their paths made
absolute, in place of ``.lib FILE tt``. Both load the very same files, and
tests/chunk.test requires every figure of a deck to be identical either way,
but ngspice took about 8 s to load the kit's file by ``.lib`` against under a
second for its tt section written out.

``ital char`` writes decks only for points without a result and lists them in
a make file under build/decks. Loading the models still costs as much as a
few points, so a deck holds many points of one cell and one pass. ITAL splits
each cell's points of a pass into the fewest decks that hold at most 250
points each, give or take part of a row. In the deck size sweep of the report
Deck benchmark a point costs the same within a few percent in decks of 120,
250 and 500 points, and the smaller size lets a cell's large pass use more
processors. The split
depends on the points alone and not on the number of jobs, so the library
comes out the same on any machine. A deck takes whole
rows, one slew of one arc and side state at every load, so that each load's
first window can come from a lighter load of the same deck. Where a point
lands changes its first window only, and tests/chunk.test requires a point run
alone to agree with the same point in a deck of 49 within the settling bound of
0.1%. It then runs that make file with ``-k``, under the job server of
``ital char``. Each rule calls ``ital run DECK``,
which runs one ngspice in batch with one thread and writes the log and a
record of the run to build/run/DECK/. When the log passes every check, the
result of each point goes to build/points.

Each point runs a transient for each output edge whose tables hold it, the
rising and the falling edge on the grid points that all four tables share,
and one edge on the points that only one edge's tables hold. Each transient
starts from the DC operating point. The side inputs sit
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

ngspice integrates with the trapezoidal rule, trtol 0.12, reltol 3e-5, chgtol
1e-16 and abstol 1 nA. The largest time step is three times the longer of the
input ramp and the load times 1 kOhm, and the print step a tenth of that time.
The cap never depends on the window, so a retried or longer window leaves the
figures alone. Each stop time is rounded up to a whole print step, because an
arbitrary stop time can abort the transient with a time step too small. Each
output crossing is refined between time points, as the section Measurement
describes. The settings come from the settings study of the report Deck
benchmark. It runs one input of each of the eight cells, every side state and
timing group of it at the four corners and the centre of the kit's grid, and
inv_1's falling delay at a slow slew of its refined grid and the lightest
load, under each candidate setting and against a converged run. It runs a
second sample of other inputs of fa_1, xnor3_1, nor4b_4 and mux2i_2 the same
way. ITAL takes the candidate with the fewest Newton iterations a point whose
every figure stays within 0.1% of the converged run on both samples once the
converged runs' own spread on each is added. ``make bench`` then runs every
point of the library under the chosen and the converged settings and fails
when any figure stands more than 0.1% apart, which is how inv_1's point
joined the sample: there the delay is 5.3 ps, as the output crosses half the
swing while the input ramp still moves, and the settings chosen before it,
reltol 1e-4, stood 0.174% off in the library check of the ``make bench`` run
at commit 3ca86a7. Each deck ends with ngspice's counts of
iterations, time points and rejected time points, which the run record keeps.

tests/timestep.test holds the settings to that bound. It takes the study's
sample and runs it again with the study's converged settings, the trapezoidal
rule with trtol 0.02, reltol 1e-5 and a step cap of a quarter of that time.
Every delay and slew must be within 0.1% of that converged run. The same
holds with every window at least 40 ns. The settings before the study, gear
with trtol 0.05 and reltol 1e-3, must miss the bound on the same sample, and
so must the settings chosen before the library check, at inv_1's point, which
shows that the check can fail there. The test prints the largest difference of each
run and where it lies, and it shows that every converged deck ran in at most
half of its watchdog.

Measurement
-----------

The input is the library's ramp. Delay runs from the input's 50% crossing to
the output's 50% crossing. Slew runs between the output's 20% and 80%
crossings and is divided by the slew derate. All thresholds and the derate
come from the header, and the tables hold the figures in the library's time
unit.

ngspice's ``meas`` joins time points by straight lines, and trapezoidal steps
lie far apart around a threshold. The deck therefore takes each output
crossing that ``meas`` finds and refines it by inverse cubic interpolation
through the two time points on each side. Where those four points do not
rise or fall together, or the cubic lands outside the interval that ``meas``
found, the straight-line crossing stands. The input ramp is straight between
its time points, so its crossing needs no refinement.

Input pin charge is the integral of the input source's current over the edge
and its settling. The integral ends on the last time point before the end of
the window, because trapezoidal steps make a capacitive current alternate
from one time point to the next, and a sum that ends between two of them
moves with the window. rise_capacitance and fall_capacitance are the mean, over the
pin's side states, of charge over swing at the first grid point, the smallest
slew and load. capacitance is their mean. max_capacitance of an output is the
largest load of its tables, which refinement never extends.

Tables and refinement
---------------------

Each delay table holds at every grid point the slowest side state, and each
slew table holds that state's slew.

The delay and the slew of one output edge share a grid, and the two edges may
have grids of their own. After each grid pass ITAL simulates the centre of
every interval of each edge's grid, on the states that the edge's table picks
at the four grid points around it. A state whose centre both edges check runs
both edges in one point, and any other runs its one edge.

* A delay misses when bilinear interpolation is off the simulated slowest
  delay by more than both 2.5% and 1 ps, which is half of sign-off's arc bound
  of 5% or 2 ps.
* A slew misses when it lies outside the range of the simulated states' slews
  by as much, because side states trade places between grid points.

A missed centre adds the midpoint of one axis, or of both, to both tables of
its edge. Bilinear interpolation is exact for the product of slew and load, so
a centre's error is about the sum of the two axes' bends. ITAL estimates each
bend from the table itself, as the departure from the straight line at the
interval's midpoint of the quadratic through three neighbouring grid points,
averaged over the two rows or columns beside the centre. The more bent axis is
split, and both axes when they bend alike. The new points go only into the
grid of the edge that missed, so a cell_fall that misses at light loads gains
load points while the arc's rising tables and the cell's other arcs keep
theirs. Each table writes its own index_1 and index_2, as Liberty allows. An
arc simulates the union of its tables' points, and the next pass simulates
only the new ones. ITAL allows at most three refinement passes and 16 points on
each axis of a table. Liberty and OpenSTA set no bound on a table's size, so
the point limit only bounds the cost of a table that keeps missing, at 256 grid
points, about five times the kit's 49.

Reading the report
------------------

This page gives no characterisation figures. The report Characterisation at
tt_025C_1v80 in reports/ gives them, with the run that made them. ``make
report`` writes it from the build and sign-off's report, so you run it after
``make signoff``. ``make timed`` deletes build/, times ``make test`` on two
cores from that cold start and then writes the report, so only that run gives
a wall time. The report fails, once written, when a part of that run is over
its ceiling without its row unbuilt:budget:NAME in signoff/pending giving the
measured seconds, or when such a row stands for a part within its ceiling.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - section
     - what it tells you
   * - Run
     - the command, commit and date of the run, its wall time and its exit
       status with the wall time of each step of ``make test``, or the commit
       alone when the build has no timed run. Then each part of a two-core
       ``make test`` against its ceiling from the architecture's Budgets
       section, and the wall time, processor time and core use of .ci/run and
       of ``make release`` where build/timing/ci.txt and release.txt hold
       them, with the release's sign-off verdict
   * - Cells
     - for each cell its status, the sizes of its tables with the count
       refined beyond the kit's grid, side states, points, passes,
       refinements, the transients of the grid and of the centre checks, the
       transients a point, mean seconds a transient and model loads, then the
       transients a point of the whole library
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
count the ngspice runs behind the points of the last characterisation, one for
each output edge a point runs plus any window retries, over the grid and the
centre checks. They come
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
deck gets 120 s and 2 s a point at the chosen settings. Its allowance a point
grows with the cube root of how much smaller its tolerance product trtol times
reltol is, and with the square root of how much smaller its step cap is, both
read from the deck itself, so that a converged deck of the settings study
still ends well inside its watchdog. The shift calibration session and the
threshold bench get 120 s and 10 s a sweep, and a Magic extraction 300 s. When the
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
       a Magic run that never ends are each killed by their watchdog, and a
       deck's allowance follows its settings
     - tests/watchdog.test
   * - a point of one output edge runs that edge alone, its result must hold
       that edge's delay, slew and charge, and each output crossing is refined
       at its own threshold
     - tests/deck.test, render-one-edge, render-crossings and key-edges, and
       tests/run.test, parse-one-edge cases
   * - the kit's tt section written out gives every figure that ``.lib`` of
       the kit's file gives
     - tests/chunk.test, chunk-section-identical
   * - deck sizes, whole rows, a point alone against a large deck, and
       identical figures with and without ``destroy all`` and ``.save``
     - tests/chunk.test
   * - a cell left out without its pending row fails ``ital char``
     - tests/char.test, rows cases
   * - .ci/run checks every Tcl package and program that the code uses
     - tests/ci.test
   * - the settings against a converged run within 0.1%, the settings before
       the study beyond it, a long window, a retried window and an unsettled
       output
     - tests/timestep.test
   * - the settings study, the choice of the cheapest settings that meet the
       bound, the second sample, the deck size sweep and their tables against
       hand calculations
     - tests/bench.test
   * - the stamps of the stages and the kept calibration and bench
     - tests/stamp.test and tests/shift_cache.test
   * - the iterations and time points of a run record
     - tests/run.test
   * - bilinear interpolation and linear extrapolation
     - tests/table.test
   * - the interval check bounds, the bend estimates against hand
       calculations, the plan of centre checks, refinement of both tables of
       an edge and its limits, and the slowest state in either order
     - tests/char.test
   * - each cell in a process of its own under one job server, kept when
       nothing it reads has changed
     - tests/char.test, kept and dispatch cases
   * - input capacitance, slew and delay of an ideal buffer, whose figures
       are known in closed form
     - tests/capacitance.test
   * - the library leaves out failed cells and holds no kit power or
       leakage number
     - tests/write.test
   * - every unbuilt part and missing cell or corner has its pending row
     - tests/pending.test
