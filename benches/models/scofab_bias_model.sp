* Bias stand-in for the behavioural loop: fixed levels, only vcm is used by the stand-ins.
.subckt scofab_bias_model vdd vss en vbn vbp vbcn vbcp vbt vcm
rbn vbn vss 100k
rbp vbp vdd 100k
rbcn vbcn vss 100k
rbcp vbcp vdd 100k
rbt vbt vdd 100k
vsource source vss 0.85
rsource source vcm 10
.ends
