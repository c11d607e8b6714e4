* Take the window from a neighbour
let dprev = @DELAY@
let sprev = @SLEW@
