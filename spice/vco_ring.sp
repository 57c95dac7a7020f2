* ==============================================================================
*  vco_ring.sp  coupled four-ring oscillator, twelve phases
* ==============================================================================

.subckt vco_ring vreg vss band0 band1 band2 preset fallback a0 a1 a2 b0 b1 b2 c0 c1 c2 d0 d1 d2

* ------------------------------------------------------------------------------
*  Control lines in the vreg domain
* ------------------------------------------------------------------------------
* A vdd-level input drives a vreg gate without static current, because the
* input high level is above vreg.

* input inverters
Niprp       presetb  preset   vreg     vreg  pmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Niprn       presetb  preset   vss      vss   nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nifbp       fallbackb fallback vreg     vreg  pmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nifbn       fallbackb fallback vss      vss   nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nifvp       fbon     fallbackb vreg     vreg  pmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nifvn       fbon     fallbackb vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}

* ring enables
* Ring A has a NAND with one input tied high so that its enable sees the
* same two gate delays as rings B to D after preset falls.
Nsapa       stopa    presetb  vreg     vreg  pmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nsapb       stopa    vreg     vreg     vreg  pmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nsana       stopa    presetb  sax      vss   nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nsanb       sax      vreg     vss      vss   nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nrap        runa     stopa    vreg     vreg  pmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nran        runa     stopa    vss      vss   nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nsbpa       stopb    presetb  vreg     vreg  pmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nsbpb       stopb    fallbackb vreg     vreg  pmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nsbna       stopb    presetb  sbx      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nsbnb       sbx      fallbackb vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nrbp        runb     stopb    vreg     vreg  pmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nrbn        runb     stopb    vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}

* band lines
* Each line is a NAND of the band bit and the ring enable, so a stopped ring
* has every starver finger off.
Nbp0apa     bp0a     band0    vreg     vreg  pmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbp0apb     bp0a     runa     vreg     vreg  pmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbp0ana     bp0a     band0    bp0ax    vss   nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbp0anb     bp0ax    runa     vss      vss   nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbn0ap      bn0a     bp0a     vreg     vreg  pmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbn0an      bn0a     bp0a     vss      vss   nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbp1apa     bp1a     band1    vreg     vreg  pmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbp1apb     bp1a     runa     vreg     vreg  pmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbp1ana     bp1a     band1    bp1ax    vss   nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbp1anb     bp1ax    runa     vss      vss   nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbn1ap      bn1a     bp1a     vreg     vreg  pmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbn1an      bn1a     bp1a     vss      vss   nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbp2apa     bp2a     band2    vreg     vreg  pmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbp2apb     bp2a     runa     vreg     vreg  pmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbp2ana     bp2a     band2    bp2ax    vss   nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbp2anb     bp2ax    runa     vss      vss   nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbn2ap      bn2a     bp2a     vreg     vreg  pmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbn2an      bn2a     bp2a     vss      vss   nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbp0bpa     bp0b     band0    vreg     vreg  pmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbp0bpb     bp0b     runb     vreg     vreg  pmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbp0bna     bp0b     band0    bp0bx    vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbp0bnb     bp0bx    runb     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbn0bp      bn0b     bp0b     vreg     vreg  pmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbn0bn      bn0b     bp0b     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbp1bpa     bp1b     band1    vreg     vreg  pmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbp1bpb     bp1b     runb     vreg     vreg  pmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbp1bna     bp1b     band1    bp1bx    vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbp1bnb     bp1bx    runb     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbn1bp      bn1b     bp1b     vreg     vreg  pmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbn1bn      bn1b     bp1b     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbp2bpa     bp2b     band2    vreg     vreg  pmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbp2bpb     bp2b     runb     vreg     vreg  pmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbp2bna     bp2b     band2    bp2bx    vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbp2bnb     bp2bx    runb     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbn2bp      bn2b     bp2b     vreg     vreg  pmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nbn2bn      bn2b     bp2b     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Rings
* ------------------------------------------------------------------------------

