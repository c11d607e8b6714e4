# Samples

This folder holds the fresh library at tt_025C_1v80 that `bin/ital write` generates from ITAL's own ngspice runs. The whole library is over the 50,000-byte limit of a committed file, so it is committed as the split that `bin/ital write` makes beside it: header.lib, cells.list and one file a cell under cells/. Do not edit these files by hand. `make sample` copies them from the build. A change to the transient settings or to the size of a deck changes the library's numbers, so its commit carries the new sample.

`make signoff` joins the split into ital_sky130_fd_sc_hd__tt_025C_1v80.lib here, which git ignores, and sign-off requires that file to agree within 1%, or 0.5 ps for a time, with the library it has just judged.
