* ==============================================================================
*  loop_filter.sp  second-order loop filter with trimmed C1
* ==============================================================================

.subckt loop_filter vctrl c1 t0 t1 t2 vdd vss

* ------------------------------------------------------------------------------
*  Zero resistor
* ------------------------------------------------------------------------------
R1     vctrl c1    {1k*rscale}

* ------------------------------------------------------------------------------
*  C1, base and bottom-plate switched segments
* ------------------------------------------------------------------------------
* C1 = 38 pF + 13 pF x code, 90 pF at code 4. The switches are sized to one
* time constant (2.7 ns, 3 % of R1 C1) so the zero moves by a few per cent at
* most, and every switch has full vdd on its gate.
C1b    c1    vss   {38p*cscale}
C1s0   c1    b0    {13p*cscale}
C1s1   c1    b1    {26p*cscale}
C1s2   c1    b2    {52p*cscale}
Ns0    b0    t0    vss   vss  nmos_lvt nfin=36  l=20n delvtrand={agauss(0,vtsigma,1)}
Ns1    b1    t1    vss   vss  nmos_lvt nfin=72  l=20n delvtrand={agauss(0,vtsigma,1)}
Ns2    b2    t2    vss   vss  nmos_lvt nfin=144 l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  C2 = C1 / 40, trimmed with the same code
* ------------------------------------------------------------------------------
C2b    vctrl vss   {0.95p*cscale}
C2s0   vctrl e0    {0.325p*cscale}
C2s1   vctrl e1    {0.65p*cscale}
C2s2   vctrl e2    {1.3p*cscale}
Ne0    e0    t0    vss   vss  nmos_lvt nfin=1   l=20n delvtrand={agauss(0,vtsigma,1)}
Ne1    e1    t1    vss   vss  nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Ne2    e2    t2    vss   vss  nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Wire load
* ------------------------------------------------------------------------------
Cw_c1  c1    vss   {cwire}
Cw_b0  b0    vss   {cwire}
Cw_b1  b1    vss   {cwire}
Cw_b2  b2    vss   {cwire}
Cw_e0  e0    vss   {cwire}
Cw_e1  e1    vss   {cwire}
Cw_e2  e2    vss   {cwire}

.ends loop_filter
