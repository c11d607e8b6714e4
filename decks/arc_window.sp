* window for the next point, from the slowest result so far at its load or the next lighter one
let dprev = dload@SLOT@
let sprev = sload@SLOT@
if sprev = 0
  let dprev = dload@LIGHTER@ * @RATIO@
  let sprev = sload@LIGHTER@ * @RATIO@
end
