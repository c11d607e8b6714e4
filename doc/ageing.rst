Aged libraries
==============

This page is your guide to the aged libraries. ITAL trains each cell at
several PMOS threshold shifts, fits a least-squares line of every delay and
slew against the shift at every table point, and writes a library at any shift
from those lines. The page Threshold shift describes how a shift reaches a
transistor, and the page Fresh characterisation how the fresh tables are made.
The method follows the gate-level degradation flow of the ageing-abstraction
thesis, Conclusion.

Design
------

The aged flow has three stages after the fresh one. Each reads and writes
files under build/.

.. list-table::
   :header-rows: 1
   :widths: 16 24 60

   * - stage
     - command
     - what it does
   * - training
     - ``ital train``
     - simulates each cell on its final fresh grid at the training shifts
       and checks the centres of the top shift's tables
   * - fit
     - ``ital fit``
     - fits a line of each delay, slew and pin capacitance against the shift
   * - scale
     - ``ital scale -shift MV``
     - writes the library at the shift from the lines
   * - check
     - ``ital check``
     - simulates every aged library on its reference netlists at the
       lightest loads and the slowest slew, and fails where a written cell
       misses the bound

The training shifts are 50 and 100 mV, and the fresh run stands for no
shift. The architecture planned 25 mV as well, with the rule that the line is
trained at no shift, 50 and 100 mV when the training does not fit its share of
CI's time, and it does not, as the section Training cost says. The shifts reach every PMOS of the cell through the calibrated alter of
the page Threshold shift, with its echo guard, and every training point goes
through the same decks and cache as a fresh one. The aged devices and their
offsets are part of each point's key.

Running the aged flow
---------------------

``make`` runs the whole flow. It writes the fresh library first, then trains
the cells and writes the libraries at 60 and 150 mV, which sign-off judges as
the corners tt_025C_1v80_dvth060 and tt_025C_1v80_dvth150. You can run the
stages yourself after the fresh ones.

.. code-block:: sh

   bin/ital shift
   bin/ital train
   bin/ital fit -report reports/fit_tt_025C_1v80.md
   bin/ital scale -shift 60

``ital train`` characterises and trains each cell in a process of its own
under one make, as ``ital char`` does, and a cell whose fresh run is cached goes
straight to its training. ``make AGED_SHIFTS="60 90 150"`` writes a library
at each shift you list.

Training
--------

Each cell is trained on the final grid of each fresh table. At every grid
point ITAL runs every side state with no shift and at 100 mV. A state is
fitted at a point when the line of its delay through those two runs comes
within 1% of the slowest state's line anywhere from no shift to 150 mV, the
largest shift written. A state that is slowest only once aged is kept that
way. Each fitted state then runs at 50 mV too. Every input's first grid
point runs with every state at every shift, for the pin capacitance.

A line over no shift, 50 and 100 mV cannot follow a delay that bends, such
as the small gap between a slow input's 50% crossing and the switching of
the first stage at a light load. Its error inside the span is largest at the
middle training shift, where it is a third of the second difference of the
three values. Where that error exceeds half the bound, 2.5% or 1 ps, for a
fitted state's delay or slew, the span splits at 50 mV into two spans of
their own. Their middles, 25 and 75 mV, run for that state and edge alone,
and each half is judged the same way, at most twice over, so a span is never
shorter than 25 mV. Every other point keeps its single span.

The same bend carries the line away beyond 100 mV. Where the last span's line,
carried to 150 mV, departs from the quadratic through its three values by
more than half the bound, the state and edge also run at 112.5 and 125 mV,
and a span from 100 to 125 mV gives the line beyond the top. 150 mV then
still lies beyond every training shift.

The 100 mV tables, with the slowest state at every point, are checked at the
centre of every interval as the fresh tables are, against 2.5% or 1 ps. A
centre that misses adds a midpoint to both tables of its edge, and the new
points run at every shift in the next pass, within the same limits of three
refinement passes and 16 points an axis. The aged grid so found serves every
aged library. A cell that still misses is left out of every aged library, and
build/train/CORNER/CELL.dict gives its reason.

Fit
---

