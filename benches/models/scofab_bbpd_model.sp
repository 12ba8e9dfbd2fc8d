* Sampler stand-in: fb samples ref delayed by te0, so early is high when fb leads.
.subckt scofab_bbpd_model ref fb early earlyb vdd vss te0=35p
ain [ref fb] [dref dfb] scofab_bbpd_model_sense
.model scofab_bbpd_model_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
askew dref dskew scofab_bbpd_model_skew
.model scofab_bbpd_model_skew d_buffer rise_delay={te0} fall_delay={te0}
asample ~dskew dfb null null dearly dearlyb scofab_bbpd_model_flop
.model scofab_bbpd_model_flop d_dff clk_delay=50p rise_delay=50p fall_delay=50p
aout [dearly dearlyb] [early earlyb] scofab_bbpd_model_drive
.model scofab_bbpd_model_drive dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.ends
