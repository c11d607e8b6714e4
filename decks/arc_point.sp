* point @HASH@
* shift @SHIFT@ mV
@AGE_LIST@
let w = @RAMP@ + 2 * dprev + 5 * sprev
if w < floor
  let w = floor
end
let tries = 0

@EDGE_RISE@

@EDGE_FALL@

echo "ital: point @HASH@ @NAME_D1@=$&d1 @NAME_S1@=$&s1 @NAME_D2@=$&d2 @NAME_S2@=$&s2 charge_rise=$&q1 charge_fall=$&q2 window=$&w tries=$&tries"
let dnow = d1
if d2 > dnow
  let dnow = d2
end
let snow = s1
if s2 > snow
  let snow = s2
end
