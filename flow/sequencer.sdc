# Sequencer timing constraints

current_design sequencer

# Two-phase clocks from the chip, 2 ns edges. Both reach most registers through the OR gate,
# so those registers launch and capture on the rising edges of both.
create_clock -name phi1 -period 1000 -waveform {50 490} [get_ports phi1]
create_clock -name phi2 -period 1000 -waveform {550 990} [get_ports phi2]
set_input_transition 2.0 [get_ports {phi1 phi2}]

# Pattern shift clock from the host, up to 10 MHz. The host keeps SCK still while START is high,
# so the pattern register never moves while the readout clocks copy it, and the two clock
# domains have no timed path between them.
create_clock -name sck -period 100 [get_ports sck]
set_input_transition 2.0 [get_ports sck]
set_clock_groups -asynchronous -group {phi1 phi2} -group {sck}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Pattern data, set up half an SCK period ahead of its edge
set_input_transition 2.0 [get_ports sdi]
set_input_delay 50 -clock sck [get_ports sdi]

# Controls
set controls [get_ports {rst_n start expose test coef[*] all gain1 gain2 mode[*]}]
set_input_transition 2.0 $controls
set_input_delay 0 -clock phi1 $controls

# The controls are asynchronous to PHI1 and PHI2, so they have no hold relation. START and EXPOSE
# pass through two-register synchronisers, RST_N is released by the PHI2-fall register, and the
# settings are latched two clock edges after START rises. Each control is bounded to 10 ns from
# its pin, far below the half period, so that the settings latched are the ones set up with START.
set_max_delay 10 -ignore_clock_latency -from $controls
set_false_path -hold -from $controls

# Outputs, each into a kit buffer ahead of a level shifter or into the chip's wiring
set_load 0.02 [all_outputs]
set_output_delay 0 -clock phi1 [all_outputs]
set_output_delay 0 -clock phi2 -add_delay [all_outputs]

# The switch gates, row resets and VALID are registers ANDed with the level of PHI1 or PHI2, so
# their edges follow the clock ports as well as the registers, and a check against the next
# clock edge is meaningless for them. Every output must instead follow its clock edge within
# 5 ns, because SR2 leads CSA and CSB by 10 ns with ideal logic, against the 5 ns required.
set_max_delay 5 -to [all_outputs]
