* ITAL arc deck: @CELL@ at @CORNER@, @TITLE@
.lib "@MODELS@" @PROCESS@
.include "@NETLIST@"
.temp @TEMP@
* Tighten trtol and chgtol, as the defaults left slews 0.8% off a finer run
* Relax abstol to 1 nA, as tighter values stalled the step at the stop time
.option method=gear trtol=0.15 chgtol=1e-16 abstol=1e-9
@SUPPLIES@
@INPUTS@
@LOADS@
xdut @PORTS@ @CELL@

.control
set num_threads=1
echo "ital: loaded"

* Start every load with no window estimate
let settle = @SETTLE@
let floor = @FLOOR@
@SLOTS@

@POINTS@
echo "ital: deck end"
.endc
.end
