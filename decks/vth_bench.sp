* ITAL single-device threshold bench at @CORNER@
@MODELS@
.temp @TEMP@
vgate gate 0 0
@DEVICES@

.control
set num_threads=1

* Print thresholds to ten digits, as echo gives only six
set numdgt=10

* Read each device's own delvto before any alter
@BASES@
echo "ital: loaded"

@STEPS@
.endc
.end
