* point @HASH@
let ramp = @RAMP@
let w = ramp + 2 * dprev + 5 * sprev
if w < floor
  let w = floor
end
let tries = 0
let settled = 0
while settled = 0
  * Reset before every try, as an altered pwl source keeps stale breakpoints
  reset
@LEVELS@
@LOADS@
  let t1 = @START@
  let t2 = t1 + ramp
  let t3 = t2 + w
  let t4 = t3 + ramp
  * Stop on a whole step, as an arbitrary stop time can abort with timestep too small
  let tstop = ceil((t4 + w) / @STEP@) * @STEP@
  alter @@SOURCE@[pwl] = [ 0 0 $&t1 0 $&t2 @VDD@ $&t3 @VDD@ $&t4 0 ]
  tran @STEP@ $&tstop 0 @STEP@
  meas tran vstart find v(@OUTPUT@) at=$&t1
  meas tran vmiddle find v(@OUTPUT@) at=$&t3
  let vend = v(@OUTPUT@)[length(v(@OUTPUT@)) - 1]
  let tries = tries + 1
  if abs(vstart - @REST@) > settle
    echo "ital: wrong level @HASH@ output $&vstart before the first edge, expected @REST@"
    let settled = 2
  else
    if (abs(vmiddle - @SWITCHED@) <= settle) & (abs(vend - @REST@) <= settle)
      let settled = 1
    else
      if tries > @RETRIES@
        echo "ital: unsettled @HASH@ after $&tries windows, last $&w s: $&vmiddle before the second edge, $&vend at the end"
        let settled = 2
      else
        let w = 2 * w
      end
    end
  end
end

* Measure both edges of the settled run
meas tran d1 trig v(@INPUT@) val=@INPUT_RISE@ rise=1 td=$&t1 targ v(@OUTPUT@) val=@OUTPUT_1@ @EDGE_1@=1 td=$&t1
meas tran s1 trig v(@OUTPUT@) val=@SLEW_1_FROM@ @EDGE_1@=1 td=$&t1 targ v(@OUTPUT@) val=@SLEW_1_TO@ @EDGE_1@=1 td=$&t1
meas tran d2 trig v(@INPUT@) val=@INPUT_FALL@ fall=1 td=$&t3 targ v(@OUTPUT@) val=@OUTPUT_2@ @EDGE_2@=1 td=$&t3
meas tran s2 trig v(@OUTPUT@) val=@SLEW_2_FROM@ @EDGE_2@=1 td=$&t3 targ v(@OUTPUT@) val=@SLEW_2_TO@ @EDGE_2@=1 td=$&t3
let tq1 = t2 + 0.99 * w
let tq2 = t4 + 0.99 * w
meas tran q1 integ i(@SOURCE@) from=$&t1 to=$&tq1
meas tran q2 integ i(@SOURCE@) from=$&t3 to=$&tq2
echo "ital: point @HASH@ @NAME_D1@=$&d1 @NAME_S1@=$&s1 @NAME_D2@=$&d2 @NAME_S2@=$&s2 charge_rise=$&q1 charge_fall=$&q2 window=$&w tries=$&tries"
let dnow = d1
if d2 > dnow
  let dnow = d2
end
let snow = s1
if s2 > snow
  let snow = s2
end
