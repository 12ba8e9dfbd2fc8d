* Ring stand-in at one band: phase integrator with a threshold output.
* fmid is the frequency at 100 uA, slope its change with idac, kvp the gain on vprop - vcm.
.subckt scofab_vco_model idac vprop vcm band0 band1 band2 en vbn vbp out outb vdd vss
+ fmid=1e9 slope=10e12 kvp=0.4 rin=7k

* CURRENT INPUT
vsense idac sink 0
rin sink vss {rin}

* PHASE IN CYCLES
* The integrator runs on a 1 nF capacitor so that its node reads in cycles.
bfrequency vss phase i=1e-9*({fmid} + {slope}*(i(vsense) - 100u))*(1 + {kvp}*v(vprop,vcm))*(v(en,vss) > {vdd/2} ? 1 : 0)
cphase phase vss 1n ic=0

* OUTPUT
bout drive vss v={vdd}*(0.5 + 0.5*tanh(sin(6.283185307*v(phase,vss))/0.15))
rout drive out 100
boutb driveb vss v={vdd} - v(drive,vss)
routb driveb outb 100
.ends
