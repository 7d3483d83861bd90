# freq_counter constraints

current_design freq_counter

# Define the two clocks
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
create_clock -name div8 -period 4.0 [get_ports div8]
set_clock_uncertainty 0.1 [all_clocks]

# Time the tester's pins against ref_clk
set_input_delay 2.0 -clock ref_clk [get_ports {start rst_n}]
set_output_delay 2.0 -clock ref_clk [get_ports {count[*] done}]

# Derate every corner by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Declare the clocks asynchronous
set_clock_groups -asynchronous -group ref_clk -group div8

# Find the pins of one crossing, and stop if a pattern has gone stale
proc crossing_pins {patterns} {
    set pins {}
    foreach pattern $patterns {
        set found [get_pins -quiet $pattern]
        if {[llength $found] == 0} {
            error "constraint.sdc: no pin matches $pattern"
        }
        lappend pins {*}$found
    }
    return $pins
}

# Bound the crossings from the launching register's Q pin. The clock groups
# cut every clock-to-clock path, a bound between registers included, and only
# a start at an internal pin keeps the bound. Q to D is the data path alone,
# so clock latency is left out at both ends.
set_max_delay 4.0 -ignore_clock_latency \
    -from [crossing_pins {window$*/Q}] -to [crossing_pins {window_meta$*/D}]
set_max_delay 10.0 -ignore_clock_latency \
    -from [crossing_pins {div_count*/Q}] -to [crossing_pins {count*/D}]
set_max_delay 10.0 -ignore_clock_latency \
    -from [crossing_pins {clear$*/Q}] \
    -to [crossing_pins {window_meta$*/RESET_B window_sync$*/RESET_B div_count*/RESET_B}]
