* BASIM phases: phase generator and decode logic alone, edge timing of one conversion
.include ../circuits/basim_phases.sp
.include ../build/logic/basim_logic.sp
.param tck={1/(8*fsample)}
.csparam tstop={20*tck}

xdut ck rst_n p1 p1_b p1d p1d_b pd pd_b pdd pdd_b p2 p2_b strobe strobe_b vdd 0 basim_phases
xlogic 0 vdd pd pdd p2 rst_n sp sz sn code0 code1 vdd 0 basim_logic

* supply, clock and reset through 50 ohm, 100 ps edges
vvdd vdd 0 {vdd}
vck ck_s 0 pulse(0 {vdd} {tck/2} 100p 100p {tck/2-100p} {tck})
rck ck_s ck 50
vrst rst_s 0 pwl(0 0 {3.8*tck} 0 {3.8*tck+100p} {vdd})
rrst rst_s rst_n 50

* switch gate loads of the core, sampler, amplifier and sub-ADC
cl_p1 p1 0 300f
cl_p1_b p1_b 0 300f
cl_p1d p1d 0 150f
cl_p1d_b p1d_b 0 150f
cl_pd pd 0 60f
cl_pd_b pd_b 0 60f
cl_pdd pdd 0 60f
cl_pdd_b pdd_b 0 60f
cl_p2 p2 0 150f
cl_p2_b p2_b 0 150f
cl_strobe strobe 0 60f
cl_sp sp 0 100f

.options reltol=1e-4 vntol=1e-7 method=gear
.control
set num_threads=1
tran 10p $&tstop 0 50p uic
let half = v(vdd)[0] / 2
set half = "$&half"
* second conversion after reset: its p1 falls second
meas tran t_p1_fall when v(p1)=$half fall=2
meas tran t_pd_rise when v(pd)=$half rise=2
meas tran t_pd_fall when v(pd)=$half fall=2
meas tran t_pdd_fall when v(pdd)=$half fall=2
meas tran t_sp_fall when v(sp)=$half fall=2
meas tran t_p2_rise when v(p2)=$half rise=2
meas tran t_p2_fall when v(p2)=$half fall=2
meas tran t_p1_rise when v(p1)=$half rise=3
let tmp = t_p1_fall - 0.2e-9
set from = "$&tmp"
meas tran t_p1d_fall when v(p1d)=$half fall=1 td=$from
let gap1 = 1e9*(t_pd_rise - t_p1_fall)
let gap2 = 1e9*(t_p2_rise - t_pd_fall)
let gap3 = 1e9*(t_p1_rise - t_p2_fall)
let p1d_delay = 1e9*(t_p1d_fall - t_p1_fall)
let pdd_delay = 1e9*(t_pdd_fall - t_pd_fall)
let lead = 1e9*(t_sp_fall - t_pd_fall)
let p2_after = 1e9*(t_p2_rise - t_sp_fall)
let p1_width = 1e9*t_p1_fall
echo "gap_p1_pd_ns = $&gap1"
echo "gap_pd_p2_ns = $&gap2"
echo "gap_p2_p1_ns = $&gap3"
echo "p1d_delay_ns = $&p1d_delay"
echo "pdd_delay_ns = $&pdd_delay"
echo "reset_lead_ns = $&lead"
echo "p2_after_select_ns = $&p2_after"
.endc
.end
