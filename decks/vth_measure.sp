* constant-current threshold of @LABEL@
dc vgate 0 @SWEEP_END@ @SWEEP_STEP@
let logcurrent = log10(abs(i(@DRAIN@)))
meas dc threshold when logcurrent=@LOG_TARGET@
echo "ital: threshold @LABEL@"
print threshold
destroy all