``ital fit`` fits, for every arc, table, fitted state and grid point, an
ordinary least-squares line against the shift over no shift and the two
training shifts, with tcllib's math::statistics::linear-model, and keeps its
intercept, slope and R². Where the training split the span, each span gets a
line of its own over its three shifts, and the line keeps its span. A figure
whose training values are all equal has the flat line through them and no
R². Each input's rise and fall capacitance get a line over no shift, 50 and
100 mV the same way. The fit fails on any grid point without a fitted state,
on any fitted state without a result at every shift, and on spans that leave
a gap or stop short of 100 mV, and it names the point.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - file under build/
     - holds
   * - train/CORNER/CELL.dict
     - the training's status, aged grids, and the figures of every fitted
       state at every shift
   * - fit/CORNER/CELL.dict
     - every line, read by ``ital scale``
   * - fit/CORNER/CELL.csv
     - every line, one a row, with its state written as its side levels and
       its span of shift
   * - liberty/CORNER_dvthNNN/LIB.lib
     - the aged library at NNN mV, with its per-cell split

The report Fit of delay and slew against the PMOS threshold shift at
tt_025C_1v80 gives, for each arc, the least and the median R² of its rising
and of its falling tables beside the thesis's figure of 0.99, which it
compares and never gates. It also gives the largest departure of each arc's
lines from a quadratic through the same training values at 60 and 150 mV,
which shows where the line bends away beyond the trained range.

Scale
-----

``ital scale -shift MV`` evaluates the lines at the shift. Where a state's
span split, the line is that of the first span that reaches the shift, and
beyond the last span's end that of the last span. At each grid point a delay is the
largest over the states fitted there, and its slew is that state's. Each pin capacitance is its line at the shift, and ``ital scale``
stops on a rise or fall capacitance that the line takes to zero or below,
as no pin can have that. The library takes the
fresh library's header, interface and driver waveform, and its name carries
the shift, for example ital_sky130_fd_sc_hd__tt_025C_1v80_dvth060. A shift
beyond 100 mV is written with a warning in the library's comment and on the
terminal, as every table is then the line extrapolated. The report
Characterisation at tt_025C_1v80 says which aged libraries a build wrote.

A cell is left out of an aged library when its training left it out, or when
signoff/pending lists it at that aged corner, as
``ital:liberty:CELL/CORNER/present`` with the error that sign-off measured
there. A cell that the training left out without that row stops ``ital
scale`` with the row to add.

Checking the aged tables
------------------------

``ital check`` compares every aged library with ngspice at points that
sign-off's sample of one grid point and one centre a table does not reach.
Each cell runs on the library's own reference netlist, the extracted netlist
with every PMOS at the calibrated offset of the library's shift, which ``ital
netlists`` writes for the aged corners and for each mission. The input is the
library's ramp, the output carries the table's load, and the delay and slew
are measured as in the fresh decks.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - item
     - what the check takes
   * - libraries
     - tt_025C_1v80_dvth060, tt_025C_1v80_dvth150 and the library of each
       mission under missions/
   * - points of each table
     - every grid point of the lightest two load intervals and the centre of
       each interval between four of them, and at the slowest slew every
       load and the centre of every load interval
   * - fixed points
     - the rows of tests/cases/aged_points.csv, which every run adds
   * - side states
     - the states fitted at the grid points around each point, the slowest
       giving the delay and its slew
   * - bound
     - 5% or 2 ps, whichever is larger

The check writes its report and then fails when any cell written into a
library misses the bound somewhere. A cell that signoff/pending leaves out of
a library is judged the same way, as ``ital scale`` would write it, and its
figure stands in the report beside its row without failing the check. ``make
test`` checks the five cells it trains into build/reports, and ``make release``
checks the eight into the report Aged tables against their reference
netlists.

Training cost
-------------

