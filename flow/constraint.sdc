# CLOCKS
# fb is bounded by the ring's top frequency at the fast corner with N = 12 (2.45 GHz / 12).
create_clock -name reference -period 20.0 [get_ports reference]
create_clock -name fb -period 4.9 [get_ports fb]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CROSSINGS
# Only the Gray count crosses from fb. It gets one fb period as a data path bound and no hold check, so that the
# bits of one count reach the first synchroniser stage together.
set_max_delay 4.9 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks reference]
set_false_path -hold -from [get_clocks fb] -to [get_clocks reference]

# rst clears the fb counter asynchronously while the divider still holds fb in reset, so its release has no
# fb edge to meet.
set_false_path -from [get_clocks reference] -to [get_clocks fb]

# INPUTS
# The sampler decides on the reference's rising edge, and early settles 0.3 to 0.6 ns later (sampler bench).
set_input_delay -max 0.6 -clock reference [get_ports early]
set_input_delay -min 0.3 -clock reference [get_ports early]

set bus_inputs [get_ports {rst bus_address[*] bus_write_data[*] bus_write}]
set_input_delay 4.0 -clock reference -clock_fall $bus_inputs

# OUTPUTS
# The analog pins change on the falling edge and must be in place within 5 ns, so that the DAC and the pump
# switch well before the next comparison on the rising edge. ring_enable and divider_reset are released on
# the rising edge, with the ring stopped, and meet the same bound a period later.
set analog_outputs [get_ports {band[*] therm[*] bin[*] trim[*] pump_off ring_enable settle divider_reset p[*] s}]
set_output_delay -max 5.0 -clock reference $analog_outputs
set_output_delay -min 0.0 -clock reference $analog_outputs

set bus_outputs [get_ports {bus_read_data[*] lock calibration_failed}]
set_output_delay 4.0 -clock reference -clock_fall $bus_outputs

set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
