* synthetic corner parameters in the kit's forms
.param sw_cap_mim_ca = {2e-15+corner_factor*2.299999999999998e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)
.param sw_cap_mim_dw = {1.5e-07+corner_factor*-9.499999999999999e-08} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)
.param   tc1sky130_fd_pr__res_generic_pobody= 0.514e-3
.param sw_garbled = {corner_factor*2.0}
