* ==============================================================================
*  charge_pump.sp  source-switched current-steering charge pump
* ==============================================================================

.subckt charge_pump up upb dn dnb icp0 icp1 icp2 en vctrl ibias vdd vss

* ------------------------------------------------------------------------------
*  Enable
* ------------------------------------------------------------------------------
Nenp   enb   en    vdd   vdd  pmos_lvt nfin=1  l=20n delvtrand={agauss(0,vtsigma,1)}
Nenn   enb   en    vss   vss  nmos_lvt nfin=1  l=20n delvtrand={agauss(0,vtsigma,1)}

* Disabling clamps both gate rails, so the output devices leak only.
Nclp   vbp   en    vdd   vdd  pmos_lvt nfin=4  l=20n delvtrand={agauss(0,vtsigma,1)}
Ncln   vbn   enb   vss   vss  nmos_lvt nfin=8  l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Switch drivers
* ------------------------------------------------------------------------------
* The vctrl switches take upb and dn through transmission gates and the dump
* switch takes up, so all three follow their ports with no gate delay. With
* en low the transmission gates open and the vctrl switches are held off.
* dnb is not used.

* UP to vctrl, low while up and en
Ngun   gup   en    upb   vss  nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Ngup   gup   enb   upb   vdd  pmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Ngux   gup   en    vdd   vdd  pmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}

* DN to vctrl, high while dn and en
Ngdn   gdn   en    dn    vss  nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Ngdp   gdn   enb   dn    vdd  pmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}
Ngdx   gdn   enb   vss   vss  nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Current code
* ------------------------------------------------------------------------------
* Each code finger sits either in the input diode (bit low) or in the second
* mirror (bit high). The input diode has 11 + (7 - code) fins and the mirror
* 10 + code, so each code step raises the current by 15 to 17 %. The finger
* switches are in the drains, where their drop does not change the gate
* drive.

* bases
Npd0   ibias ibias vdd   vdd  pmos_lvt nfin=11 l=40n delvtrand={agauss(0,vtsigma,1)}
Npm0   vbn   ibias vdd   vdd  pmos_lvt nfin=10 l=40n delvtrand={agauss(0,vtsigma,1)}

* fingers
Nf1    f1    ibias vdd   vdd  pmos_lvt nfin=1  l=40n delvtrand={agauss(0,vtsigma,1)}
Nfd1   ibias icp0  f1    vdd  pmos_lvt nfin=2  l=20n delvtrand={agauss(0,vtsigma,1)}
Nfm1   vbn   icp0  f1    vss  nmos_lvt nfin=2  l=20n delvtrand={agauss(0,vtsigma,1)}
Nf2    f2    ibias vdd   vdd  pmos_lvt nfin=2  l=40n delvtrand={agauss(0,vtsigma,1)}
Nfd2   ibias icp1  f2    vdd  pmos_lvt nfin=4  l=20n delvtrand={agauss(0,vtsigma,1)}
Nfm2   vbn   icp1  f2    vss  nmos_lvt nfin=4  l=20n delvtrand={agauss(0,vtsigma,1)}
Nf4    f4    ibias vdd   vdd  pmos_lvt nfin=4  l=40n delvtrand={agauss(0,vtsigma,1)}
Nfd4   ibias icp2  f4    vdd  pmos_lvt nfin=8  l=20n delvtrand={agauss(0,vtsigma,1)}
Nfm4   vbn   icp2  f4    vss  nmos_lvt nfin=8  l=20n delvtrand={agauss(0,vtsigma,1)}

* sink diode, 1/4 of a DN leg, sharing the replica's switch
Nnd    vbn   vbn   srdn  vss  nmos_lvt nfin=4  l=40n delvtrand={agauss(0,vtsigma,1)}
Nncap  vss   vbn   vss   vss  nmos_lvt nfin=20 l=1u  delvtrand={agauss(0,vtsigma,1)} $ holds vbn at DN edges

