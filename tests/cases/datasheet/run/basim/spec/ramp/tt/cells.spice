* The cells of bench
* basim_subadc
.subckt basim_subadc inp inn
.ends
