[[spec]]
name = "o1_o3_load"
figure = "imbalance.o_load_difference_ff"
max = 1.0
unit = "fF"
