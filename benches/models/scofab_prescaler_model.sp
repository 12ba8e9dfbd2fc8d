* Prescaler stand-in: two flip-flops dividing by 3 while mc is high and by 2 otherwise.
.subckt scofab_prescaler_model clk mc out rst vdd vss
ain [clk mc rst] [dclk dmc drst] scofab_prescaler_model_sense
.model scofab_prescaler_model_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
anext1 [q1 q2] d1 scofab_prescaler_model_nor
.model scofab_prescaler_model_nor d_nor rise_delay=1p fall_delay=1p
anext2 [q1 dmc] d2 scofab_prescaler_model_and
.model scofab_prescaler_model_and d_and rise_delay=1p fall_delay=1p
aflop1 d1 dclk null drst q1 null scofab_prescaler_model_flop
aflop2 d2 dclk null drst q2 null scofab_prescaler_model_flop
.model scofab_prescaler_model_flop d_dff clk_delay=60p reset_delay=60p rise_delay=1p fall_delay=1p
aout [q1] [out] scofab_prescaler_model_drive
.model scofab_prescaler_model_drive dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p
.ends
