# Sequencer constraints: q16 from the divider, sclk from the three-wire port

set q16_period 8.0
set sclk_period 20.0

# clocks
create_clock -name q16 -period $q16_period [get_ports q16]
create_clock -name sclk -period $sclk_period [get_ports sclk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The port and running domains exchange words only through the request and acknowledge synchronisers.
set_clock_groups -asynchronous -group [get_clocks q16] -group [get_clocks sclk]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# three-wire port
set port_inputs [get_ports {sdi load}]
set_input_delay -clock sclk -max [expr {0.3 * $sclk_period}] $port_inputs
set_input_delay -clock sclk -min 1.0 $port_inputs
set status_outputs [get_ports {busy refused}]
set_output_delay -clock sclk -max [expr {0.3 * $sclk_period}] $status_outputs
set_output_delay -clock sclk -min 0.0 $status_outputs

# codes to the analog blocks
# The ring, divider and gap circuits take their codes with half a period to spare. Codes written while the ring
# is stopped, and en, come from the port domain, so the outputs are also held to half an sclk period.
set code_outputs [get_ports {en sel[*] trim[*] div[*] gap[*]}]
set_output_delay -clock q16 -max [expr {0.5 * $q16_period}] $code_outputs
set_output_delay -clock q16 -min 0.0 $code_outputs
set_output_delay -clock sclk -max [expr {0.5 * $sclk_period}] -add_delay $code_outputs
set_output_delay -clock sclk -min 0.0 -add_delay $code_outputs

# asynchronous inputs
# run and rst_n change at any moment against either clock. Each keeps a bound of one q16 period to its first
# registers in both domains and has no hold or removal check.
set async_inputs [get_ports {run rst_n}]
set_input_delay -clock q16 0.0 $async_inputs
set_input_delay -clock sclk 0.0 -add_delay $async_inputs
set_max_delay -ignore_clock_latency $q16_period -from $async_inputs
set_false_path -hold -from $async_inputs
