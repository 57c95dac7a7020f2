* ==============================================================================
*  vset.sp  LDO set-point mux, taps and loop filter precharge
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
*  Tap ladder, always on, 12.5 uA
* ------------------------------------------------------------------------------
Rh0      vdd    th5    {32k*rscale}
Rh1      th5    th4    {2k*rscale}
Rh2      th4    th3    {2k*rscale}
Rh3      th3    th2    {2k*rscale}
Rh4      th2    th1    {2k*rscale}
Rh5      th1    vss    {16k*rscale}

* ------------------------------------------------------------------------------
*  vset tree
* ------------------------------------------------------------------------------
* Code 0 passes vctrl, codes 1 to 5 the taps th1 to th5, codes 6 and 7 th5.
Nmva0    va     b1n    vctrl  vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmva2    va     vsel1  th2    vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmvb1    vb     b1n    th1    vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmvb3    vb     vsel1  th3    vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmvc4    vc     b0n    th4    vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmvc5    vc     vsel0  th5    vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmvloa   vlo    b0n    va     vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmvlob   vlo    vsel0  vb     vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmvhic   vhi    b1n    vc     vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmvhi5   vhi    vsel1  th5    vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmvlo    vset   b2n    vlo    vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}
Nmvhi    vset   vsel2  vhi    vss nmos_lvt nfin=2    l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Precharge ladder, on while pre is high
* ------------------------------------------------------------------------------
* The ladder is 224 ohm, so its taps settle C1 in time. Rl5 is 2 ohm short
* to leave room for the foot switch.
Rl0      vdd    tl5    {128*rscale}
Rl1      tl5    tl4    {8*rscale}
Rl2      tl4    tl3    {8*rscale}
Rl3      tl3    tl2    {8*rscale}
Rl4      tl2    tl1    {8*rscale}
Rl5      tl1    foot   {62*rscale}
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
