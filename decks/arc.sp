* ITAL arc deck: @CELL@ at @CORNER@, @TITLE@
@MODELS@
@INCLUDES@
.include "@NETLIST@"
.temp @TEMP@
* Set integration and tolerances
.option method=@METHOD@ trtol=@TRTOL@ reltol=@RELTOL@ chgtol=1e-16 abstol=1e-9
* step cap @CAP@
@SUPPLIES@
@INPUTS@
@LOADS@
xdut @PORTS@ @CELL@

* Save only measured vectors
@SAVES@

.control
set num_threads=1
@STEP_LIMIT@
echo "ital: loaded"

* Create the vectors that outlive a transient in the constant plot,
* as a vector made after a tran belongs to that tran's plot only
let settle = @SETTLE@
let floor = @FLOOR@
let dprev = 0
let sprev = 0
let dnow = 0
let snow = 0
let w = 0
let ramp = 0
let tries = 0
let settled = 0
let retried = 0
let t1 = 0
let t2 = 0
let tstop = 0
let tcharge = 0
let vstart = 0
let vend = 0
let d1 = 0
let d2 = 0
let s1 = 0
let s2 = 0
let q1 = 0
let q2 = 0
let delvto_now = 0

* Read each PMOS's own delvto before any alter
@BASES@

* Clear the window estimates
@SLOTS@

@POINTS@

* Count the Newton iterations and time points of every transient
rusage traniter tranpoints accept rejected
echo "ital: deck end"
.endc
.end
