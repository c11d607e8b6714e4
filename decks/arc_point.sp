* point @HASH@
* shift @SHIFT@ mV
@AGE_LIST@
let w = @RAMP@ + 2 * dprev + 5 * sprev
if w < floor
  let w = floor
end
let tries = 0
let d1 = 0
let d2 = 0
let s1 = 0
let s2 = 0

@EDGE_RISE@

@EDGE_FALL@

echo "ital: point @HASH@ @FIGURES@ window=$&w tries=$&tries"
let dnow = d1
if d2 > dnow
  let dnow = d2
end
let snow = s1
if s2 > snow
  let snow = s2
end
