Threshold shift
===============

This page describes how ITAL ages a cell. An aged cell is the extracted cell
with the threshold voltage of every PMOS made larger in magnitude by a
requested shift in mV. The arc decks apply the shift to each point they
simulate, a single-device bench proves every shift before any cell is aged,
and the aged reference netlists carry the same shift for sign-off's own runs.
The regression, the aged libraries and the NBTI model that turns a mission
into a shift come later, and signoff/pending lists them.

Design
------

ITAL shifts a PMOS through its BSIM4 instance parameter delvto. An arc deck
reads each PMOS's own delvto once, before any analysis, into a vector called
BASE, and before every transient it sets

.. code-block:: text

   alter @m.xdut.INST.msky130_fd_pr__pfet_01v8_hvt[delvto] = BASE - OFFSET

OFFSET is not the requested shift itself, because delvto does not move the
threshold one for one. ITAL therefore calibrates OFFSET for each PMOS geometry,
corner temperature and requested shift so that the constant-current threshold
moves by exactly the requested amount. That threshold is the magnitude of the
gate-source voltage at which the drain current is 100 nA x W/L in magnitude,
with the drain at -50 mV and the source and body at 0 V.

Three parts do the work.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - part
     - command
     - what it does
   * - calibration
     - ``ital shift``
     - finds OFFSET for every geometry and shift by a secant search in one
       interactive ngspice session, and writes build/shift/CORNER.csv
   * - bench
     - ``ital shift``
     - applies every OFFSET in a separate batch run with the arc decks' own
       alter lines, measures the threshold again and compares it with a device
       behind a series gate source
   * - reference netlists
     - ``ital netlists``
     - writes the aged PMOS model and each aged corner's cell netlists, in
       which every PMOS carries its OFFSET

The requested shifts of a corner are the training shifts, 25, 50 and 100 mV,
and the shift of each aged corner built on it. For tt_025C_1v80 these add
60 mV for tt_025C_1v80_dvth060 and 150 mV for tt_025C_1v80_dvth150.

Running it
----------

``make`` calibrates and writes the reference netlists after it has extracted
the cells.

.. code-block:: sh

   bin/ital shift -corner tt_025C_1v80
   bin/ital netlists

.. list-table::
   :header-rows: 1
   :widths: 16 44 20 20

   * - option
     - meaning
     - default
     - taken by
   * - ``-corner C``
     - a fresh corner, whose temperature the calibration uses
     - tt_025C_1v80
     - shift
   * - ``-cells LIST``
     - the cells whose PMOS geometries are calibrated, or whose aged
       netlists are written
     - the eight cells for shift, buf_8 and a2bb2oi_1 for netlists
     - shift, netlists
   * - ``-report FILE``
     - also writes the bench report
     - none
     - shift
   * - ``-kit K``
     - the kit folder under ``PDK_ROOT``
     - sky130A
     - shift, netlists

Through make you set the cells with ``SHIFT_CELLS`` and ``CELLS``. The
calibration covers every PMOS geometry of the eight cells, including the
cells that are not characterised yet, so ``make`` extracts all eight. In the
eight cells every PMOS is a pfet_01v8_hvt with L = 0.15 um and W = 0.42, 0.64,
0.84 or 1 um.

``make report`` runs the calibration and the bench again and writes
reports/vth_bench.md, which names its run.

The stages leave these files.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - file under build/
     - holds
   * - shift/CORNER.csv
     - the calibrated OFFSET of every geometry and shift, with the fresh and
       the aged threshold and the secant steps
   * - shift/CORNER.bench.csv
     - the bench's fresh, aged and series-gate thresholds of every geometry
       and shift, with the errors
   * - run/shift.CORNER/
     - the calibration deck and the log of its session
   * - run/vth_bench.CORNER/
     - the bench deck and its log
   * - models/aged_pfet.spice
     - the aged PMOS model, generated from the kit and never committed
   * - CORNER/CELL.spice, for each aged corner
     - the cell's extracted netlist with every PMOS switched to the aged
       model

Calibration
-----------

The calibration deck, rendered from decks/vth_bench.sp, holds one device of
each geometry with its own drain source and a common gate source. ITAL opens it
with ``ngspice -p`` and sends one measurement at a time, so the models load
once for the whole corner.

A measurement sweeps the gate from 0 V to -VDD in steps of 0.5 mV, takes the
base-10 logarithm of the drain current and finds by linear interpolation the
gate voltage at which it reaches the target current. Its lines come from
decks/vth_measure.sp.

The search first measures the fresh threshold. It then tries an OFFSET equal
to the requested shift, next an OFFSET corrected for the miss at a slope of
one, and from then on the secant through the last two tries. It stops when
the measured shift is within 0.1 mV of the request. A search that has not
arrived after 8 steps fails with the geometry, the corner and the shift, and
so does a threshold that does not move between two tries. Every measurement
in the session echoes the delvto it ran with, and the echo guard below checks
it.

Bench
-----

