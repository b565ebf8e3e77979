# ==============================================================================
# dec.sdc  Timing constraints of the error correction
# ==============================================================================
current_design dec

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
set period 20.0
set input_share 0.2
create_clock -name clk -period $period [get_ports CLK]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# Stages one and three decide while CLK is low and are taken on its rising
# edge, stages two and four the other way round, so each code is launched
# from the edge opposite to the one that takes it.
set input_delay [expr {$input_share * $period / 2}]
set_input_delay $input_delay -clock clk -clock_fall [get_ports {T1[*] T3[*]}]
set_input_delay $input_delay -clock clk [get_ports {T2[*] T4[*]}]

# RST_N is released through the synchroniser, so it has no timing of its own.
set_input_delay 0 -clock clk [get_ports RST_N]
set_false_path -from [get_ports RST_N]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
set_output_delay [expr {$input_share * $period}] -clock clk [get_ports {CODE[*] CODE_VALID}]