* ring A
Xa0 a0 a1 vreg vss runa stopa bn0a bn1a bn2a bp0a bp1a bp2a vco_stage
Xa1 a1 a2 vreg vss runa stopa bn0a bn1a bn2a bp0a bp1a bp2a vco_stage
Xa2 a2 a0 vreg vss runa stopa bn0a bn1a bn2a bp0a bp1a bp2a vco_stage

* ring B
Xb0 b0 b1 vreg vss runb stopb bn0b bn1b bn2b bp0b bp1b bp2b vco_stage
Xb1 b1 b2 vreg vss runb stopb bn0b bn1b bn2b bp0b bp1b bp2b vco_stage
Xb2 b2 b0 vreg vss runb stopb bn0b bn1b bn2b bp0b bp1b bp2b vco_stage

* ring C
Xc0 c0 c1 vreg vss runb stopb bn0b bn1b bn2b bp0b bp1b bp2b vco_stage
Xc1 c1 c2 vreg vss runb stopb bn0b bn1b bn2b bp0b bp1b bp2b vco_stage
Xc2 c2 c0 vreg vss runb stopb bn0b bn1b bn2b bp0b bp1b bp2b vco_stage

* ring D
Xd0 d0 d1 vreg vss runb stopb bn0b bn1b bn2b bp0b bp1b bp2b vco_stage
Xd1 d1 d2 vreg vss runb stopb bn0b bn1b bn2b bp0b bp1b bp2b vco_stage
Xd2 d2 d0 vreg vss runb stopb bn0b bn1b bn2b bp0b bp1b bp2b vco_stage

* ------------------------------------------------------------------------------
*  Coupling capacitors and isolation switches
* ------------------------------------------------------------------------------
* Every branch is switch, capacitor, switch, so that every ring node sees the
* same two switches. In fallback both plates are pulled to vss.

* branch a0 b0
Cc_a0b0   pa0b0 qa0b0 {40f*cscale}
Nsnx_a0b0   pa0b0    fallbackb a0       vss   nmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nspx_a0b0   pa0b0    fbon     a0       vreg  pmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nplx_a0b0   pa0b0    fbon     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nsny_a0b0   qa0b0    fallbackb b0       vss   nmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nspy_a0b0   qa0b0    fbon     b0       vreg  pmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nply_a0b0   qa0b0    fbon     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}

* branch b0 c0
Cc_b0c0   pb0c0 qb0c0 {40f*cscale}
Nsnx_b0c0   pb0c0    fallbackb b0       vss   nmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nspx_b0c0   pb0c0    fbon     b0       vreg  pmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nplx_b0c0   pb0c0    fbon     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nsny_b0c0   qb0c0    fallbackb c0       vss   nmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nspy_b0c0   qb0c0    fbon     c0       vreg  pmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nply_b0c0   qb0c0    fbon     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}

* branch c0 d0
Cc_c0d0   pc0d0 qc0d0 {40f*cscale}
Nsnx_c0d0   pc0d0    fallbackb c0       vss   nmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nspx_c0d0   pc0d0    fbon     c0       vreg  pmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nplx_c0d0   pc0d0    fbon     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nsny_c0d0   qc0d0    fallbackb d0       vss   nmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nspy_c0d0   qc0d0    fbon     d0       vreg  pmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nply_c0d0   qc0d0    fbon     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}

* branch d0 a1
Cc_d0a1   pd0a1 qd0a1 {40f*cscale}
Nsnx_d0a1   pd0a1    fallbackb d0       vss   nmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nspx_d0a1   pd0a1    fbon     d0       vreg  pmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nplx_d0a1   pd0a1    fbon     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nsny_d0a1   qd0a1    fallbackb a1       vss   nmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nspy_d0a1   qd0a1    fbon     a1       vreg  pmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nply_d0a1   qd0a1    fbon     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}

* branch a1 b1
Cc_a1b1   pa1b1 qa1b1 {40f*cscale}
Nsnx_a1b1   pa1b1    fallbackb a1       vss   nmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nspx_a1b1   pa1b1    fbon     a1       vreg  pmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nplx_a1b1   pa1b1    fbon     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nsny_a1b1   qa1b1    fallbackb b1       vss   nmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nspy_a1b1   qa1b1    fbon     b1       vreg  pmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nply_a1b1   qa1b1    fbon     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}

