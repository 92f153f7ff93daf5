* ------------------------------------------------------------------------------
* error.sp : a deck that names no known subcircuit
* ------------------------------------------------------------------------------
vsupply vdd 0 {vdd}
xbad vdd 0 no_such_cell
.control
op
.endc
.end