The bench is a batch run of its own, rendered from decks/vth_bench.sp with
every measurement in its control section. For each geometry it measures the
fresh threshold, then for each shift it alters the device with the OFFSET from
build/shift/CORNER.csv and measures again. The alter and echo lines come from
decks/age.sp and decks/age_echo.sp, the templates that the arc decks use.

As a second, independent simulation, a fresh device of the same geometry sits
behind a DC source of the requested shift in series with its gate. That source
shifts its constant-current threshold exactly, because no current flows into
the gate. The bench alters the source to each shift and measures that device
too.

Each shift must move the threshold by its amount within the bench limit of
1 mV, and the altered and the series-gate thresholds must agree within the
same limit. ``ital shift`` fails otherwise and lists every row that misses. It
writes build/shift/CORNER.csv only after the bench has passed, and deletes the
old table first, so no arc deck can use offsets that the bench has not proved.
The bench table is written either way, for you to read.

Shifts in the arc decks
-----------------------

Every point carries its requested shift, and points of different shifts share
one deck and one ngspice session. ``ital::deck::aged_devices`` is the one
procedure that lists the devices to age. It returns each PMOS of the netlist
with its ngspice path, the name of its BASE vector and its OFFSET in volts,
looked up in build/shift/CORNER.csv by model, W, L, temperature and shift. A
shift on a cell without PMOS fails, and so does a geometry or shift the table
lacks.

A fresh point sets every PMOS back to its BASE, so the order of points in a
deck does not matter. Each input edge issues the alters before every
transient, retries included, and after its last transient echoes each aged
device's delvto as a line of the form

.. code-block:: text

   ital: delvto HASH INST value=V base=B offset=O

The deck also declares each aged device and its OFFSET in a comment line
``* age HASH INST OFFSET``. The run's parser fails the run, and caches nothing,
when an echoed value is more than 1 uV from B - O, when an echoed OFFSET is
not the declared one, when a declared device is never echoed, or when an echo
names a device that the deck does not age.

The echo comes after the transient on purpose. ``reset`` in ngspice reloads
the circuit and discards every alter, so a deck that altered and then reset
would simulate the fresh cell at every shift. The echo reads the value that
the transient ran with, and such a deck fails.

The cache key of a point holds its shift, the rendered alter, echo and
declaration lines with their OFFSETs, and the digests of every template an arc
deck is made from. A recalibrated OFFSET therefore reruns exactly the points
of that shift.

Reference netlists
------------------

build/models/aged_pfet.spice holds, for each PMOS model of the cells, a copy
of the kit's subcircuit from the model files that the corner's .lib section
loads. The copy is renamed from sky130_fd_pr__pfet_01v8_hvt to
ital_aged_pfet_01v8_hvt, has an instance parameter ``dvto=0`` on its
``.subckt`` line and subtracts dvto from its one delvto expression. Every other
line is the kit's. The transistor inside keeps its name, so the paths of the
alter reach it too.

For each aged corner, build/CORNER/CELL.spice is the extracted netlist with
every PMOS switched to the aged subcircuit and given ``dvto`` equal to its
calibrated OFFSET at that corner's shift. This is the same delvto as the alter
sets. signoff/aged.toml and signoff/release.toml load the model file with
``[spice] include``, and their netlist pattern finds the aged netlists.

Checks and their tests
----------------------

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - check
     - tested in
   * - every shift of every geometry moves the threshold by its amount within
       the bench limit, and the series-gate device agrees within it
     - tests/vth_bench.test, bench-shifts and bench-series-gate
   * - at each fresh threshold the drain draws the target current within
       0.5%, by a separate operating-point run
     - tests/vth_bench.test, threshold-current
   * - a miss of 1.001 mV fails and one of 0.999 mV passes, above and below,
       for the shift and the series gate
     - tests/shift.test, judge cases
   * - a search that arrives on its eighth step passes, one that would need a
       ninth fails with the geometry and shift, and a diverging, a flat or a
       non-numeric search fails
     - tests/shift.test, search cases
   * - a delvto echoed off its target, unechoed, undeclared or garbled fails
       the run
     - tests/shift.test, ages cases
   * - a PMOS that runs off its target fails a real run and caches nothing,
       and a deck that resets after its alters is caught
     - tests/aged_netlist.test, echo-guard-run and reset-hazard
   * - one a2bb2oi_1 point at the shift of tt_025C_1v80_dvth060 agrees within
       0.5% between the alter and the aged netlist
     - tests/aged_netlist.test, alter-against-netlist
   * - at that shift the rising output is slower and the falling output is
       not slower by more than 2%
     - tests/aged_netlist.test, sign cases
   * - the aged model and netlists change only what they must
     - tests/aged_netlist.test, model and netlist cases
   * - the shift, the OFFSET, an included model file and every template enter
       the key, and a cached point is not simulated again
     - tests/deck.test, key cases, and tests/aged_netlist.test, cache-unchanged

Results
-------

This page gives no bench figures. The report Threshold shift bench at
tt_025C_1v80 in reports/ gives the OFFSET, the measured shift and its error
and the series-gate comparison for every geometry and shift, with the run that
made it.