* branch b1 c1
Cc_b1c1   pb1c1 qb1c1 {40f*cscale}
Nsnx_b1c1   pb1c1    fallbackb b1       vss   nmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nspx_b1c1   pb1c1    fbon     b1       vreg  pmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nplx_b1c1   pb1c1    fbon     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nsny_b1c1   qb1c1    fallbackb c1       vss   nmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nspy_b1c1   qb1c1    fbon     c1       vreg  pmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nply_b1c1   qb1c1    fbon     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}

* branch c1 d1
Cc_c1d1   pc1d1 qc1d1 {40f*cscale}
Nsnx_c1d1   pc1d1    fallbackb c1       vss   nmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nspx_c1d1   pc1d1    fbon     c1       vreg  pmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nplx_c1d1   pc1d1    fbon     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nsny_c1d1   qc1d1    fallbackb d1       vss   nmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nspy_c1d1   qc1d1    fbon     d1       vreg  pmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nply_c1d1   qc1d1    fbon     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}

* branch d1 a2
Cc_d1a2   pd1a2 qd1a2 {40f*cscale}
Nsnx_d1a2   pd1a2    fallbackb d1       vss   nmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nspx_d1a2   pd1a2    fbon     d1       vreg  pmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nplx_d1a2   pd1a2    fbon     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nsny_d1a2   qd1a2    fallbackb a2       vss   nmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nspy_d1a2   qd1a2    fbon     a2       vreg  pmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nply_d1a2   qd1a2    fbon     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}

* branch a2 b2
Cc_a2b2   pa2b2 qa2b2 {40f*cscale}
Nsnx_a2b2   pa2b2    fallbackb a2       vss   nmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nspx_a2b2   pa2b2    fbon     a2       vreg  pmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nplx_a2b2   pa2b2    fbon     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nsny_a2b2   qa2b2    fallbackb b2       vss   nmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nspy_a2b2   qa2b2    fbon     b2       vreg  pmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nply_a2b2   qa2b2    fbon     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}

* branch b2 c2
Cc_b2c2   pb2c2 qb2c2 {40f*cscale}
Nsnx_b2c2   pb2c2    fallbackb b2       vss   nmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nspx_b2c2   pb2c2    fbon     b2       vreg  pmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nplx_b2c2   pb2c2    fbon     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nsny_b2c2   qb2c2    fallbackb c2       vss   nmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nspy_b2c2   qb2c2    fbon     c2       vreg  pmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nply_b2c2   qb2c2    fbon     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}

* branch c2 d2
Cc_c2d2   pc2d2 qc2d2 {40f*cscale}
Nsnx_c2d2   pc2d2    fallbackb c2       vss   nmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nspx_c2d2   pc2d2    fbon     c2       vreg  pmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nplx_c2d2   pc2d2    fbon     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nsny_c2d2   qc2d2    fallbackb d2       vss   nmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nspy_c2d2   qc2d2    fbon     d2       vreg  pmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nply_c2d2   qc2d2    fbon     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}

* branch d2 a0
Cc_d2a0   pd2a0 qd2a0 {40f*cscale}
Nsnx_d2a0   pd2a0    fallbackb d2       vss   nmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nspx_d2a0   pd2a0    fbon     d2       vreg  pmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nplx_d2a0   pd2a0    fbon     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Nsny_d2a0   qd2a0    fallbackb a0       vss   nmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nspy_d2a0   qd2a0    fbon     a0       vreg  pmos_lvt nfin=16  l=20n delvtrand={agauss(0,vtsigma,1)}
Nply_d2a0   qd2a0    fbon     vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Fallback load
* ------------------------------------------------------------------------------
* The coupling load that a node sees through its switches stays near 3 fF at
* every corner, so most of the fallback load is MOS capacitance, which does not
* follow cscale. Each ring A node has an NMOS and a PMOS capacitor whose plates
* go to vss and vreg in fallback and float otherwise. Rings B to D carry the
* same devices with the plate switches held off, so every node sees the same
* parasitics in the 12-phase mode.
* The plate switches are only 2 fins, so that their resistance hides part of
* the load in the high bands and at ss, as the isolation switches do with the
* coupling capacitors.

