* Ring, prescaler and counter as one phase integrator: fb rises once every ratio ring cycles after rst falls,
* and the ring output itself is held low, so that no gigahertz waveform sets the time step.
* The phase node must start at -ratio/4 (set by .ic), which holds fb low until the first count.
.subckt scofab_ring_divider_model idac vprop vcm en rst ring fb vdd vss
+ fmid=1e9 slope=10e12 kvp=0.4 ratio=20 rin=7k width=0.0114

* CURRENT INPUT
vsense idac sink 0
rin sink vss {rin}

* PHASE IN RING CYCLES
bfrequency vss phase i=1e-9*({fmid} + {slope}*(i(vsense) - 100u))*(1 + {kvp}*v(vprop,vcm))*(v(en,vss) > {vdd/2} ? 1 : 0)
+ *(v(rst,vss) < {vdd/2} ? 1 : 0)
cphase phase vss 1n

* OUTPUTS
bfb drive vss v={vdd}*(0.5 + 0.5*tanh(sin(6.283185307*v(phase,vss)/{ratio})/{width}))
rfb drive fb 100
rring ring vss 10k
.ends
