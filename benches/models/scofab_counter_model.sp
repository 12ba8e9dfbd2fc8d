* Counter stand-in for even N only: mc stays low and the prescaler output is divided by N/2.
.subckt scofab_counter_model clk p0 p1 p2 p3 s mc fb rst vdd vss ratio=20 delay=100p
ain [clk rst] [dclk drst] scofab_counter_model_sense
.model scofab_counter_model_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
agate [dclk ~drst] dgated scofab_counter_model_gate
.model scofab_counter_model_gate d_and rise_delay=1p fall_delay=1p
adivide dgated dfb scofab_counter_model_divide
.model scofab_counter_model_divide d_fdiv div_factor={ratio/2} high_cycles={floor(ratio/4)} i_count=0
+ rise_delay={delay} fall_delay={delay}
aout [dfb] [fb] scofab_counter_model_drive
.model scofab_counter_model_drive dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p
rmc mc vss 10k
.ends