* ring A
Cf_a0       a0       fa0      {1.0f*cscale}
Nfn_a0      fa0      a0       fa0      vss   nmos_lvt nfin=36  l=20n delvtrand={agauss(0,vtsigma,1)}
Nfl_a0      fa0      fbon     vss      vss   nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}  $ weak, hides the load at high frequency
Nfp_a0      ga0      a0       ga0      vreg  pmos_lvt nfin=64  l=20n delvtrand={agauss(0,vtsigma,1)}  $ slows the low bands at ff
Nfh_a0      ga0      fallbackb vreg     vreg  pmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}  $ weak, hides the load at high frequency
Cf_a1       a1       fa1      {1.0f*cscale}
Nfn_a1      fa1      a1       fa1      vss   nmos_lvt nfin=36  l=20n delvtrand={agauss(0,vtsigma,1)}
Nfl_a1      fa1      fbon     vss      vss   nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}  $ weak, hides the load at high frequency
Nfp_a1      ga1      a1       ga1      vreg  pmos_lvt nfin=64  l=20n delvtrand={agauss(0,vtsigma,1)}  $ slows the low bands at ff
Nfh_a1      ga1      fallbackb vreg     vreg  pmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}  $ weak, hides the load at high frequency
Cf_a2       a2       fa2      {1.0f*cscale}
Nfn_a2      fa2      a2       fa2      vss   nmos_lvt nfin=36  l=20n delvtrand={agauss(0,vtsigma,1)}
Nfl_a2      fa2      fbon     vss      vss   nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}  $ weak, hides the load at high frequency
Nfp_a2      ga2      a2       ga2      vreg  pmos_lvt nfin=64  l=20n delvtrand={agauss(0,vtsigma,1)}  $ slows the low bands at ff
Nfh_a2      ga2      fallbackb vreg     vreg  pmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}  $ weak, hides the load at high frequency

* ring B, held off, sizes as ring A
Cf_b0       b0       fb0      {1.0f*cscale}
Nfn_b0      fb0      b0       fb0      vss   nmos_lvt nfin=36  l=20n delvtrand={agauss(0,vtsigma,1)}
Nfl_b0      fb0      vss      vss      vss   nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nfp_b0      gb0      b0       gb0      vreg  pmos_lvt nfin=64  l=20n delvtrand={agauss(0,vtsigma,1)}
Nfh_b0      gb0      vreg     vreg     vreg  pmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Cf_b1       b1       fb1      {1.0f*cscale}
Nfn_b1      fb1      b1       fb1      vss   nmos_lvt nfin=36  l=20n delvtrand={agauss(0,vtsigma,1)}
Nfl_b1      fb1      vss      vss      vss   nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nfp_b1      gb1      b1       gb1      vreg  pmos_lvt nfin=64  l=20n delvtrand={agauss(0,vtsigma,1)}
Nfh_b1      gb1      vreg     vreg     vreg  pmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Cf_b2       b2       fb2      {1.0f*cscale}
Nfn_b2      fb2      b2       fb2      vss   nmos_lvt nfin=36  l=20n delvtrand={agauss(0,vtsigma,1)}
Nfl_b2      fb2      vss      vss      vss   nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nfp_b2      gb2      b2       gb2      vreg  pmos_lvt nfin=64  l=20n delvtrand={agauss(0,vtsigma,1)}
Nfh_b2      gb2      vreg     vreg     vreg  pmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}

