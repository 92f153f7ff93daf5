* ------------------------------------------------------------------------------
* silent.sp : a deck that prints no figure
* ------------------------------------------------------------------------------
vsupply vdd 0 {vdd}
rload   vdd 0 1k
.control
op
.endc
.end
