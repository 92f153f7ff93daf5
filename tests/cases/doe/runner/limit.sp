* ------------------------------------------------------------------------------
* limit.sp : a deck whose output reports the iteration limit
* ------------------------------------------------------------------------------
* A DC point that truly runs out of iterations is hard to build on purpose,
* so this deck prints ngspice's own message to test how the runner reads it.
vsupply vdd 0 {vdd}
rload   vdd 0 1k
.control
op
echo "doAnalyses: iteration limit reached"
echo "figure = 1.0"
.endc
.end
