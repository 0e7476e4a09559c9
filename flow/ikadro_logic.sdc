# ---------------------------------------------------------------------------
# ikadro_logic.sdc       constraints of the logic at 250 MHz (ps, fF)
# ---------------------------------------------------------------------------

current_design ikadro_logic

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

create_clock -name clk -period 4000 [get_ports clk]
set_clock_uncertainty 20 [get_clocks clk]
set_input_transition 20 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set analog_inputs  [get_ports {q[*] count[*] half}]
set bus_inputs     [get_ports {rst bus_en bus_we bus_addr[*] bus_wdata[*]}]
set analog_outputs [get_ports {band[*] fine[*] bias_en rx_en dco_en cnt_en out_en}]
set soc_outputs    [get_ports {bus_rdata[*] err[*] bin[*] run}]

# Each output drives a kit BUFx2 over a 1 fF wire
set_driving_cell -lib_cell INVx1_ASAP7_75t_R -pin Y $analog_inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $bus_inputs
set_load 2.0 [all_outputs]

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
# The sampler word settles within 500 ps of the rising edge and is taken on
# the falling edge. The counter loads count and half from 200 ps to 3.5 ns
# after the rising edge, and they are taken on the next rising edge. The
# register bus and the reset come from the SoC's registers on this clock, a
# quarter of the period after the edge.

set_input_delay -clock clk -max 500  [get_ports {q[*]}]
set_input_delay -clock clk -min 0    [get_ports {q[*]}]
set_input_delay -clock clk -max 3500 [get_ports {count[*] half}]
set_input_delay -clock clk -min 200  [get_ports {count[*] half}]
set_input_delay -clock clk -max 1000 $bus_inputs
set_input_delay -clock clk -min 0    $bus_inputs

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------
# Codes and enables settle within half a period, so the DAC and the bank
# have the other half before the next sampling edge. The SoC's registers
# take the read data and the observation outputs on the next rising edge,
# with a quarter of the period for wiring and setup, so a read of bus_rdata
# from bus_addr has half the period.

set_output_delay -clock clk -max 2000 $analog_outputs
set_output_delay -clock clk -min 0    $analog_outputs
set_output_delay -clock clk -max 1000 $soc_outputs
set_output_delay -clock clk -min 0    $soc_outputs
