* Detector and pump stand-in: exclusive split-reset detector, ideal pump, Rp || C2 to vcm.
.subckt scofab_pfdcp_model ref fb trim0 trim1 trim2 trim3 trim4 off vbt vbcn vbcp vcm vprop vdd vss
+ icp=125u rp=4k c2=4p treset=100p

* LATCHES
ain [ref fb] [dref dfb] scofab_pfdcp_model_sense
.model scofab_pfdcp_model_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aone one scofab_pfdcp_model_high
.model scofab_pfdcp_model_high d_pullup
aref one dref null reset qref null scofab_pfdcp_model_latch
afb one dfb null reset qfb null scofab_pfdcp_model_latch
.model scofab_pfdcp_model_latch d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p

* EXCLUSION AND RESET
* The first output to rise holds the other off, as the cross-coupled latches do.
aup [qref ~dn] up scofab_pfdcp_model_and
adn [qfb ~up] dn scofab_pfdcp_model_and
.model scofab_pfdcp_model_and d_and rise_delay=10p fall_delay=10p
areset [qref qfb] reset scofab_pfdcp_model_reset
.model scofab_pfdcp_model_reset d_and rise_delay={treset} fall_delay=10p

* PUMP
aswitch [up dn] [upa dna] scofab_pfdcp_model_switch
.model scofab_pfdcp_model_switch dac_bridge out_low=0 out_high=1 t_rise=30p t_fall=30p
bpump vss vprop i={icp}*(v(upa)-v(dna))*(v(off,vss) < {vdd/2} ? 1 : 0)
rp vprop vcm {rp}
c2 vprop vcm {c2}
.ends
