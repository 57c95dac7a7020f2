* ==============================================================================
*  vset.sp  LDO set-point mux, referenced taps, filter precharge
* ==============================================================================

.subckt vset vsel0 vsel1 vsel2 pre vset vctrl c1 vdd vss

* ------------------------------------------------------------------------------
*  Select and precharge drivers
* ------------------------------------------------------------------------------
* The select inverters carry the gates of the precharge tree as well.
Nmib0p   b0n    vsel0  vdd    vdd pmos_lvt nfin=4    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmib0n   b0n    vsel0  vss    vss nmos_lvt nfin=4    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmib1p   b1n    vsel1  vdd    vdd pmos_lvt nfin=4    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmib1n   b1n    vsel1  vss    vss nmos_lvt nfin=4    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmib2p   b2n    vsel2  vdd    vdd pmos_lvt nfin=4    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmib2n   b2n    vsel2  vss    vss nmos_lvt nfin=4    l=20n delvtrand={agauss(0,vtsigma,1)}

* pre buffer
Nmprenp  pren   pre    vdd    vdd pmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmprenn  pren   pre    vss    vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmpdrvp  pdrv   pren   vdd    vdd pmos_lvt nfin=16   l=20n delvtrand={agauss(0,vtsigma,1)}
Nmpdrvn  pdrv   pren   vss    vss nmos_lvt nfin=16   l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Tap reference and ladder, always on, 17 uA
* ------------------------------------------------------------------------------
* The ladder hangs from an NMOS diode at about 12 uA a fin, where its Vgs
* (0.46 V) moves by 2 % or less over the three corners, against 5 % for a
* ladder from vdd. The taps are 0.205 to 0.295 V at tt, 22.5 mV apart, so that
* the lowest stays above 0.20 V at ss and the highest below 0.30 V at ff.
Rhf      vdd    tht    {14.6k*rscale}
Nmhd     tht    tht    vss    vss nmos_lvt nfin=1    l=40n delvtrand={agauss(0,vtsigma,1)}
Rh0      tht    th5    {35.5k*rscale}
Rh1      th5    th4    {4.92k*rscale}
Rh2      th4    th3    {4.92k*rscale}
Rh3      th3    th2    {4.92k*rscale}
Rh4      th2    th1    {4.92k*rscale}
Rh5      th1    vss    {44.8k*rscale}

* ------------------------------------------------------------------------------
*  vset tree
* ------------------------------------------------------------------------------
* Codes 1 to 5 pass the taps th1 to th5, codes 6 and 7 th5. Code 0 opens the
* tree output and closes one wide transmission gate from vctrl, so in lock
* the LDO input sees vctrl through about 150 ohm and no series switches.
Nmva0    va     b1n    th1    vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmva2    va     vsel1  th2    vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmvb1    vb     b1n    th1    vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmvb3    vb     vsel1  th3    vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmvc4    vc     b0n    th4    vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmvc5    vc     vsel0  th5    vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmvloa   vlo    b0n    va     vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmvlob   vlo    vsel0  vb     vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmvhic   vhi    b1n    vc     vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmvhi5   vhi    vsel1  th5    vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmvlo    vtree  b2n    vlo    vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmvhi    vtree  vsel2  vhi    vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmvt     vset   sel0b  vtree  vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}

* code 0 decode
Nmd0p    dn1    vsel0  vdd    vdd pmos_lvt nfin=4    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmd1p    dn2    vsel1  dn1    vdd pmos_lvt nfin=4    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmd2p    sel0   vsel2  dn2    vdd pmos_lvt nfin=4    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmd0n    sel0   vsel0  vss    vss nmos_lvt nfin=1    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmd1n    sel0   vsel1  vss    vss nmos_lvt nfin=1    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmd2n    sel0   vsel2  vss    vss nmos_lvt nfin=1    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmsbp    sel0b  sel0   vdd    vdd pmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmsbn    sel0b  sel0   vss    vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}

