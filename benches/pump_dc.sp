* ==============================================================================
*  pump_dc.sp  pump and bias currents against held vctrl
* ==============================================================================

.param vtsigma=0

* With the pump disabled at -40 C its internal nodes float on femtoamperes and
* the operating point does not converge. A 10 GOhm shunt on every node fixes
* that and adds at most 40 pA to any metered current.
.option rshunt=1e10

* ------------------------------------------------------------------------------
*  Test cell
* ------------------------------------------------------------------------------
* One bias block feeding one pump. Logic levels come through 1 kOhm, and the
* LDO port is loaded with a copy of the LDO input diode. The bias outputs leave
* the cell so that the deck can meter them.
.subckt pump_cell vctrl cp_bias cp_pump ldo_bias ldo_load vdd vss
+ params: b0=0 b1=0 b2=0 upon=0 dnon=0 enable=1
Vb0    b0s   vss {vdd*b0}
Vb1    b1s   vss {vdd*b1}
Vb2    b2s   vss {vdd*b2}
Vup    ups   vss {vdd*upon}
Vupb   upbs  vss {vdd*(1-upon)}
Vdn    dns   vss {vdd*dnon}
Vdnb   dnbs  vss {vdd*(1-dnon)}
Ven    ens   vss {vdd*enable}
Rb0    b0s   b0   1k
Rb1    b1s   b1   1k
Rb2    b2s   b2   1k
Rup    ups   up   1k
Rupb   upbs  upb  1k
Rdn    dns   dn   1k
Rdnb   dnbs  dnb  1k
Ren    ens   en   1k
Rben   vdd   ben  1k

xbias  ben cp_bias ldo_bias vdd vss bias
Nldo   ldo_load ldo_load vdd vdd pmos_lvt nfin=4 l=40n delvtrand={agauss(0,vtsigma,1)}
xpump  up upb dn dnb b0 b1 b2 en vctrl cp_pump vdd vss charge_pump
.ends pump_cell

* ------------------------------------------------------------------------------
*  Supplies and held vctrl
* ------------------------------------------------------------------------------
Vdd    vdd   0   {vdd}
Vc     vc    0   0.25

* ------------------------------------------------------------------------------
*  Cell under test
* ------------------------------------------------------------------------------
* The bench appends one pump_cell instance per run as xcell, with its code and
* switch state. Vm meters the pump output, Vcp and Vldo the bias currents.
Vm     vc    out  0
Vcp    cpp   cpb  0
Vldo   ldl   ldb  0

* Only the window of 0.20 to 0.30 V is used, so the sweep starts there. Its
* first point is then solved from scratch, which moves the window ratios by
* 0.05 % and leak_na by 0.5 % (pump bench, tt, schematic, 05:29 UTC).
.dc Vc 0.20 0.30 0.01
