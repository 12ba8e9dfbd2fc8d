* DAC stand-in: 10-bit current source into idac, linear in the input levels so that edges stay smooth.
.subckt scofab_dac_model therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 bin0 bin1 bin2 bin3 bin4 vbt vbcp idac vdd vss ioffset=82u ilsb=35n
bdac vdd idac i={ioffset} + {ilsb}*(32*(v(therm0,vss) + v(therm1,vss) + v(therm2,vss) + v(therm3,vss) + v(therm4,vss) + v(therm5,vss) + v(therm6,vss) + v(therm7,vss) + v(therm8,vss) + v(therm9,vss) + v(therm10,vss) + v(therm11,vss) + v(therm12,vss) + v(therm13,vss) + v(therm14,vss) + v(therm15,vss) + v(therm16,vss) + v(therm17,vss) + v(therm18,vss) + v(therm19,vss) + v(therm20,vss) + v(therm21,vss) + v(therm22,vss) + v(therm23,vss) + v(therm24,vss) + v(therm25,vss) + v(therm26,vss) + v(therm27,vss) + v(therm28,vss) + v(therm29,vss) + v(therm30,vss)) + 1*v(bin0,vss) + 2*v(bin1,vss) + 4*v(bin2,vss) + 8*v(bin3,vss) + 16*v(bin4,vss))/{vdd}
.ends