* ring C, held off, sizes as ring A
Cf_c0       c0       fc0      {1.0f*cscale}
Nfn_c0      fc0      c0       fc0      vss   nmos_lvt nfin=36  l=20n delvtrand={agauss(0,vtsigma,1)}
Nfl_c0      fc0      vss      vss      vss   nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nfp_c0      gc0      c0       gc0      vreg  pmos_lvt nfin=64  l=20n delvtrand={agauss(0,vtsigma,1)}
Nfh_c0      gc0      vreg     vreg     vreg  pmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Cf_c1       c1       fc1      {1.0f*cscale}
Nfn_c1      fc1      c1       fc1      vss   nmos_lvt nfin=36  l=20n delvtrand={agauss(0,vtsigma,1)}
Nfl_c1      fc1      vss      vss      vss   nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nfp_c1      gc1      c1       gc1      vreg  pmos_lvt nfin=64  l=20n delvtrand={agauss(0,vtsigma,1)}
Nfh_c1      gc1      vreg     vreg     vreg  pmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Cf_c2       c2       fc2      {1.0f*cscale}
Nfn_c2      fc2      c2       fc2      vss   nmos_lvt nfin=36  l=20n delvtrand={agauss(0,vtsigma,1)}
Nfl_c2      fc2      vss      vss      vss   nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nfp_c2      gc2      c2       gc2      vreg  pmos_lvt nfin=64  l=20n delvtrand={agauss(0,vtsigma,1)}
Nfh_c2      gc2      vreg     vreg     vreg  pmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}

* ring D, held off, sizes as ring A
Cf_d0       d0       fd0      {1.0f*cscale}
Nfn_d0      fd0      d0       fd0      vss   nmos_lvt nfin=36  l=20n delvtrand={agauss(0,vtsigma,1)}
Nfl_d0      fd0      vss      vss      vss   nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nfp_d0      gd0      d0       gd0      vreg  pmos_lvt nfin=64  l=20n delvtrand={agauss(0,vtsigma,1)}
Nfh_d0      gd0      vreg     vreg     vreg  pmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Cf_d1       d1       fd1      {1.0f*cscale}
Nfn_d1      fd1      d1       fd1      vss   nmos_lvt nfin=36  l=20n delvtrand={agauss(0,vtsigma,1)}
Nfl_d1      fd1      vss      vss      vss   nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nfp_d1      gd1      d1       gd1      vreg  pmos_lvt nfin=64  l=20n delvtrand={agauss(0,vtsigma,1)}
Nfh_d1      gd1      vreg     vreg     vreg  pmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Cf_d2       d2       fd2      {1.0f*cscale}
Nfn_d2      fd2      d2       fd2      vss   nmos_lvt nfin=36  l=20n delvtrand={agauss(0,vtsigma,1)}
Nfl_d2      fd2      vss      vss      vss   nmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}
Nfp_d2      gd2      d2       gd2      vreg  pmos_lvt nfin=64  l=20n delvtrand={agauss(0,vtsigma,1)}
Nfh_d2      gd2      vreg     vreg     vreg  pmos_lvt nfin=2   l=20n delvtrand={agauss(0,vtsigma,1)}

* wire load of the PMOS plates
Cw_ga0         ga0       vss {cwire}
Cw_ga1         ga1       vss {cwire}
Cw_ga2         ga2       vss {cwire}
Cw_gb0         gb0       vss {cwire}
Cw_gb1         gb1       vss {cwire}
Cw_gb2         gb2       vss {cwire}
Cw_gc0         gc0       vss {cwire}
Cw_gc1         gc1       vss {cwire}
Cw_gc2         gc2       vss {cwire}
Cw_gd0         gd0       vss {cwire}
Cw_gd1         gd1       vss {cwire}
Cw_gd2         gd2       vss {cwire}

* ------------------------------------------------------------------------------
*  Preset
* ------------------------------------------------------------------------------
* While a ring is stopped every node is forced to a snapshot of the 330 degree
* twelve-phase mode, the mode the coupled ring holds.
Npu_a0      a0       runa     vreg     vreg  pmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Npu_b0      b0       runb     vreg     vreg  pmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Npu_c0      c0       runb     vreg     vreg  pmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Npu_d0      d0       runb     vreg     vreg  pmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Npu_a1      a1       runa     vreg     vreg  pmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Npu_b1      b1       runb     vreg     vreg  pmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Npd_c1      c1       stopb    vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Npd_d1      d1       stopb    vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Npd_a2      a2       stopa    vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Npd_b2      b2       stopb    vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Npd_c2      c2       stopb    vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}
Npd_d2      d2       stopb    vss      vss   nmos_lvt nfin=4   l=20n delvtrand={agauss(0,vtsigma,1)}

