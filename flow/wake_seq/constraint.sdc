# ============================================================================
# constraint.sdc: wake_seq timing for the OpenROAD flow
# ============================================================================
current_design wake_seq

# ---- clock -----------------------------------------------------------------
create_clock -name CLK -period 20.0 [get_ports CLK]

# ---- derate ----------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---- drivers and loads -----------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Gate of the header's 160 um PMOS.
set_load 0.35  [get_ports SLEEP]
# Sixteen 3 um wl_clamp gates and ctrl's reset, with their route.
set_load 0.10  [get_ports CLAMP]
set_load 0.01  [get_ports {EN READY}]

# ---- inputs ----------------------------------------------------------------
# PD has 1 ns of setup and 0.5 ns of hold at the pin.
set_input_delay -max 19.0 -clock CLK [get_ports PD]
set_input_delay -min  0.5 -clock CLK [get_ports PD]

# ---- outputs ---------------------------------------------------------------
# ctrl's ICG closes at CLK rise, up to its 0.5 ns CLK-to-WLEN budget late, so
# EN must stay put that long after the edge and settle 1 ns ahead of it.
set_output_delay -max  1.0 -clock CLK [get_ports EN]
set_output_delay -min -0.5 -clock CLK [get_ports EN]

# READY leaves the macro and leaves the user 4 ns of route and setup.
set_output_delay -max  4.0 -clock CLK [get_ports READY]
set_output_delay -min  0.0 -clock CLK [get_ports READY]

# ctrl's reset and the clamps release 1 ns before the access edge.
set_output_delay -max  1.0 -clock CLK [get_ports CLAMP]
set_output_delay -min  0.0 -clock CLK [get_ports CLAMP]

# A falling SLEEP starts the header's 8 ns VDDP ramp, which must end by the
# next edge. A rising SLEEP only has to turn the header off within the cycle.
set_output_delay -max  8.0 -fall -clock CLK [get_ports SLEEP]
set_output_delay -max  0.0 -rise -clock CLK [get_ports SLEEP]
set_output_delay -min  0.0 -clock CLK [get_ports SLEEP]

# CLAMP falls at a CLK fall only while p1 is already low, so a falling CLAMP
# never moves SLEEP. Only p1, from the rising edge, drops it.
set_false_path -fall_from [get_clocks CLK] -fall_to [get_ports SLEEP]
