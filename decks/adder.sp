* ITAL transistor-level @TOP@ at @CORNER@: @CASES@
@MODELS@
@INCLUDES@
.temp @TEMP@
* Set integration and tolerances as the arc decks do
.option method=@METHOD@ trtol=@TRTOL@ reltol=@RELTOL@ chgtol=1e-16 abstol=1e-9
@SUPPLIES@
@SOURCES@
@INSTANCES@

* Save only the ports
@SAVES@

.control
set num_threads=1
echo "ital: loaded"

* Create the vectors that outlive a transient in the constant plot. tin,
* tout and delay stay in each transient's plot, so that a failed measurement
* leaves no value of an earlier run behind.
let settle = @SETTLE@
let t1 = 0
let t2 = 0
let tstop = 0
let vstart = 0
let vend = 0
let delvto_now = 0

* Read each PMOS's own delvto before any alter
@BASES@

@CASES_TEXT@

rusage traniter tranpoints accept rejected
echo "ital: deck end"
.endc
.end
