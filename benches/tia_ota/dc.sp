tia_ota dc: supply current and common modes at the operating point
* ---------------------------------------------------------------------------
* dc.sp: operating point of the unity-gain fixture with the test load
* ---------------------------------------------------------------------------
Vsupply  vdd    0      {vdd}
Vcm      vcm    0      {vdd/2}
Ireference ibias  0    10u
Xdut     inp inn outp outn vcm cms cms ibias vdd 0 tia_ota
Cloadp   outp   0      1p
Cloadn   outn   0      1p
Rload    outp   outn   5k

* feedback wires
Vfeedbackp inn  outp   0
Vfeedbackn inp  outn   0

.control
set num_threads=1
op
* Vsupply's current flows into its positive node, so the block draws -i.
* The block draws its reference from VDD and delivers it at IBIAS, so the
* sum counts the reference twice, 10 uA on the safe side.
let idd_ma = (-i(vsupply) + 10e-6)*1e3
let vocm_v = (v(outp) + v(outn))/2
let vicm_v = (v(inp) + v(inn))/2
print idd_ma vocm_v vicm_v
.endc
.end
