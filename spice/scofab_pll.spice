.subckt scofab_pll ref_in clk_out fb early ref therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 bin0 bin1 bin2 bin3 bin4 band0 band1
+ band2 trim0 trim1 trim2 trim3 trim4 p0 p1 p2 p3 s off en settle rst vdd vss

* BIAS
* The bias enable is tied to the supply, because the bias must stay up in standby while en stops the ring.
xbias vdd vss vdd settle vbn vbp vbcn vbcp vbt vcm scofab_bias

* REFERENCE
xrefbuf ref_in ref refb vdd vss scofab_refbuf

* DETECTOR, PUMP AND SAMPLER
xpfdcp ref fb trim0 trim1 trim2 trim3 trim4 off vbt vbcn vbcp vcm vprop vdd vss scofab_pfdcp
xbbpd ref fb early earlyb vdd vss scofab_bbpd

* DAC AND RING
xdac therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13
+ therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26
+ therm27 therm28 therm29 therm30 bin0 bin1 bin2 bin3 bin4 vbt vbcp settle idac vdd vss scofab_dac
xvco idac vprop vcm band0 band1 band2 en vbn vbp ring ringb vdd vss scofab_vco

* OUTPUT
xoutbuf ring clk_out vdd vss scofab_outbuf

* DIVIDER
xprescaler ring mc prescaled rst vdd vss scofab_prescaler
xcounter prescaled p0 p1 p2 p3 s mc fb rst vdd vss scofab_counter

* WIRE LOADS
* The reference runs to the detector, the sampler and the logic's clock pin.
cw_ref ref vss 40f
cw_fb fb vss 25f
cw_early early vss 10f
cw_ring ring vss 15f
cw_ringb ringb vss 5f
cw_prescaled prescaled vss 5f
cw_mc mc vss 5f
cw_idac idac vss 20f
cw_vprop vprop vss 15f
cw_vcm vcm vss 30f
cw_vbt vbt vss 30f
cw_vbcp vbcp vss 30f
cw_vbcn vbcn vss 15f
cw_vbn vbn vss 15f
cw_vbp vbp vss 15f
cw_therm0 therm0 vss 8f
cw_therm1 therm1 vss 8f
cw_therm2 therm2 vss 8f
cw_therm3 therm3 vss 8f
cw_therm4 therm4 vss 8f
cw_therm5 therm5 vss 8f
cw_therm6 therm6 vss 8f
cw_therm7 therm7 vss 8f
cw_therm8 therm8 vss 8f
cw_therm9 therm9 vss 8f
cw_therm10 therm10 vss 8f
cw_therm11 therm11 vss 8f
cw_therm12 therm12 vss 8f
cw_therm13 therm13 vss 8f
cw_therm14 therm14 vss 8f
cw_therm15 therm15 vss 8f
cw_therm16 therm16 vss 8f
cw_therm17 therm17 vss 8f
cw_therm18 therm18 vss 8f
cw_therm19 therm19 vss 8f
cw_therm20 therm20 vss 8f
cw_therm21 therm21 vss 8f
cw_therm22 therm22 vss 8f
cw_therm23 therm23 vss 8f
cw_therm24 therm24 vss 8f
cw_therm25 therm25 vss 8f
cw_therm26 therm26 vss 8f
cw_therm27 therm27 vss 8f
cw_therm28 therm28 vss 8f
cw_therm29 therm29 vss 8f
cw_therm30 therm30 vss 8f
cw_bin0 bin0 vss 8f
cw_bin1 bin1 vss 8f
cw_bin2 bin2 vss 8f
cw_bin3 bin3 vss 8f
cw_bin4 bin4 vss 8f
.ends
