* ==============================================================================
*  loop_filter.sp  second-order loop filter with trimmed R1
* ==============================================================================

.subckt loop_filter vctrl c1 t0 t1 t2 vdd vss

* ------------------------------------------------------------------------------
*  R1, base and switched series segments
* ------------------------------------------------------------------------------
* R1 = 680 + 110 t0 + 220 t1 + 480 t2 ohm plus the on switches, 720 to 1500
* ohm. With C1 = 90 pF the lowest code gives about 94 ns at the slow
* passives (x1.44 on R1 C1) and the highest about 86 ns at the fast ones
* (x0.64), so R1 C1 reaches the 89 ns target within 6 % at both ends. A bit
* high opens its switch and puts its segment in series.
* Every switch sits between vctrl and c1, which carry the same DC voltage, so
* an off switch has no drain-source voltage and leaks nothing out of the
* filter. The switches are sized for 10 to 20 ohm at ss.
R1b    vctrl r1a   {680*rscale}
R1s0   r1a   r1b   {110*rscale}
R1s1   r1b   r1c   {220*rscale}
R1s2   r1c   c1    {480*rscale}
Nr0    r1a   t0b   r1b   vss  nmos_lvt nfin=600 l=20n delvtrand={agauss(0,vtsigma,1)}
Nr1    r1b   t1b   r1c   vss  nmos_lvt nfin=600 l=20n delvtrand={agauss(0,vtsigma,1)}
Nr2    r1c   t2b   c1    vss  nmos_lvt nfin=800 l=20n delvtrand={agauss(0,vtsigma,1)}

* code inverters
Nt0p   t0b   t0    vdd   vdd  pmos_lvt nfin=8  l=20n delvtrand={agauss(0,vtsigma,1)}
Nt0n   t0b   t0    vss   vss  nmos_lvt nfin=4  l=20n delvtrand={agauss(0,vtsigma,1)}
Nt1p   t1b   t1    vdd   vdd  pmos_lvt nfin=8  l=20n delvtrand={agauss(0,vtsigma,1)}
Nt1n   t1b   t1    vss   vss  nmos_lvt nfin=4  l=20n delvtrand={agauss(0,vtsigma,1)}
Nt2p   t2b   t2    vdd   vdd  pmos_lvt nfin=8  l=20n delvtrand={agauss(0,vtsigma,1)}
Nt2n   t2b   t2    vss   vss  nmos_lvt nfin=4  l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  C1 and C2
* ------------------------------------------------------------------------------
* R1 C1 = 89 ns, near 1 kOhm, holds the damping near 1 at the trimmed gain
* Icp R1 Kvco / N of about 42 per microsecond, so a close from the nearest
* tap settles without the slow tail of R1 C1 (140 ns gave a damping of 1.2
* and tails past the 500 ns acquisition limit). C2 = C1 / 40 puts the C2 pole
* at 41 times the zero.
C1     c1    vss   {90p*cscale}
C2     vctrl vss   {2.25p*cscale}

* ------------------------------------------------------------------------------
*  Wire load
* ------------------------------------------------------------------------------
Cw_r1a  r1a   vss  {cwire}
Cw_r1b  r1b   vss  {cwire}
Cw_r1c  r1c   vss  {cwire}
Cw_t0b  t0b   vss  {cwire}
Cw_t1b  t1b   vss  {cwire}
Cw_t2b  t2b   vss  {cwire}
Cw_c1   c1    vss  {cwire}

.ends loop_filter
