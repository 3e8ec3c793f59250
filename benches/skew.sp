* BASIM skew: residue gain with C2 skewed by a 5 fF kit MIM, and with a minimum MIM on o1 or x1
.include ../circuits/basim_mdac.sp
.include ../build/logic/basim_logic.sp

.param tck={1/(8*fsample)} trst={0.8*tck} supply_start=1 supply_ramp=1n
.param trim2=1 trim1=0 trim0=0 vc=0.6 skew=1e15 load_o1=1e15 load_x1=1e15
.csparam tstop={33*tck}
.include stage_fixture.sp

* inputs, two warm-up conversions first
.param v0=0.3 v1=-0.3 v2=-0.08 v3=0.08
vinp inp_s 0 pwl(0 {vc+v0/2}
+ {6.5*tck} {vc+v0/2} {6.5*tck+100p} {vc+v1/2}
+ {14.5*tck} {vc+v1/2} {14.5*tck+100p} {vc+v2/2}
+ {22.5*tck} {vc+v2/2} {22.5*tck+100p} {vc+v3/2})
vinn inn_s 0 pwl(0 {vc-v0/2}
+ {6.5*tck} {vc-v0/2} {6.5*tck+100p} {vc-v1/2}
+ {14.5*tck} {vc-v1/2} {14.5*tck+100p} {vc-v2/2}
+ {22.5*tck} {vc-v2/2} {22.5*tck+100p} {vc-v3/2})

* probe capacitors, each joined through a resistor that the runs below switch
xskew xdut.x1 skew_n cap_cmim w=1.8u l=1.8u
rskew skew_n xdut.gn {skew}
xload_o1 xdut.o1 load_o1_n cap_cmim w=1.14u l=1.14u
rload_o1 load_o1_n 0 {load_o1}
xload_x1 xdut.x1 load_x1_n cap_cmim w=1.14u l=1.14u
rload_x1 load_x1_n 0 {load_x1}

.options reltol=1e-4 vntol=1e-7 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(xdut.p1) v(xdut.p2) v(code0) v(code1)

* runs: plain, C2 skewed, o1 loaded, x1 loaded
foreach run 0 1 2 3
  alterparam skew=1e15
  alterparam load_o1=1e15
  alterparam load_x1=1e15
  if $run = 1
    alterparam skew=1
  end
  if $run = 2
    alterparam load_o1=1
  end
  if $run = 3
    alterparam load_x1=1
  end
  reset
  tran 20p $&tstop 0 50p
  let vin = v(inp) - v(inn)
  let res = v(outp) - v(outn)
  let p1 = v(xdut.p1)
  let p2 = v(xdut.p2)
  let code0 = v(code0)
  let code1 = v(code1)
  wrdata skew_$run vin res p1 p2 code0 code1
end
.endc
.end
