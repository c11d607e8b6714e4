* window for the next point, from a simulated neighbour
let dprev = @DELAY@
let sprev = @SLEW@
