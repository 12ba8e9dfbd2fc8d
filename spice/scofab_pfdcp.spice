.subckt scofab_pfdcp ref fb trim0 trim1 trim2 trim3 trim4 off vbt vbcn vbcp vcm vprop vdd vss
xpfd ref fb up upb dn dnb vdd vss scofab_pfd
xcp up upb dn dnb trim0 trim1 trim2 trim3 trim4 off vbt vbcn vbcp vcm vprop vdd vss scofab_cp
.ends
