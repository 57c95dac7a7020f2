* ==============================================================================
*  loop_filter.sp  second-order loop filter with trimmed R1
* ==============================================================================

.subckt loop_filter vctrl c1 t0 t1 t2 vdd vss

* ------------------------------------------------------------------------------
*  R1, base and switched series segments
* ------------------------------------------------------------------------------
* R1 = 680 + 110 t0 + 220 t1 + 480 t2 ohm plus the on switches, 720 to 1500
* ohm. That spans 1/1.44 to 1/0.64 of the 1 kOhm nominal, so R1 C1 trims to
* within about 7 % over the whole cscale x rscale spread. A bit high opens
* its switch and puts its segment in series.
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
* R1 C1 = 140 ns at the nominal R1, and C2 = C1 / 40 puts the C2 pole at 41
* times the zero. With Icp R1 Kvco / N trimmed to 42 per microsecond the
* linear loop gives 7.2 to 14.7 MHz and at most 1.4 dB of peaking over the
* measured S (2.0 to 8.3 per volt), N = 8 to 13 and the pump code steps, and
* 7.0 to 15.3 MHz with 10 % errors in the gain count and the trim.
C1     c1    vss   {140p*cscale}
C2     vctrl vss   {3.5p*cscale}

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
