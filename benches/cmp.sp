* cmp: sub-ADC comparator offsets
.param vdiff=0
.options reltol=1e-4 vntol=1e-7

xdut inp inn vrefp vrefn strobe hi_n lo_n vtrp vtrn vdd 0 basim_subadc

* supply and references
vdd vdd 0 {vdd}
vrp vrp_src 0 {0.6 + vdac/2}
vrn vrn_src 0 {0.6 - vdac/2}
rrp vrp_src vrefp 10
rrn vrn_src vrefn 10
crp vrefp 0 20p
crn vrefn 0 20p
vdac_ref dacref 0 {vdac}
rdac_ref dacref 0 1meg

* input, stepped per run by alter
vsp inp_src 0 pulse(0.6 0.6 0.5n 100p 100p 1 2)
vsn inn_src 0 pulse(0.6 0.6 0.5n 100p 100p 1 2)
rsp inp_src inp 50
rsn inn_src inn 50

* strobe at 2 ns
vstb strobe_src 0 pulse(0 {vdd} 2n 100p 100p 1 2)
rstb strobe_src strobe 50

* logic inputs and trim bank as loads
cl_hi hi_n 0 10f
cl_lo lo_n 0 10f
cl_vtrp vtrp 0 20f
cl_vtrn vtrn 0 20f

.control
set num_threads=1
option method=gear

* Each run holds one input level. A comparator has decided once its output
* is below vdd/2 at the end of the run, 6 ns after the strobe. Results are
* kept in shell variables because every tran opens a new plot.
tran 20p 8n 0 20p
let tmp = v(dacref)[0]/4
set thr = "$&tmp"
let tmp = v(vdd)[0]
set vdd_v = "$&tmp"
set span = 0.08
set fail = 0

* u is the signed distance into the comparator's own side (vd for the upper,
* -vd for the lower), so both searches look alike
foreach sign 1 -1
  if $sign > 0
    set out = hi_n
    set other = lo_n
  else
    set out = lo_n
    set other = hi_n
  end

  * bracket
  let tmp = $thr - $span
  set low = "$&tmp"
  let tmp = $thr + $span
  set high = "$&tmp"
  foreach u $low $high
    destroy all
    let vp = 0.6 + $sign*$u/2
    let vn = 0.6 - $sign*$u/2
    alter @vsp[pulse] = [ 0.6 $&vp 0.5n 100p 100p 1 2 ]
    alter @vsn[pulse] = [ 0.6 $&vn 0.5n 100p 100p 1 2 ]
    tran 20p 8n 0 20p
    if $u = $low
      if vecmin(v($out)) < $vdd_v - 0.1
        set fail = 1
      end
    else
      if v($out)[length(v($out)) - 1] > $vdd_v/2
        set fail = 1
      end
    end
    if vecmin(v($other)) < $vdd_v - 0.1
      set fail = 1
    end
  end

  * bisect to 0.3 mV
  repeat 9
    destroy all
    let tmp = ($low + $high)/2
    set u = "$&tmp"
    let vp = 0.6 + $sign*$u/2
    let vn = 0.6 - $sign*$u/2
    alter @vsp[pulse] = [ 0.6 $&vp 0.5n 100p 100p 1 2 ]
    alter @vsn[pulse] = [ 0.6 $&vn 0.5n 100p 100p 1 2 ]
    tran 20p 8n 0 20p
    if v($out)[length(v($out)) - 1] < $vdd_v/2
      set high = $u
    else
      set low = $u
    end
  end

  let tmp = $sign*(($low + $high)/2 - $thr)*1000
  if $sign > 0
    set offset_hi = "$&tmp"
  else
    set offset_lo = "$&tmp"
  end
end

* A trip point more than 80 mV from its threshold, or a decision that moves
* the other output, prints nothing and fails the run.
if $fail > 0
  echo "cmp: trip point not bracketed or wrong output moved"
  quit 1
end
echo "offset_hi_mv = $offset_hi"
echo "offset_lo_mv = $offset_lo"
quit 0
.endc
.end
