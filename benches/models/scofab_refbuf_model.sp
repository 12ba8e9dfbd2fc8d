* Reference buffer stand-in: threshold at mid-supply, fixed delay.
.subckt scofab_refbuf_model in out outb vdd vss delay=60p
ain [in] [din] scofab_refbuf_model_sense
.model scofab_refbuf_model_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
abuf din dout scofab_refbuf_model_gate
.model scofab_refbuf_model_gate d_buffer rise_delay={delay} fall_delay={delay}
aout [dout ~dout] [out outb] scofab_refbuf_model_drive
.model scofab_refbuf_model_drive dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.ends
