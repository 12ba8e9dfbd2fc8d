* Output buffer stand-in: ideal threshold with a 20 ohm driver.
.subckt scofab_outbuf_model in out vdd vss
bdrive drive vss v={vdd}*(0.5 + 0.5*tanh((v(in,vss) - {vdd/2})*20))
rdrive drive out 20
.ends
