* BASIM stab: differential and common-mode loop gain of the p2 network
.include p2_network.sp

* Tian probe at the amplifier outputs for the differential loop: series voltage and
* shunt current, in opposite phase on the two halves.
.param vinj=0 iinj=0 ja=0 jb=0
vprobe_p outp_a outp dc 0 ac {vinj}
vprobe_n outn_a outn dc 0 ac {-vinj}
iprobe_p 0 outp dc 0 ac {iinj}
iprobe_n 0 outn dc 0 ac {-iinj}

* The switched-capacitor CM loop closes inside the amplifier, from its CMFB sense node cmfb
* through a kit resistor to the load gates cmfb_gate. A series voltage V in that resistor
* equals a current V/R into cmfb and out of cmfb_gate, so the probe there is two current
* sources. The first-stage common-mode loop (cmsense, cmctl and the first-stage sinks) is
* not opened here, and the differential loop gain is read with the outputs at vcm only.
iprobe_cm_a 0 xota.cmfb dc 0 ac {ja}
iprobe_cm_b xota.cmfb_gate 0 dc 0 ac {jb}
xrref rref 0 0 rppd w=1u l=1.5u
vrref rref 0 0.1

.options reltol=1e-4 vntol=1e-7
.control
set num_threads=1

* resistor of the CM break at this corner
op
let rcm = 0.1 / abs(i(vrref))
let jcm = 1 / rcm
set jcm = $&jcm
set rcm = $&rcm

* differential loop
alterparam vinj=1
reset
ac dec 40 10k 10g
let v_dm = v(outp)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 10k 10g
let i_dm = i(vprobe_p)

* common-mode loop: 1 V in series at the cmfb end, then 1 A into cmfb
alterparam iinj=0
alterparam ja=$jcm
alterparam jb=$jcm
reset
ac dec 40 10k 10g
let v_cm = v(xota.cmfb) - 1
alterparam ja=1
alterparam jb=0
reset
ac dec 40 10k 10g
let i_cm = (v(xota.cmfb) - v(xota.cmfb_gate)) / $rcm - 1

* return ratio from the two injections, T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv_dm = -(1 + ac1.v_dm) / ac1.v_dm
let ti_dm = -ac2.i_dm / (1 + ac2.i_dm)
let t_dm = (tv_dm * ti_dm - 1) / (tv_dm + ti_dm + 2)
let tv_cm = -(1 + ac3.v_cm) / ac3.v_cm
let ti_cm = -i_cm / (1 + i_cm)
let t_cm = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)
let mag_dm = mag(t_dm)
let mag_cm = mag(t_cm)
let phase_dm = 180 / pi * cph(t_dm)
let phase_cm = 180 / pi * cph(t_cm)
let dc_dm = db(mag_dm[0])
let dc_cm = db(mag_cm[0])
meas ac ugf_dm when mag_dm=1 fall=1
meas ac ugf_cm when mag_cm=1 fall=1
meas ac ph_dm find phase_dm at=ugf_dm
meas ac ph_cm find phase_cm at=ugf_cm
let pm_dm = 180 + ph_dm
let pm_cm = 180 + ph_cm
let ugf_dm_mhz = ugf_dm / 1e6
let ugf_cm_mhz = ugf_cm / 1e6
echo "loop_dm_db = $&dc_dm"
echo "ugf_dm_mhz = $&ugf_dm_mhz"
echo "pm_dm_deg = $&pm_dm"
echo "loop_cm_db = $&dc_cm"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "pm_cm_deg = $&pm_cm"
.endc
.end
