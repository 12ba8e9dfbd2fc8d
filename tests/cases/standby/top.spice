.subckt scofab_pll ref_in clk_out fb therm0 bin0 band0 band1 band2 p0 s off en rst vdd
+ vss

* BIAS
xbias vdd vss vdd settle vbn vbp vbcn vbcp vbt vcm scofab_bias

* DAC AND RING
xdac therm0 bin0 vbt vbcp
+ settle idac vdd vss scofab_dac
xvco idac vprop vcm band0 band1 band2 en vbn vbp ring ringb vdd vss scofab_vco
xpfdcp ref fb off vbt vbcn vbcp vcm vprop vdd vss scofab_pfdcp

* OUTPUT
xoutbuf ring clk_out vdd vss scofab_outbuf

* DIVIDER
xprescaler ring mc prescaled rst vdd vss scofab_prescaler
xcounter prescaled p0 s mc fb rst vdd vss scofab_counter

* WIRE LOADS
cw_ref ref vss 40f
cw_ring ring vss 15f
cw_vbt vbt vss 30f
.ends
