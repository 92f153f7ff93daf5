# ------------------------------------------------------------------------------
# ten_factors.tcl : ten-factor study of the hypercube plan tests
# ------------------------------------------------------------------------------

factor w_pu   0.15  0.60  size
factor w_pd   0.15  0.60  size
factor w_ax   0.15  0.60  size
factor vdd    1.08  1.32  supply
factor temp   -40   125   temperature
factor nproc  -1    1     process
factor pproc  -1    1     process
factor dvt_pd_l    -3  3  local
factor dvt_pd_r    -3  3  local
factor dbeta_ax_l  -3  3  local

response snm_q0
response snm_q1
sides snm snm_q0 snm_q1

plan hypercube  -kind hypercube  -runs 140  -seed 1  -candidates 20
plan screening  -kind screening  -centre 4
