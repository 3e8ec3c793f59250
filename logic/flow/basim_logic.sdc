# basim_logic timing, one conversion a period with p2's rising edge at 0 ns

current_design basim_logic

# Phase schedule
# An 80 MHz count splits the conversion into eight 12.5 ns slots. p1 holds counts 0
# and 1, pd counts 2 and 3 and p2 counts 4 to 7. If the slots move, only the first
# counts below change, and every edge follows from them.
set slot 12.5
set p1_first 0
set pd_first 2
set p2_first 4

# ORFS reads the period for ABC from this line, so it stays a plain number (8 slots).
set clk_period 100.0

# Edge lags of the phase generator at typical, from its testbench: a phase rises
# 1.6 ns after its slot starts (the non-overlap gap) and falls 0.2 ns after its slot
# ends. pdd and p1d lag pd and p1 by 0.3 to 1 ns, and p2 rises 1.5 ns after pdd falls.
set rise_lag 1.6
set fall_lag 0.2
set delayed_lag_min 0.3
set delayed_lag_max 1.0
set p2_wait 1.5

# The comparators strobe no later than p1d's fall and decide within 3 ns at 1 mV, the
# sub-ADC's budget. We time decisions up to twice that. A later one is meant to miss
# the latch, which drops it and leaves sz and code 1.
set decision_late 6.0

# Edges as times in the conversion, counted from p2's rise. p2 rises latest when pdd
# lags pd by the most, and every other edge lies before it in the slot count.
set p2_start [expr {$p2_first * $slot + $fall_lag + $delayed_lag_max + $p2_wait}]
set p1_rise [expr {$p1_first * $slot + $rise_lag - $p2_start + $clk_period}]
set p1_fall [expr {$pd_first * $slot + $fall_lag - $p2_start + $clk_period}]
set pd_rise [expr {$pd_first * $slot + $rise_lag - $p2_start + $clk_period}]
set pd_fall [expr {$p2_first * $slot + $fall_lag - $p2_start + $clk_period}]
set p2_fall [expr {8 * $slot + $fall_lag - $p2_start}]

# Clocks
# p2 clocks the code register, and pd is the enable of the decision latch, which
# is transparent while pd is high and closes as pd falls.
create_clock -name p2 -period $clk_period -waveform [list 0 $p2_fall] [get_ports p2]
create_clock -name pd -period $clk_period -waveform [list $pd_rise $pd_fall] [get_ports pd]
set_clock_uncertainty 0.1 [get_clocks {p2 pd}]

# The phase drivers and comparator output buffers are strong; the DAC switch
# gates load each select with about 100 fF, as in the phases testbench.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.1 [get_ports {sp sz sn}]
set_load 0.01 [get_ports {code[*]}]

# Comparator outputs
# They fall at a decision and return high only when p1 rises again.
set_input_delay -clock p2 -max [expr {$p1_fall + $delayed_lag_max + $decision_late}] \
    [get_ports {hi_n lo_n}]
set_input_delay -clock p2 -min $p1_rise [get_ports {hi_n lo_n}]

# pdd and the selects
# The selects must be off 0.8 ns before p2, as the selects_before_p2 row asks, which
# leaves the path from pdd's fall p2_wait - 0.8 = 0.7 ns.
set_input_delay -clock p2 -max -rise [expr {$pd_rise + $delayed_lag_max}] [get_ports pdd]
set_input_delay -clock p2 -max -fall [expr {$clk_period - $p2_wait}] [get_ports pdd]
set_input_delay -clock p2 -min [expr {$pd_rise + $delayed_lag_min}] [get_ports pdd]
set_output_delay -clock p2 -max 0.8 [get_ports {sp sz sn}]
set_output_delay -clock p2 -min 0 [get_ports {sp sz sn}]

# rst_n is asynchronous. The phase generator holds p2 low in reset and starts from
# count 0, so the release lies at least p2's first slot (50 ns) ahead of a p2 edge.
# A reset pulse is taken to last at least 1 ns after the last p2 edge.
set_input_delay -clock p2 -max [expr {$p2_first * $slot}] [get_ports rst_n]
set_input_delay -clock p2 -min 1 [get_ports rst_n]

# The code is read no sooner than p2 falls.
set_output_delay -clock p2 -max $p2_fall [get_ports {code[*]}]
set_output_delay -clock p2 -min 0 [get_ports {code[*]}]

# 5 % derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