The training takes more transients than the fresh library: every side state
at 100 mV on every point of the final grid, each fitted state at the shifts
between, and the centre checks of the 100 mV tables. In a run of all eight
cells with 25, 50 and 100 mV on the fresh build of the clean-clone CI run at
commit 1a3f97b, made with the training code before it was committed, the
training ran 22,715 transients against the fresh library's 11,284, and the
fitted states at 25 and 50 mV were 11,100 of them. The fresh ``make test``
had taken 748 s of its 1165 s on two cores for the fresh library, in the run
of ``make timed`` at commit b91f4fc, so the four-shift training would have
taken about 25 minutes on two cores against a share of 14. Dropping 25 mV
removes about half of the fitted states' runs. A split span or a span beyond
the top runs only the state and edge that bend, two transients a span, so it
costs far less than a training shift everywhere would. The report
Characterisation at tt_025C_1v80 gives the training's transients, the split
ones apart, and its time as they stand.

Sign-off
--------

Two configurations judge the aged libraries. Each names both aged libraries
as corners with ``unlike_kit``, as the kit has no aged tables, and gives
sign-off the aged reference netlists of the page Threshold shift. Sign-off
simulates each aged cell at shifts the fit never saw and holds its delays and
slews to its arc bound.

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - configuration
     - cells
     - run by
   * - signoff/aged.toml
     - a2bb2oi_1 and xnor3_1, which the planted faults touch, inv_1 and
       nand2_1, from which with xnor3_1 ABC maps the adder, and buf_8, the
       two-stage cell that misses at 150 mV
     - ``make test``, which trains only these five, so CI
   * - signoff/release.toml
     - the eight
     - ``make release``, which builds every cell at every corner in
       build/release

CI cannot afford to train all eight cells, so the aged tables of fa_1,
mux2i_2 and nor4b_4 are judged only by the release build. The reports
errors_tt_025C_1v80_dvth060 and errors_tt_025C_1v80_dvth150 and the fit report
come from the sign-off run of ``make release`` that they name, and give the
aged corners' errors against ngspice alone. The report Aged tables against
their reference netlists comes from the check of the same run. ``make test`` draws the same
histograms of its own five cells into build/reports.

Two faults check that the aged flow can fail. Each is a ``[[fault]]`` of
signoff/aged.toml with a patch in tests/faults/ that says in its first lines
that it is a deliberate test bug, applied only to a copy of the project.
Sign-off plants its faults side by side, each in a copy of its own, and gives
each build one thread. The build of shift_on_nmos trains a2bb2oi_1 with a job
for every processor of the machine, so that it uses the processors that
sign-off leaves idle.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - fault
     - the patch
     - caught by
   * - shift_on_nmos
     - ``ital::deck::aged_devices`` returns the NMOS in place of the PMOS, so
       the decks run cleanly with the PMOS unaged. Its build trains
       a2bb2oi_1 alone and scales again.
     - sign-off's arcs check on a2bb2oi_1's rising delays at 60 mV
   * - xnor3_rise_from_fall
     - ``ital::scale::arc_tables`` takes xnor3_1's rising delay slopes from
       its falling fit. Its build scales again.
     - sign-off's arcs check on xnor3_1's rising delays at 60 mV

Checks and their tests
----------------------

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - check
     - tested in
   * - the states fitted at a point, two states that trade places between
       no shift and 150 mV both kept, and a state just past 1% dropped
     - tests/fit.test, within cases
   * - an exact line recovered, R² on three points against a hand
       calculation, and a quadratic's departure against another
     - tests/fit.test, line and bend cases
   * - a point with a missing training result, or without a fitted state,
       fails the fit and names it
     - tests/fit.test, fit-cell cases
   * - each point's slowest fitted delay and that state's slew, in either
       order, and a point without a fit failing
     - tests/fit.test, scale cases
   * - a span that splits just past 2.5% or 1 ps at its middle and not just
       inside, buf_8's bend against a hand calculation, a span beyond the
       top just past the same bound at 150 mV, spans with a gap or short of
       100 mV failing, and a shift taking the first span that reaches it
     - tests/fit.test, bent, beyond, fit-cell-span and scale-spans cases
   * - the check's points in a table, its bound just inside and just past
       5% and 2 ps, the slowest state in either order, and a missing or
       garbled fixed point or table failing
     - tests/check.test
   * - each mission's reference netlist at its own calibrated offset
     - tests/aged_netlist.test netlist-missions
   * - histograms of a corner unlike the kit
     - tests/histograms.test, unlike cases
