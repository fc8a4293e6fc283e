* mismatch case: HV NMOS threshold 7 mV um, mobility 0.5 % um, width and
* length 3 nm; a PMOS set and an unrelated NMOS parameter beside them
.param sg13g2_hv_nmos_delvto_mm  = 0.007
.param sg13g2_hv_nmos_factuo_mm  = 0.005
.param sg13g2_hv_nmos_dw_mm      = 3e-9
.param sg13g2_hv_nmos_dl_mm      = 3e-9
.param sg13g2_hv_nmos_dtox_mm    = 1e-10

.param sg13g2_hv_pmos_delvto_mm  = 0.0045
.param sg13g2_hv_pmos_factuo_mm  = 0.004
.param sg13g2_hv_pmos_dw_mm      = 3e-9
.param sg13g2_hv_pmos_dl_mm      = 3e-9
