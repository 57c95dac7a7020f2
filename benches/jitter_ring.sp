* ==============================================================================
*  jitter_ring.sp  regulated coupled ring with its buffers, for charge kicks
* ==============================================================================
.include {header}
.include {netlist}
{parents}
.param vtsigma=0

* ------------------------------------------------------------------------------
*  Supplies and regulator
* ------------------------------------------------------------------------------
Vdd   vdd    0 PWL({supply})
Vsup  svin   0 PWL({vin})
Rsup  svin   vin    1k
Vlen  slen   0 PWL({supply})
Rlen  slen   ldo_en 1k
Cw_vin    vin    0 {{cwire}}
Cw_ldo_en ldo_en 0 {{cwire}}
Xbias ldo_en ibias_cp ibias_ldo vdd 0 bias
Xldo  vin vreg ldo_en vdd 0 ibias_ldo ldo

* pump bias input
Ncp   ibias_cp ibias_cp vdd vdd pmos_lvt nfin=11 l=40n delvtrand={{agauss(0,vtsigma,1)}}

* vreg hold
* vreg is held at the regulator's own level for the operating point, which
* keeps the ring's frequency steady from its first cycles. The regulator's
* 40 pF already holds vreg stiffly at the ring frequency, so the hold changes
* little of what a kick sees.
Vhold hold   0 PWL({hold})
Bhold vreg   0 I={{v(hold)*(v(vreg)-v(vset))}}
Vset  vset   0 PWL({vset})

* starting state
{initial}

* ------------------------------------------------------------------------------
*  Band, preset and fallback through source impedance
* ------------------------------------------------------------------------------
Vb0   sb0    0 PWL({band0})
Vb1   sb1    0 PWL({band1})
Vb2   sb2    0 PWL({band2})
Rb0   sb0    band0    500
Rb1   sb1    band1    500
Rb2   sb2    band2    500
Vpr   spr    0 PWL({preset})
Rpr   spr    preset   500
Vfb   sfb    0 {fallback}
Rfb   sfb    fallback 500
Cw_band0    band0    0 {{cwire}}
Cw_band1    band1    0 {{cwire}}
Cw_band2    band2    0 {{cwire}}
Cw_preset   preset   0 {{cwire}}
Cw_fallback fallback 0 {{cwire}}

* ------------------------------------------------------------------------------
*  Ring, one phase buffer on every node, one next stage on every buffer
* ------------------------------------------------------------------------------
Xring vreg 0 band0 band1 band2 preset fallback a0 a1 a2 b0 b1 b2 c0 c1 c2 d0 d1 d2 vco_ring

Xp00 a0 ph00 vreg vdd 0 0 phase_buf
Xp01 d2 ph01 vreg vdd 0 fallback phase_buf
Xp02 c2 ph02 vreg vdd 0 fallback phase_buf
Xp03 b2 ph03 vreg vdd 0 fallback phase_buf
Xp04 a2 ph04 vreg vdd 0 0 phase_buf
Xp05 d1 ph05 vreg vdd 0 fallback phase_buf
Xp06 c1 ph06 vreg vdd 0 fallback phase_buf
Xp07 b1 ph07 vreg vdd 0 fallback phase_buf
Xp08 a1 ph08 vreg vdd 0 0 phase_buf
Xp09 d0 ph09 vreg vdd 0 fallback phase_buf
Xp10 c0 ph10 vreg vdd 0 fallback phase_buf
Xp11 b0 ph11 vreg vdd 0 fallback phase_buf

.subckt jitter_next in vdd vss
Np out in vdd vdd pmos_lvt nfin=2 l=20n delvtrand={{agauss(0,vtsigma,1)}}
Nn out in vss vss nmos_lvt nfin=2 l=20n delvtrand={{agauss(0,vtsigma,1)}}
Cw out vss {{cwire}}
Cl out vss {{1f*cscale}}
.ends jitter_next

Xl00 ph00 vdd 0 jitter_next
Xl01 ph01 vdd 0 jitter_next
Xl02 ph02 vdd 0 jitter_next
Xl03 ph03 vdd 0 jitter_next
Xl04 ph04 vdd 0 jitter_next
Xl05 ph05 vdd 0 jitter_next
Xl06 ph06 vdd 0 jitter_next
Xl07 ph07 vdd 0 jitter_next
Xl08 ph08 vdd 0 jitter_next
Xl09 ph09 vdd 0 jitter_next
Xl10 ph10 vdd 0 jitter_next
Xl11 ph11 vdd 0 jitter_next

* ------------------------------------------------------------------------------
*  Charge kicks
* ------------------------------------------------------------------------------
{kicks}

* ------------------------------------------------------------------------------
*  Analysis
* ------------------------------------------------------------------------------
.options method=trap
.tran {step}p {stop}n{uic}
.save v(vreg) i(vdd) v(a0) v(a1) v(a2) v(b0) v(b1) v(b2) v(c0) v(c1) v(c2) v(d0) v(d1) v(d2)
{saves}
.end
