* ==============================================================================
*  divider.sp  feedback divider by 8 to 15 and count prescaler
* ==============================================================================
* N = 8 + 4 p2 + 2 p1 + p0. fb follows the last cell output through two
* inverters. Every edge of the chain output is launched by a rising edge of
* its clock, so fb needs no retiming for the PFD.

.subckt divider fin fb p0 p1 p2 rst cnt_clk cnt_q0 cnt_q1 vdd vss

* ------------------------------------------------------------------------------
*  2/3 chain
* ------------------------------------------------------------------------------
xc1 fin f1 m2  m1 p0 rst vdd vss div23
xc2 f1  f2 m3  m2 p1 rst vdd vss div23
xc3 f2  f3 vdd m3 p2 rst vdd vss div23

* ------------------------------------------------------------------------------
*  fb buffer
* ------------------------------------------------------------------------------
Nmp_f1  fbb  f3   vdd  vdd pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmn_f1  fbb  f3   vss  vss nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}
Nmp_f2  fb   fbb  vdd  vdd pmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)} $ PFD and lock window
Nmn_f2  fb   fbb  vss  vss nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Count prescaler
* ------------------------------------------------------------------------------
* Its clear is tied off, so it keeps counting fin while rst holds the chain
* and the logic can count VCO cycles with the loop open.
xcnt fin cnt_clk cnt_q0 cnt_q1 vss vdd vss div4

* ------------------------------------------------------------------------------
*  Wire load
* ------------------------------------------------------------------------------
Cw_fbb  fbb  vss {cwire}
Cw_fb   fb   vss {cwire}

.ends divider
