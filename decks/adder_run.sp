* Run @LABEL@: @START@ @START_EDGE@ to @END@ @END_EDGE@
@LEVELS@
let t1 = @T1@
let t2 = t1 + @RAMP@
* Stop on a whole step, as an arbitrary stop time can abort with timestep too small
let tstop = ceil((t2 + @WINDOW@) / @STEP@) * @STEP@
alter @@SOURCE@[pwl] = [ 0 @FROM@ $&t1 @FROM@ $&t2 @TO@ ]
destroy all
tran @STEP@ $&tstop 0 @LIMIT@
meas tran vstart find v(@END@) at=$&t1
let vend = v(@END@)[length(v(@END@)) - 1]
if abs(vstart - @END_FROM@) > settle
  echo "ital: wrong level @LABEL@ @END@ at $&vstart before the input edge, expected @END_FROM@"
else
  if abs(vend - @END_TO@) > settle
    echo "ital: unsettled @LABEL@ @END@ at $&vend at the end, expected @END_TO@"
  else
    meas tran tin when v(@START@)=@START_THRESHOLD@ @START_CROSS@=1
    meas tran tout when v(@END@)=@END_THRESHOLD@ @END_CROSS@=LAST
@CROSSINGS@
    let delay = tout - tin
    echo "ital: path @LABEL@ delay=$&delay"
  end
end
