Per-instance ageing of the adder
================================

This page is your guide to per-instance ageing. An aged library shifts every
PMOS of every cell by the same amount, while on a real chip each PMOS ages by
how long its gate is held low. ITAL measures that time on the 4-bit adder
that ``ital map`` maps to the fresh library, gives each instance its own
shift under a mission, hands the result to OpenSTA as SDF, and checks the
longest paths that OpenSTA then times against ngspice runs of the whole
adder.

Design
------

The flow has five steps.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - step
     - what it does
   * - activity
     - Icarus Verilog simulates the mapped netlist with the kit's functional
       cell models (its sky130_fd_sc_hd Verilog with FUNCTIONAL defined and
       zero unit delay) under 2000 random input vectors of 10 ns, drawn in
       Tcl with the seed 1, and dumps a VCD into build/adder/.
   * - stress
     - The stress probability of a PMOS is the share of the simulated time
       its gate is low.
   * - shift
     - Each PMOS takes its shift from the NBTI model under the mission at its
       own stress probability. An instance takes the largest shift among its
       PMOS.
   * - SDF
     - Each instance gets a copy of its cell at its shift, written from the
       fitted lines as ``ital scale`` writes an aged cell. OpenSTA links the
       netlist of copies, writes the SDF, and then reads it on the original
       netlist with the fresh library.
   * - path check
     - ngspice times the three longest paths of each SDF in decks of the
       whole adder, with every PMOS at the offset of its shift, and each
       path's SDF delay must lie within 10% of the deck's.

The VCD reader counts the time at 0, at 1 and at x or z of each 1-bit
variable apart. Time at x or z is reported and is never taken as low or
high.

Stress on internal nets
-----------------------

A PMOS whose gate is an input pin takes that pin's low fraction from the VCD.
A PMOS whose gate is an internal net of the cell needs the net's level at
each input vector. ITAL writes one ngspice deck for each cell used, with
the cell's extracted netlist at the corner's supply and temperature, and
takes an operating point at every input vector. A gate level within 10% of
the supply from a rail counts as that rail's level, and any level between
fails the run. The VCD then gives the share of time that the instance's
inputs spend at each vector, and the PMOS's stress is the sum of the shares
of the vectors at which its gate is low.

The adder uses inv_1, nand2_1 and xnor3_1. Every PMOS of inv_1 and nand2_1
sits on an input pin. xnor3_1 has eleven PMOS, five of them on four
internal nets that the extraction names.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - net of xnor3_1
     - level
     - PMOS on it
   * - a_735_297#
     - !B
     - X3 and X20
   * - a_841_297#
     - !A
     - X5
   * - a_216_93#
     - !C
     - X16
   * - a_78_199#
     - A ^ B ^ C
     - X11

The deck is written from the extracted netlist of any cell, and fa_1 and
a2bb2oi_1 also have PMOS on internal nets, but the project has run it on the
adder's three cells only.

Running it
----------

``make adder`` runs the flow under every mission in missions/ and writes its
report into build/reports/. ``make test`` runs it after the mapping, and
``make report`` writes the committed report Per-instance ageing of the mapped
adder.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - command
     - result
   * - ``bin/ital activity``
     - simulates the mapped adder and prints the low fraction and the x or z
       fraction of each instance input pin
   * - ``bin/ital activity -vcd FILE``
     - prints the same from a VCD you give
   * - ``bin/ital adder -report FILE``
     - ages the adder under every shipped mission, under each mission's
       static worst case, at no shift and at 60 and 150 mV on every
       instance, writes and reads back each SDF, times the longest paths at
       transistor level, and writes the report into FILE. ``-jobs N`` runs
       up to N decks at once, by default one a processor.

