* ==============================================================================
*  phase_buf.sp  ring phase buffer, vreg to vdd level
* ==============================================================================

.subckt phase_buf in out vreg vdd vss hold

* input coupling
* The ring node is coupled onto a vdd-domain inverter held at its own trip
* point, so the node is sliced at its own mean and the inverter's threshold
* offset is taken out by its bias instead of turning into delay.
Cin   in   g    {10f*cscale}                                                     $ 10 times the slicer gate, so g keeps 0.9 of the swing
Rfb   g    gb   {200k*rscale}                                                    $ slicer gate mean within 4 mV about 5 ns after a cold start

* hold for a stopped ring
* An AC-coupled slicer with no signal rests at its trip point, so the output of
* a ring stopped in fallback would sit at mid-supply. Hold pulls the slicer
* gate low and the output rests low. Off, it leaks under 2 nA at ss, 0.44 mV
* across the 200 kOhm bias.
Nhd   g    hold vss  vss  nmos_lvt nfin=1 l=20n delvtrand={agauss(0,vtsigma,1)}  $ 1 fin, least load on g; holds g near 20 mV against the bias current

* slicer
Nsp   gb   g    vdd  vdd  pmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}  $ light gate on the node, drives the driver in 10 ps
Nsn   gb   g    vss  vss  nmos_lvt nfin=2 l=20n delvtrand={agauss(0,vtsigma,1)}

* output driver
Nop   out  gb   vdd  vdd  pmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}  $ drives the next stage and 1 fF
Non   out  gb   vss  vss  nmos_lvt nfin=4 l=20n delvtrand={agauss(0,vtsigma,1)}

* wire load
Cw_g    g    vss {cwire}
Cw_gb   gb   vss {cwire}
Cw_out  out  vss {cwire}

.ends phase_buf
