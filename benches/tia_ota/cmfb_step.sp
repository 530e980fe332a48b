tia_ota cmfb_step: output common mode after a step on VCM
* ---------------------------------------------------------------------------
* cmfb_step.sp: CMFB loop closed, 10 mV step on VCM
* ---------------------------------------------------------------------------
* The fixture is fixture one of cmfb.sp. The differential output is fed back
* through ideal sources about VCM, so the input common mode follows VCM, and
* the probe's sources are 0 in a transient, so the CMFB loop is closed. An AC
* run of the probe gives the loop's unity-gain frequency f_u, to which the
* transient is scaled: tmax is 1/(50 f_u), and the window runs for 50/f_u
* from the start of the step to the end of the run.
*
* The figures are read from V(OCM) = (V(OUTP) + V(OUTN))/2 as the table
* gives.
*
*   ugf_mhz             f_u, the first fall of |T| through 1, as in cmfb.sp
*   final_change_mv     V(OCM) at the end of the window less its mean over
*                       the samples up to the start of the step
*   step_ratio          largest less smallest V(OCM) over the last quarter
*                       of the window, over the 10 mV step
*   rise_ns             time from the first crossing of 10 % of the final
*                       change to the first crossing of 90 %
*
* The step ratio is read peak to peak, not against the end value, so that it
* does not depend on where in a ring the window ends. It bounds
* |V(OCM)(t) - V(OCM)(end)| over the last quarter from above.

* ---------------------------------------------------------------------------
* Fixture
* ---------------------------------------------------------------------------
Vsupply  vdd    0      {vdd}
Vcm      vcm    0      dc {vdd/2} pwl(0 {vdd/2} 1 {vdd/2})
Ireference ibias  0    10u
Xdut     inp inn outp outn vcm cms cmi ibias vdd 0 tia_ota
Cloadp   outp   0      1p
Cloadn   outn   0      1p
Rload    outp   outn   5k

* differential feedback about the input common mode
Einp     inp    vcm    outn outp 0.5
Einn     inn    vcm    outp outn 0.5

* probe in the CMS-CMI wire
Vprobe   cmi    cms    dc 0 ac 1
Iprobe   0      cmi    dc 0 ac 0

* Integrate by the trapezoidal rule with a small tmax. Gear damps a ring
* numerically and reads a loop of negative margin as settled.
.options method=trap

* ---------------------------------------------------------------------------
* Unity-gain frequency
* ---------------------------------------------------------------------------
.control
set num_threads=1
op
let vcm_v = v(vcm)

* voltage run
ac dec 40 10 10g
let tv = -v(cms)/v(cmi)

* current run
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 10g
let returned = i(vprobe)

let loop = (ac1.tv*returned + returned - 1)/(ac1.tv*(1 - returned) + 2 - returned)
let loop_magnitude = mag(loop)
meas ac crossing_hz when loop_magnitude=1 fall=1
let ugf_mhz = crossing_hz/1e6

* ---------------------------------------------------------------------------
* Step
* ---------------------------------------------------------------------------
* The step on VCM is written into its source once f_u is known.
let step_v     = 10m
let tmax       = 1/(50*crossing_hz)
let edge       = tmax/10
let step_start = 20*tmax
let window     = 50/crossing_hz
let stop       = step_start + window
let step_end   = step_start + edge
let vcm_before = op1.vcm_v
let vcm_after  = op1.vcm_v + step_v
alter @vcm[pwl] = [ 0 $&vcm_before $&step_start $&vcm_before $&step_end $&vcm_after ]
tran $&tmax $&stop 0 $&tmax

let ocm = (v(outp) + v(outn))/2
let samples = length(ocm)
let ocm_end = ocm[samples - 1]

* before the step
let before = time le ac2.step_start
let ocm_before = mean(ocm*before)/mean(before)
let change = ocm_end - ocm_before
let final_change_mv = change*1e3

* last quarter of the window
* A settled loop reads exactly 0 here, which sign-off voids in a meas window,
* so a mask stands in for the window.
let quarter = time ge (ac2.stop - ac2.window/4)
let deviation = (ocm - ocm_end)*quarter
let step_ratio = (vecmax(deviation) - vecmin(deviation))/ac2.step_v

* rise
let rise_fraction = (ocm - ocm_before)/change
meas tran rise_start when rise_fraction=0.1 cross=1
meas tran rise_end when rise_fraction=0.9 cross=1
let rise_ns = (rise_end - rise_start)*1e9
let ugf_mhz = ac2.ugf_mhz

print ugf_mhz step_ratio final_change_mv rise_ns
.endc
.end
