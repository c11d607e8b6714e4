* Drive the input @DIRECTION@, doubling the window until the output settles
let ramp = @RAMP@
let settled = 0
let retried = 0
while settled = 0
@LEVELS@
@LOADS@
@AGES@
  let t1 = @START@
  let t2 = t1 + ramp
  * Stop on a whole step, as an arbitrary stop time can abort with timestep too small
  let tstop = ceil((t2 + w) / @STEP@) * @STEP@
  alter @@SOURCE@[pwl] = [ 0 @FROM@ $&t1 @FROM@ $&t2 @TO@ ]
  * Drop every earlier plot first, as ngspice slows with each plot it keeps
  destroy all
  tran @STEP@ $&tstop@LIMIT@
  meas tran start find v(@OUTPUT@) at=$&t1
  let vstart = start
  let vend = v(@OUTPUT@)[length(v(@OUTPUT@)) - 1]
  let tries = tries + 1
  if abs(vstart - @OUTPUT_FROM@) > settle
    echo "ital: wrong level @HASH@ output $&vstart before the input @DIRECTION@, expected @OUTPUT_FROM@"
    let settled = 2
  else
    if abs(vend - @OUTPUT_TO@) <= settle
      let settled = 1
    else
      if retried >= @RETRIES@
        echo "ital: unsettled @HASH@ input @DIRECTION@ after $&retried doublings, last window $&w s: output $&vend at the end, expected @OUTPUT_TO@"
        let settled = 2
      else
        let retried = retried + 1
        let w = 2 * w
      end
    end
  end
end
@ECHOES@
meas tran tin when v(@INPUT@)=@INPUT_THRESHOLD@ @INPUT_EDGE@=1
meas tran tout when v(@OUTPUT@)=@OUTPUT_THRESHOLD@ @OUTPUT_EDGE@=1
meas tran tfrom when v(@OUTPUT@)=@SLEW_FROM@ @OUTPUT_EDGE@=1
meas tran tto when v(@OUTPUT@)=@SLEW_TO@ @OUTPUT_EDGE@=1
@CROSSINGS@
let delay = tout - tin
let slew = tto - tfrom
* End the charge on a time point, as trapezoidal steps make a capacitive
* current alternate between time points and its interpolation moves the sum
let tcharge = t2 + 0.99 * w
let tcharge = time[floor(mean(time lt tcharge) * length(time) + 0.5) - 1]
meas tran charge integ i(@SOURCE@) from=$&t1 to=$&tcharge

* Copy the figures into the constant plot, as the next tran starts a new plot
let d@N@ = delay
let s@N@ = slew
let q@N@ = charge
