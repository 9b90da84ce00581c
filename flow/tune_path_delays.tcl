# The routed logic's own delays on the gm search's path, at one Liberty corner, for scripts/logic_delays.py.
#
# The cell takes tune on the clk_div edge after the one that raised it, and the race ends at the first edge at
# which the synchroniser's first flop takes tune_out high. Against clk_div at the port this reads
#   out: to tune at the cell (the tune register's clock latency, its clock to Q, the port buffer and the wire
#        into the cell's flop), which must end before the cell's next edge, and
#   in:  from tune_out at the cell to the first flop's D, plus that flop's setup, less its clock latency, which
#        adds to the replica's crossing.
# Both are read as single paths with their ports' delays at zero, against a clk_div whose period
# drops out of the figures (scripts/logic_delays.py reads the two reports).
#
# Environment: OMERA_LIBERTY (one Liberty file), OMERA_ODB and OMERA_SPEF (the flow's final results),
# OMERA_TUNE_LOAD_PF (the load on tune beyond the port), OMERA_WIRE_LOAD_PF (the wire's alone, on tune_out),
# OMERA_CLK_PERIOD_NS (clk_div's period).

read_liberty $::env(OMERA_LIBERTY)
read_db $::env(OMERA_ODB)
read_spef $::env(OMERA_SPEF)

set period $::env(OMERA_CLK_PERIOD_NS)
create_clock -name clk_div -period $period [get_ports clk_div]
set_propagated_clock [all_clocks]
# tune_out comes from the balance cell's minimum inverter (0.84 and 0.42 um wide), of which the library's
# inv_1 is the nearest, through the wire's load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports tune_out]
set_load $::env(OMERA_WIRE_LOAD_PF) [get_ports tune_out]
set_load $::env(OMERA_TUNE_LOAD_PF) [get_ports tune]
set_input_delay 0 -clock clk_div [get_ports tune_out]
set_output_delay 0 -clock clk_div [get_ports tune]

# tune rising at the port, whose arrival holds the register's clock latency; tune_out rising at the first flop,
# whose required time is the period plus that flop's clock latency less its setup
puts "== out"
report_checks -rise_to [get_ports tune] -path_delay max -format full_clock_expanded -digits 4
puts "== in"
report_checks -rise_from [get_ports tune_out] -path_delay max -format full_clock_expanded -digits 4