The static worst case of a mission puts every PMOS at a stress probability
of 1 at the mission's highest temperature with no off time, over the same
years.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - file under build/adder/
     - content
   * - adder4.vcd, testbench.v
     - the simulation and the testbench that drives it
   * - levels/CELL.sp
     - the operating-point deck of each cell
   * - NAME/copies.lib, NAME/copies.v
     - the copies at the shifts of the case NAME and the netlist that uses
       them
   * - adder4.NAME.sdf
     - the SDF of the case NAME, rewritten for the original netlist
   * - deck/N/adder4.sp, deck/N/adder4.log
     - the transistor-level deck N and its log, a folder for each ngspice run

The cases are fresh (no shift), dvth060 and dvth150 (every PMOS at 60 or
150 mV), each mission by its file name, and the mission's worst case as
NAME_worst. Shifts are rounded to 0.1 mV, so that a copy and the deck take
the same value.

The SDF
-------

OpenSTA's ``write_sdf`` writes delays with six digits. ITAL rewrites two
things in it before the original netlist reads it.

* Each CELLTYPE goes back to the original cell, because ``read_sdf`` warns
  when it differs from the netlist's cell.
* An input with both senses, such as each input of xnor3_1, gets one IOPATH
  for its rising edge and one for its falling edge. An IOPATH with no edge
  applies to both timing groups, so the last one read would win. The rising
  input takes the positive-unate arc's rise delay and the negative-unate
  arc's fall delay, and the falling input the other two. ``write_sdf`` does
  not say which of its two IOPATHs is which sense, so ITAL matches each to
  the arc delays that OpenSTA gives on the netlist of copies.

Every OpenSTA run fails on any warning or error. The read-back then fails
unless every cell arc is annotated, and unless every arc of every instance
reads back the delay that OpenSTA gave it on the netlist of copies, within
1.5e-6 ns, as both sides are rounded to six decimals. The report gives the
three longest paths of each case, and the ratio of the worst case's increase
of the longest path to the mission's beside the factor of 2.7 in the
ageing-abstraction thesis, Conclusion. That ratio is a comparison, not a
gate.

The path check
--------------

For each case but the worst cases, OpenSTA reports the five longest paths of
the SDF, one to each output, and each again from the rising and the falling edge
of its start through the same pins. A path counts when an input vector
sensitises it from both edges: with the other inputs held at the vector's
levels, every pin of the path switches with the edge OpenSTA's report gives
it. ITAL evaluates the cells' Liberty functions over every vector of the
other inputs, counted up in port order, and takes the first that does. A
path that no vector sensitises is reported as false and the next one taken,
and a case with fewer than three such paths fails.

The deck holds every instance as its extracted netlist, with no load on the
outputs and no parasitics beyond the cells' own, as OpenSTA sees it. Each
case alters the delvto of every PMOS by the calibrated offset of its shift,
as the arc decks do, and echoes it, and a delvto off its target fails the
run. A run holds the other inputs, ramps the start with the library's driver
waveform at the slew OpenSTA assumes there, and measures from the start's
input threshold to the end's last crossing of its output threshold. A run
whose output starts or ends off its rail, or never crosses, fails and names
its path. The decks use the arc decks' integration and tolerances, and the
cases are dealt out among up to ``-jobs`` decks, each one ngspice on one
thread.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - case
     - what a miss beyond 10% does
   * - no shift, dvth060, each mission
     - fails ``ital adder`` and so ``make test``
   * - dvth150, beyond the fitted range
     - leaves that SDF out of build/adder/, and the case must stand on
       signoff/pending as ital:adder:adder4/dvth150 with its measured error.
       A row for a case that meets the bound fails the run too.

Each mission also runs a second case in which every PMOS takes the shift of
its own stress rather than its instance's largest. The report sets it beside
the first case and shows what the instance's largest adds. It is not gated.

As a second computation of OpenSTA's path delay, ITAL sums the fresh
library's arc delays along the longest path at no shift, each read from its
table at the slew and load that OpenSTA reports for its stage, and the sum
must agree with OpenSTA's delay within 1 ps.
