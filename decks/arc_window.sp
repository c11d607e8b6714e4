* Scale the window from lighter loads
let dprev = dload@SLOT@
let sprev = sload@SLOT@
if sprev = 0
  let dprev = dload@LIGHTER@ * @RATIO@
  let sprev = sload@LIGHTER@ * @RATIO@
end
