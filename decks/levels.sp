* ITAL operating points of @CELL@ at @CORNER@, one for each input vector
@MODELS@
.include "@NETLIST@"
.temp @TEMP@
@SUPPLIES@
@INPUTS@
xdut @PORTS@ @CELL@

.control
set num_threads=1
@VECTORS@
echo "ital: deck end"
.endc
.end