* ------------------------------------------------------------------------------
*  UP leg
* ------------------------------------------------------------------------------
* The tail is steered by a pair whose gates swing rail to rail. The off device
* sees a positive gate-source voltage, which keeps its leakage out of vctrl.
* The dump switch is a quarter of the vctrl switch on purpose. uts then sits
* higher between pulses, and the charge it gives up when the pulse starts
* makes up for the tail charge lost to dump as the pulse ends.
Nupt   uts   vbp   vdd   vdd  pmos_lvt nfin=8  l=40n delvtrand={agauss(0,vtsigma,1)}
Nup    vctrl gup   uts   vdd  pmos_lvt nfin=16 l=20n delvtrand={agauss(0,vtsigma,1)}
Nupd   dump  up    uts   vdd  pmos_lvt nfin=4  l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  DN leg
* ------------------------------------------------------------------------------
* The switch sits in the source of the sink so that the sink keeps its
* saturation margin with vctrl at 0.20 V.
Ndn    vctrl vbn   sdn   vss  nmos_lvt nfin=16 l=40n delvtrand={agauss(0,vtsigma,1)}
Ndns   sdn   gdn   vss   vss  nmos_lvt nfin=12 l=40n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  UP bias
* ------------------------------------------------------------------------------
* vbp is a diode fed by a copy of the DN sink. The amplifier adds the few per
* cent that make the replica node sit at vctrl, which makes Iup equal Idn
* there. The diode keeps vbp a low-impedance node, so the replica node alone
* sets the loop pole and the loop stays stable.

* diode
Ndpt   vbp   vbp   vdd   vdd  pmos_lvt nfin=2  l=40n delvtrand={agauss(0,vtsigma,1)}
Ndpn   vbp   vbn   vss   vss  nmos_lvt nfin=3  l=40n delvtrand={agauss(0,vtsigma,1)}

* replica of both legs, switches on
Nrupt  srup  vbp   vdd   vdd  pmos_lvt nfin=2  l=40n delvtrand={agauss(0,vtsigma,1)}
Nrup   rep   vss   srup  vdd  pmos_lvt nfin=4  l=20n delvtrand={agauss(0,vtsigma,1)}
Nrdn   rep   vbn   srdn  vss  nmos_lvt nfin=4  l=40n delvtrand={agauss(0,vtsigma,1)}
Nrdns  srdn  vdd   vss   vss  nmos_lvt nfin=6  l=40n delvtrand={agauss(0,vtsigma,1)}
Nrcap  vdd   rep   vdd   vdd  pmos_lvt nfin=10 l=1u  delvtrand={agauss(0,vtsigma,1)} $ loop pole

* amplifier, weak-inversion pair for headroom
Nbt    ta    vbp   vdd   vdd  pmos_lvt nfin=1  l=40n delvtrand={agauss(0,vtsigma,1)}
Nbi1   ba1   rep   ta    vdd  pmos_lvt nfin=16 l=20n delvtrand={agauss(0,vtsigma,1)}
Nbi2   vbp   vctrl ta    vdd  pmos_lvt nfin=16 l=20n delvtrand={agauss(0,vtsigma,1)}
Nbl1   ba1   ba1   vss   vss  nmos_lvt nfin=16 l=20n delvtrand={agauss(0,vtsigma,1)}
Nbl2   vbp   ba1   vss   vss  nmos_lvt nfin=16 l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Dump buffer
* ------------------------------------------------------------------------------
* Unity-gain follower of vctrl with a tail of twice Iup. The output load is
* twice the diode, so at zero offset the buffer sinks the UP current that is
* steered to the dump node between pulses.
Nft    tf    vbp   vdd   vdd  pmos_lvt nfin=16 l=40n delvtrand={agauss(0,vtsigma,1)}
Nfi1   fa1   vctrl tf    vdd  pmos_lvt nfin=80 l=20n delvtrand={agauss(0,vtsigma,1)}
Nfi2   dump  dump  tf    vdd  pmos_lvt nfin=80 l=20n delvtrand={agauss(0,vtsigma,1)}
Nfl1   fa1   fa1   vss   vss  nmos_lvt nfin=40 l=20n delvtrand={agauss(0,vtsigma,1)}
Nfl2   dump  fa1   vss   vss  nmos_lvt nfin=80 l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Wire load
* ------------------------------------------------------------------------------
Cw_enb    enb    vss {cwire}
Cw_gup    gup    vss {cwire}
Cw_gdn    gdn    vss {cwire}
Cw_vbp    vbp    vss {cwire}
Cw_vbn    vbn    vss {cwire}
Cw_f1     f1     vss {cwire}
Cw_f2     f2     vss {cwire}
Cw_f4     f4     vss {cwire}
Cw_uts    uts    vss {cwire}
Cw_sdn    sdn    vss {cwire}
Cw_dump   dump   vss {cwire}
Cw_srup   srup   vss {cwire}
Cw_rep    rep    vss {cwire}
Cw_srdn   srdn   vss {cwire}
Cw_ta     ta     vss {cwire}
Cw_ba1    ba1    vss {cwire}
Cw_tf     tf     vss {cwire}
Cw_fa1    fa1    vss {cwire}
Cw_vctrl  vctrl  vss {cwire}

.ends charge_pump
