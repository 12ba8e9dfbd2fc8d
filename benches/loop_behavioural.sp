SCOFAB loop on behavioural blocks with the integral path in d_cosim

.param vdd=1.8
.param ratio=20
.param tstart=110n
.param tstep=3110n
.param tstop=4110n
* The divider stand-in counts from the first ring edge after trelease, so 88.7 ns puts its second fb
* edge about 1 ns ahead of the first compared ref edge at tstart.
.param trelease=88.7n

.include models/scofab_bias_model.sp
.include models/scofab_refbuf_model.sp
.include models/scofab_pfdcp_model.sp
.include models/scofab_bbpd_model.sp
.include models/scofab_dac_model.sp
.include models/scofab_vco_model.sp
.include models/scofab_prescaler_model.sp
.include models/scofab_counter_model.sp
.include models/scofab_outbuf_model.sp
.option method=trap

* SUPPLIES
vsupply vdd 0 {vdd}
vlogic logic 0 {vdd}

* REFERENCE
* Four pulses clock the preset into the logic, then one edge is left out so that the first fb edge
* clears the detector before the compared pair. The last source moves every edge by 200 ps.
vref_preset ref_a 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n 4)
vref_run ref_b ref_a pulse(0 {vdd} {tstart} 100p 100p 9.9n 20n {(tstep - tstart)/20n})
vref_step ref_c ref_b pulse(0 {vdd} {tstep + 200p} 100p 100p 9.9n 20n)
rref ref_c ref_in 50

* CONTROLS
ven en_source 0 {vdd}
ren en_source en 1k
voff off_source 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
roff off_source off 1k
vrst rst_source 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 100p} 0)
rrst rst_source rst 1k
vlogic_rst logic_rst 0 pwl(0 {vdd} 95n {vdd} 95.1n 0)
rp0 0 p0 1k
rp1 logic p1 1k
rp2 0 p2 1k
rp3 logic p3 1k
rs 0 s 1k
rband0 0 band0 1k
rband1 0 band1 1k
rband2 0 band2 1k
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 logic trim4 1k

* BLOCKS
xbias vdd 0 en vbn vbp vbcn vbcp vbt vcm scofab_bias_model
xrefbuf ref_in ref refb vdd 0 scofab_refbuf_model
xpfdcp ref fb trim0 trim1 trim2 trim3 trim4 off vbt vbcn vbcp vcm vprop vdd 0 scofab_pfdcp_model
xbbpd ref fb early earlyb vdd 0 scofab_bbpd_model
xdac therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13
+ therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26
+ therm27 therm28 therm29 therm30 bin0 bin1 bin2 bin3 bin4 vbt vbcp idac vdd 0 scofab_dac_model
xvco idac vprop vcm band0 band1 band2 en vbn vbp out outb vdd 0 scofab_vco_model fmid=1.011e9
xprescaler out mc prescaled rst vdd 0 scofab_prescaler_model
xcounter prescaled p0 p1 p2 p3 s mc fb rst vdd 0 scofab_counter_model ratio={ratio}
xoutbuf out clk_out vdd 0 scofab_outbuf_model
cspine_near clk_out 0 0.25p
rspine clk_out clk_spine 100
cspine_far clk_spine 0 0.25p

* INTEGRAL PATH
asense [logic_rst early ref] [drst dearly dclk] scofab_loop_sense
.model scofab_loop_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
agear preset_zero preset_low
apreset9 preset9 preset_high
apreset8 preset8 preset_low
apreset7 preset7 preset_low
apreset6 preset6 preset_low
apreset5 preset5 preset_low
apreset4 preset4 preset_low
apreset3 preset3 preset_low
apreset2 preset2 preset_low
apreset1 preset1 preset_low
apreset0 preset0 preset_low
.model preset_high d_pullup
.model preset_low d_pulldown
aintegrator [drst dearly dclk preset_zero preset_zero preset_zero preset_zero
+ preset9 preset8 preset7 preset6 preset5 preset4 preset3 preset2 preset1 preset0
+ preset_zero preset_zero preset_zero preset_zero preset_zero preset_zero preset_zero preset_zero preset_zero
+ preset_zero preset_zero]
+ [dtherm30 dtherm29 dtherm28 dtherm27 dtherm26 dtherm25 dtherm24 dtherm23 dtherm22 dtherm21 dtherm20 dtherm19
+ dtherm18 dtherm17 dtherm16 dtherm15 dtherm14 dtherm13 dtherm12 dtherm11 dtherm10 dtherm9 dtherm8 dtherm7
+ dtherm6 dtherm5 dtherm4 dtherm3 dtherm2 dtherm1 dtherm0 dbin4 dbin3 dbin2 dbin1 dbin0] scofab_integ
.model scofab_integ d_cosim simulation="ivlng" sim_args=["scofab_integ.vvp"] delay=300p
adrive [dtherm30 dtherm29 dtherm28 dtherm27 dtherm26 dtherm25 dtherm24 dtherm23 dtherm22 dtherm21 dtherm20
+ dtherm19 dtherm18 dtherm17 dtherm16 dtherm15 dtherm14 dtherm13 dtherm12 dtherm11 dtherm10 dtherm9 dtherm8
+ dtherm7 dtherm6 dtherm5 dtherm4 dtherm3 dtherm2 dtherm1 dtherm0 dbin4 dbin3 dbin2 dbin1 dbin0] [therm30
+ therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20 therm19 therm18 therm17
+ therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3
+ therm2 therm1 therm0 bin4 bin3 bin2 bin1 bin0] scofab_loop_drive
.model scofab_loop_drive dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p
cearly early 0 5f
cref ref 0 5f

.ic v(vprop)=0.85
.tran 5p {tstop} 0 5p uic

.control
save v(ref) v(fb) v(early) v(vprop) v(bin0) v(therm15) i(vsupply)
run
set wr_singlescale
set wr_vecnames
wrdata loop_behavioural.txt v(ref) v(fb) v(early) v(vprop) v(bin0) v(therm15) i(vsupply)
.endc
.end