* lock path
Nmtgn    vset   sel0   vctrl  vss nmos_lvt nfin=64   l=20n delvtrand={agauss(0,vtsigma,1)}
Nmtgp    vset   sel0b  vctrl  vdd pmos_lvt nfin=32   l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Precharge reference and ladder, on while pre is high
* ------------------------------------------------------------------------------
* The same diode density and ladder ratios as the tap ladder at 160 times
* the current, so the precharge taps match the LDO taps at every corner and
* settle C1 in time (about 70 ohm at a tap). Rl5 is 2 ohm short to leave room
* for the foot switch.
Rpf      vdd    tlt    {91*rscale}
Nmpd     tlt    tlt    foot   vss nmos_lvt nfin=140  l=40n delvtrand={agauss(0,vtsigma,1)}
Rl0      tlt    tl5    {142*rscale}
Rl1      tl5    tl4    {19.7*rscale}
Rl2      tl4    tl3    {19.7*rscale}
Rl3      tl3    tl2    {19.7*rscale}
Rl4      tl2    tl1    {19.7*rscale}
Rl5      tl1    foot   {177*rscale}
Nmfoot   foot   pdrv   vss    vss nmos_lvt nfin=2500 l=20n delvtrand={agauss(0,vtsigma,1)}  $ 2 ohm at tt

* ------------------------------------------------------------------------------
*  Precharge tree
* ------------------------------------------------------------------------------
* The same tree as above on the precharge taps, with code 0 on the 0.250 V
* tap. A path has at most three switches of about 13 ohm at ss. With pre low the
* ladder floats up to vdd and so does ptap, so the two output switches see a
* negative gate-source voltage but about 0.4 V across them.
Nmpa3    pa     b1n    tl3    vss nmos_lvt nfin=1200 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmpa2    pa     vsel1  tl2    vss nmos_lvt nfin=1200 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmpb1    pb     b1n    tl1    vss nmos_lvt nfin=1200 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmpb3    pb     vsel1  tl3    vss nmos_lvt nfin=1200 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmpc4    pc     b0n    tl4    vss nmos_lvt nfin=1200 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmpc5    pc     vsel0  tl5    vss nmos_lvt nfin=1200 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmploa   plo    b0n    pa     vss nmos_lvt nfin=1200 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmplob   plo    vsel0  pb     vss nmos_lvt nfin=1200 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmphic   phi    b1n    pc     vss nmos_lvt nfin=1200 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmphi5   phi    vsel1  tl5    vss nmos_lvt nfin=1200 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmplo    ptap   b2n    plo    vss nmos_lvt nfin=1200 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmphi    ptap   vsel2  phi    vss nmos_lvt nfin=1200 l=20n delvtrand={agauss(0,vtsigma,1)}

* output switches
Nmbc1    c1     pdrv   ptap   vss nmos_lvt nfin=1600 l=40n delvtrand={agauss(0,vtsigma,1)}  $ c1 carries C1, long for leakage
Nmbvc    vctrl  pdrv   ptap   vss nmos_lvt nfin=32   l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Wire load
* ------------------------------------------------------------------------------
Cw_b0n   b0n    vss {cwire}
Cw_b1n   b1n    vss {cwire}
Cw_b2n   b2n    vss {cwire}
Cw_pren  pren   vss {cwire}
Cw_pdrv  pdrv   vss {cwire}
Cw_th1   th1    vss {cwire}
Cw_th2   th2    vss {cwire}
Cw_th3   th3    vss {cwire}
Cw_th4   th4    vss {cwire}
Cw_th5   th5    vss {cwire}
Cw_va    va     vss {cwire}
Cw_vb    vb     vss {cwire}
Cw_vc    vc     vss {cwire}
Cw_vlo   vlo    vss {cwire}
Cw_vhi   vhi    vss {cwire}
Cw_vset  vset   vss {cwire}
Cw_vtree vtree  vss {cwire}
Cw_tht   tht    vss {cwire}
Cw_tlt   tlt    vss {cwire}
Cw_sel0  sel0   vss {cwire}
Cw_sel0b sel0b  vss {cwire}
Cw_dn1   dn1    vss {cwire}
Cw_dn2   dn2    vss {cwire}
Cw_tl1   tl1    vss {cwire}
Cw_tl2   tl2    vss {cwire}
Cw_tl3   tl3    vss {cwire}
Cw_tl4   tl4    vss {cwire}
Cw_tl5   tl5    vss {cwire}
Cw_foot  foot   vss {cwire}
Cw_pa    pa     vss {cwire}
Cw_pb    pb     vss {cwire}
Cw_pc    pc     vss {cwire}
Cw_plo   plo    vss {cwire}
Cw_phi   phi    vss {cwire}
Cw_ptap  ptap   vss {cwire}

.ends vset
