* ------------------------------------------------------------------------------
* nan.sp : a deck that prints its figure as nan
* ------------------------------------------------------------------------------
vsupply vdd 0 {vdd}
rload   vdd 0 1k
.control
op
echo "figure = nan"
.endc
.end