* ------------------------------------------------------------------------------
*  Wire load
* ------------------------------------------------------------------------------
Cw_presetb      presetb    vss {cwire}
Cw_fallbackb    fallbackb  vss {cwire}
Cw_fbon         fbon       vss {cwire}
Cw_sax          sax        vss {cwire}
Cw_sbx          sbx        vss {cwire}
Cw_stopa        stopa      vss {cwire}
Cw_runa         runa       vss {cwire}
Cw_stopb        stopb      vss {cwire}
Cw_runb         runb       vss {cwire}
Cw_bp0ax        bp0ax      vss {cwire}
Cw_bp0a         bp0a       vss {cwire}
Cw_bn0a         bn0a       vss {cwire}
Cw_bp1ax        bp1ax      vss {cwire}
Cw_bp1a         bp1a       vss {cwire}
Cw_bn1a         bn1a       vss {cwire}
Cw_bp2ax        bp2ax      vss {cwire}
Cw_bp2a         bp2a       vss {cwire}
Cw_bn2a         bn2a       vss {cwire}
Cw_bp0bx        bp0bx      vss {cwire}
Cw_bp0b         bp0b       vss {cwire}
Cw_bn0b         bn0b       vss {cwire}
Cw_bp1bx        bp1bx      vss {cwire}
Cw_bp1b         bp1b       vss {cwire}
Cw_bn1b         bn1b       vss {cwire}
Cw_bp2bx        bp2bx      vss {cwire}
Cw_bp2b         bp2b       vss {cwire}
Cw_bn2b         bn2b       vss {cwire}
Cw_pa0b0        pa0b0      vss {cwire}
Cw_qa0b0        qa0b0      vss {cwire}
Cw_pb0c0        pb0c0      vss {cwire}
Cw_qb0c0        qb0c0      vss {cwire}
Cw_pc0d0        pc0d0      vss {cwire}
Cw_qc0d0        qc0d0      vss {cwire}
Cw_pd0a1        pd0a1      vss {cwire}
Cw_qd0a1        qd0a1      vss {cwire}
Cw_pa1b1        pa1b1      vss {cwire}
Cw_qa1b1        qa1b1      vss {cwire}
Cw_pb1c1        pb1c1      vss {cwire}
Cw_qb1c1        qb1c1      vss {cwire}
Cw_pc1d1        pc1d1      vss {cwire}
Cw_qc1d1        qc1d1      vss {cwire}
Cw_pd1a2        pd1a2      vss {cwire}
Cw_qd1a2        qd1a2      vss {cwire}
Cw_pa2b2        pa2b2      vss {cwire}
Cw_qa2b2        qa2b2      vss {cwire}
Cw_pb2c2        pb2c2      vss {cwire}
Cw_qb2c2        qb2c2      vss {cwire}
Cw_pc2d2        pc2d2      vss {cwire}
Cw_qc2d2        qc2d2      vss {cwire}
Cw_pd2a0        pd2a0      vss {cwire}
Cw_qd2a0        qd2a0      vss {cwire}
Cw_fa0          fa0        vss {cwire}
Cw_fb0          fb0        vss {cwire}
Cw_fc0          fc0        vss {cwire}
Cw_fd0          fd0        vss {cwire}
Cw_fa1          fa1        vss {cwire}
Cw_fb1          fb1        vss {cwire}
Cw_fc1          fc1        vss {cwire}
Cw_fd1          fd1        vss {cwire}
Cw_fa2          fa2        vss {cwire}
Cw_fb2          fb2        vss {cwire}
Cw_fc2          fc2        vss {cwire}
Cw_fd2          fd2        vss {cwire}

.ends vco_ring
