# Supply power of the routed sequencer at the typical Liberty, clocked at 32.768 kHz

read_liberty $::env(POWER_LIBERTY)
read_db $::env(POWER_RESULTS)/6_final.odb
create_clock -name clk -period 30517.578 [get_ports clk]
set_propagated_clock [all_clocks]
read_spef $::env(POWER_RESULTS)/6_final.spef

# hi and rst_n rest between range changes, so only the clock switches
set_power_activity -input -activity 0

report_power -digits 4
