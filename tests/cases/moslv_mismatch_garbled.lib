* Garbled copy of moslv_mismatch.lib: one value is not a number
* one-sigma deviations

.param sg13g2_lv_nmos_delvto_mm  = 0.004
.param sg13g2_lv_nmos_factuo_mm  = 0.006
.param sg13g2_lv_nmos_dw_mm      = 5e-9
.param sg13g2_lv_nmos_dl_mm      = 3e-9

.param sg13g2_lv_pmos_delvto_mm  = 0.0o2
.param sg13g2_lv_pmos_factuo_mm  = 0.003
.param sg13g2_lv_pmos_dw_mm      = 5e-9
.param sg13g2_lv_pmos_dl_mm      = 3e-9
