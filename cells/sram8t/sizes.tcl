# ------------------------------------------------------------------------------
# sizes.tcl : drawn widths and lengths of the 8T bitcell, um
# ------------------------------------------------------------------------------
# Chosen by hand from signoff sim runs at the corners, for the reasons in the
# datasheet "sram8t_cell, dual-port 8T SRAM bitcell", section 3. The DOE tool
# rewrites this file when it picks sizes.

set w_pu 0.15
set l_pu 0.45
set w_pd 0.30
set l_pd 0.13
set w_ax 0.15
set l_ax 0.13
set w_rd 0.30
set l_rd 0.13
set w_ra 0.30
set l_ra 0.13
