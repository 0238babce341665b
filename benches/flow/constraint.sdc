# WAVSTI control logic constraints
current_design wavsti_ctrl

# Clocks: the 10.24 MHz tick and the comparator's VALID
create_clock -name clk -period 97.656 [get_ports CLK]

# A decision takes 2.5 ns at the fast corner and the precharge as long again,
# so VALID can return every 5 ns.
create_clock -name valid -period 5 [get_ports VALID]

# The code is taken from the search at the end of P1 whether or not it has
# finished, so the two domains are not timed against each other.
set_clock_groups -asynchronous -group clk -group valid

# Ports: reset and decisions arrive late in the tick, phases drive inverters
set_input_delay 5 -clock clk [get_ports RST_N]
set_input_delay 1 -clock valid [get_ports {CMP_P CMP_N}]
set_output_delay 5 -clock clk [get_ports {P1 P2 P3 P4 D RST CODE[*]}]

# The trial bits must reach the array before the next decision. SARCLK is left
# untimed because it closes the handshake: the comparator it clocks returns
# the next VALID only after it, through the precharge and the SAR delay cell.
set_output_delay 1 -clock valid [get_ports {B[*]}]
