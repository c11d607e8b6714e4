if dnow > dload@SLOT@
  let dload@SLOT@ = dnow
end
if snow > sload@SLOT@
  let sload@SLOT@ = snow
end
