Per-instance ageing of the adder
================================

This page is your guide to per-instance ageing. An aged library shifts every
PMOS of every cell by the same amount, while on a real chip each PMOS ages by
how long its gate is held low. ITAL measures that time on the 4-bit adder
that ``ital map`` maps to the fresh library, gives each instance its own
shift under a mission, and hands the result to OpenSTA as SDF.

Design
------

The flow has four steps.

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
       static worst case and at no shift, writes and reads back each SDF,
       and writes the report into FILE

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

The cases are fresh (no shift), each mission by its file name, and the
mission's worst case as NAME_worst.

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

What is not built
-----------------

The transistor-level check of the timed paths, a deck of the whole adder
with every PMOS at its instance's shift or at its own stress's, is not built.
It stands in signoff/pending as unbuilt:adder:sdf-release.
