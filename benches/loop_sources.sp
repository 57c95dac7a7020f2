* ==============================================================================
*  loop_sources.sp  control inputs of the loop benches
* ==============================================================================

Vdd     vdd 0 PWL(0 {vddstart} 1n {vdd})

* ------------------------------------------------------------------------------
*  Static codes through 1 kOhm
* ------------------------------------------------------------------------------
Vp0     p0_s 0 {p0*vdd}
Rp0     p0_s p0 1k
Vp1     p1_s 0 {p1*vdd}
Rp1     p1_s p1 1k
Vp2     p2_s 0 {p2*vdd}
Rp2     p2_s p2 1k
Vband0  band0_s 0 {band0*vdd}
Rband0  band0_s band0 1k
Vband1  band1_s 0 {band1*vdd}
Rband1  band1_s band1 1k
Vband2  band2_s 0 {band2*vdd}
Rband2  band2_s band2 1k
Vicp0   icp0_s 0 {icp0*vdd}
Ricp0   icp0_s icp0 1k
Vicp1   icp1_s 0 {icp1*vdd}
Ricp1   icp1_s icp1 1k
Vicp2   icp2_s 0 {icp2*vdd}
Ricp2   icp2_s icp2 1k
Vct0    ctrim0_s 0 {ctrim0*vdd}
Rct0    ctrim0_s ctrim0 1k
Vct1    ctrim1_s 0 {ctrim1*vdd}
Rct1    ctrim1_s ctrim1 1k
Vct2    ctrim2_s 0 {ctrim2*vdd}
Rct2    ctrim2_s ctrim2 1k
Vldo    ldo_en_s 0 {vdd}
Rldo    ldo_en_s ldo_en 1k
Vfall   fallback_s 0 0
Rfall   fallback_s fallback 1k

* ------------------------------------------------------------------------------
*  Start-up sequence through 1 kOhm, 20 ps edges
* ------------------------------------------------------------------------------
* The ring preset is released at tpreset. At tclose the pump is enabled, the
* precharge lets go, the regulator input moves from the tap to vctrl and the
* divider leaves reset. A run started in lock sets prehigh and the vsel bits
* to 0, so its filter is never precharged.
Vpreset preset_s 0 PWL(0 {vdd} {tpreset} {vdd} {tpreset+20p} 0)
Rpreset preset_s preset 1k
Vpre    pre_s 0 PWL(0 {prehigh*vdd} {tclose} {prehigh*vdd} {tclose+20p} 0)
Rpre    pre_s pre 1k
Vcpen   cp_en_s 0 PWL(0 0 {tclose} 0 {tclose+20p} {vdd})
Rcpen   cp_en_s cp_en 1k
Vrst    div_rst_s 0 PWL(0 {vdd} {tclose} {vdd} {tclose+20p} 0)
Rrst    div_rst_s div_rst 1k
Vsel0   vsel0_s 0 PWL(0 {vsel0*vdd} {tclose} {vsel0*vdd} {tclose+20p} 0)
Rsel0   vsel0_s vsel0 1k
Vsel1   vsel1_s 0 PWL(0 {vsel1*vdd} {tclose} {vsel1*vdd} {tclose+20p} 0)
Rsel1   vsel1_s vsel1 1k
Vsel2   vsel2_s 0 PWL(0 {vsel2*vdd} {tclose} {vsel2*vdd} {tclose+20p} 0)
Rsel2   vsel2_s vsel2 1k

* ------------------------------------------------------------------------------
*  Wire load on every bench-driven net
* ------------------------------------------------------------------------------
* A net with only gate capacitance on it is stiff under trapezoidal
* integration and stops the run with a time step too small.
Cw_p0       p0       0 {cwire}
Cw_p1       p1       0 {cwire}
Cw_p2       p2       0 {cwire}
Cw_band0    band0    0 {cwire}
Cw_band1    band1    0 {cwire}
Cw_band2    band2    0 {cwire}
Cw_icp0     icp0     0 {cwire}
Cw_icp1     icp1     0 {cwire}
Cw_icp2     icp2     0 {cwire}
Cw_ctrim0   ctrim0   0 {cwire}
Cw_ctrim1   ctrim1   0 {cwire}
Cw_ctrim2   ctrim2   0 {cwire}
Cw_ldo_en   ldo_en   0 {cwire}
Cw_fallback fallback 0 {cwire}
Cw_preset   preset   0 {cwire}
Cw_pre      pre      0 {cwire}
Cw_cp_en    cp_en    0 {cwire}
Cw_div_rst  div_rst  0 {cwire}
Cw_vsel0    vsel0    0 {cwire}
Cw_vsel1    vsel1    0 {cwire}
Cw_vsel2    vsel2    0 {cwire}
