.subckt scofab_pll ref_in clk_out fb early ref therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 bin0 bin1 bin2 bin3 bin4 band0 band1
+ band2 trim0 trim1 trim2 trim3 trim4 p0 p1 p2 p3 s off en settle rst vdd vss
.ends scofab_pll
