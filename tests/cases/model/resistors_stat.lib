* statistical sheet resistances for the model's sheet-spread test, laid out as the kit's file
.param num_sigmas=1
.param  mc_rsh_rhigh = 'gauss(rsh_rhigh_norm, 0.0833,  num_sigmas)'
.param  mc_rsh_rsil  = 'gauss(rsh_rsil_norm, 0.0467,  num_sigmas)'
.param  mc_rsh_rppd  = 'gauss(rsh_rppd_norm, 0.033,  num_sigmas)'
