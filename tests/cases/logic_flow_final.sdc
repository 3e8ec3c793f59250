current_design basim_logic
create_clock -name p2 -period 100.0000 -waveform {0.0000 47.6000} [get_ports {p2}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
