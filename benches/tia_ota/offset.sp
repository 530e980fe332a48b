tia_ota offset: differential output offset of the unity-gain loop
* ---------------------------------------------------------------------------
* offset.sp: input offset at the operating point, one mismatch sample a run
* ---------------------------------------------------------------------------
* In unity gain the differential output is the input offset times
* A0/(1 + A0), which is the offset within 0.1 % above 60 dB.
Vsupply  vdd    0      {vdd}
Vcm      vcm    0      {vdd/2}
Ireference ibias  0    10u
Xdut     inp inn outp outn vcm cms cms ibias vdd 0 tia_ota

* test load
Cloadp   outp   0      1p
Cloadn   outn   0      1p
Rload    outp   outn   5k

* feedback wires
Vfeedbackp inn  outp   0
Vfeedbackn inp  outn   0

.control
set num_threads=1
op
let vos_mv = (v(outp) - v(outn))*1e3
print vos_mv
.endc
.end
