# basim_logic timing: one conversion is a period of p2, its rising edge at 0 ns.
# The edges of the other inputs are taken from the phase generator's schedule
# (80 MHz count, 12.5 ns slots) and the phases testbench at typical.

current_design basim_logic

# p2 clocks the code register at 10 MS/s; it is high in counts 4 to 7
create_clock -name p2 -period 100 -waveform {0 47.6} [get_ports p2]
set_clock_uncertainty 0.1 [get_clocks p2]

# The phase drivers and comparator output buffers are strong; the DAC switch
# gates load each select with about 100 fF, as in the phases testbench.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.1 [get_ports {sp sz sn}]
set_load 0.01 [get_ports {code[*]}]

# The comparators strobe as p1 falls, 14.6 ns before p2, and decide within 1.1 ns
# even at 1 mV and slow; we allow 10 ns. Their outputs return high only when
# p1 rises again, 49 ns after p2.
set_input_delay -clock p2 -max 90 [get_ports {hi_n lo_n}]
set_input_delay -clock p2 -min 45 [get_ports {hi_n lo_n}]

# pdd rises about 13 ns before p2, and p2 waits for pdd to fall and then a
# further delay (1.6 ns at typical); we take 1.5 ns. The selects must be off
# 0.8 ns before p2, as the selects_before_p2 row asks, which leaves the select
# path 0.7 ns from pdd falling.
set_input_delay -clock p2 -max -rise 87 [get_ports pdd]
set_input_delay -clock p2 -max -fall 98.5 [get_ports pdd]
set_input_delay -clock p2 -min 85 [get_ports pdd]
set_output_delay -clock p2 -max 0.8 [get_ports {sp sz sn}]
set_output_delay -clock p2 -min 0 [get_ports {sp sz sn}]

# rst_n is asynchronous. The phase generator holds p2 low in reset and raises
# it 50 ns after the release, so the release lies at least 50 ns ahead of a p2
# edge; a reset pulse is taken to last at least 1 ns after the last p2 edge.
set_input_delay -clock p2 -max 50 [get_ports rst_n]
set_input_delay -clock p2 -min 1 [get_ports rst_n]

# The code is read no sooner than p2 falls.
set_output_delay -clock p2 -max 50 [get_ports {code[*]}]
set_output_delay -clock p2 -min 0 [get_ports {code[*]}]

# 5 % derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
