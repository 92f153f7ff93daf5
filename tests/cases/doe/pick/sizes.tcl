# sizes of the sizing-step tests, hand-written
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
