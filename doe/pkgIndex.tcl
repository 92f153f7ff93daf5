# ------------------------------------------------------------------------------
# pkgIndex.tcl : package index of the DOE sizing tool
# ------------------------------------------------------------------------------

package ifneeded doe 0.1 [list source [file join $dir doe.tcl]]
