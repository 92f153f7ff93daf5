# widths of the design-point run tables beside this file, um
# written by the doe package from the cell's sizes file, do not edit
set w_pu 0.15
set w_pd 0.3
set w_ax 0.15
set w_rd 0.3
set w_ra 0.3
