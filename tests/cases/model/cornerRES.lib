* resistor corners for the model's sheet-spread test, laid out as the kit's cornerRES.lib
.LIB res_typ
  .param rsh_rhigh = 1360
  .param rsh_rppd  = 260.0
  .param rsh_rsil  = 7.0
.ENDL res_typ

.LIB res_wcs_mismatch
  .param rsh_rhigh = 1700
  .param rsh_rppd  = 286.0
  .param rsh_rsil  = 7.98
.ENDL res_wcs_mismatch
