* The cells of bench settle
* basim_core, extracted by Magic
.subckt basim_core o1 x1
.ends
* basim_ota
.subckt basim_ota gp gn
.ends
