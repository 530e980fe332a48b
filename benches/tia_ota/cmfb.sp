tia_ota cmfb: common-mode loop gain and the common-mode return ratio
* ---------------------------------------------------------------------------
* cmfb.sp: the CMFB loop broken at the CMS-CMI wire, and the input pair's
* common-mode loop seen at the feedback wires
* ---------------------------------------------------------------------------
* Fixture one feeds back the differential output only, so the input common
* mode stays at VDD/2 and the probe sees the CMFB loop alone. Fixture two is
* the unity-gain fixture with the CMFB closed, probed in common mode at both
* feedback wires. Each probe is Tian's, T = (Tv*Ti - 1)/(Tv + Ti + 2) with
* Ti = r/(1 - r) of the returned current r written out, so that a probe into
* a gate that draws no current does not divide by zero.

* ---------------------------------------------------------------------------
* Fixture one: CMFB loop
* ---------------------------------------------------------------------------
Vsupply  vdd    0      {vdd}
Vcm      vcm    0      {vdd/2}
Ireference ibias  0    10u
Xdut     inp inn outp outn vcm cms cmi ibias vdd 0 tia_ota
Cloadp   outp   0      1p
Cloadn   outn   0      1p
Rload    outp   outn   5k

* differential feedback about a held input common mode
Einp     inp    vcm    outn outp 0.5
Einn     inn    vcm    outp outn 0.5

* probe in the CMS-CMI wire
Vprobe   cmi    cms    dc 0 ac 1
Iprobe   0      cmi    dc 0 ac 0

* ---------------------------------------------------------------------------
* Fixture two: common-mode return at the feedback wires
* ---------------------------------------------------------------------------
Ireturn  ibias_r 0      10u
Xreturn  inp_r inn_r outp_r outn_r vcm cms_r cms_r ibias_r vdd 0 tia_ota
Cloadp_r outp_r 0      1p
Cloadn_r outn_r 0      1p
Rload_r  outp_r outn_r 5k

* both wires probed in phase
Vprobep_r inn_r outp_r dc 0 ac 0.5
Vproben_r inp_r outn_r dc 0 ac 0.5
Iprobep_r 0     inn_r  dc 0 ac 0
Iproben_r 0     inp_r  dc 0 ac 0

* ---------------------------------------------------------------------------
* Loop gains
* ---------------------------------------------------------------------------
.control
set num_threads=1
op

* voltage run
ac dec 40 10 10g
let tv = -v(cms)/v(cmi)
let tv_return = -(v(outp_r) + v(outn_r))/(v(inn_r) + v(inp_r))

* current run
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
alter @vprobep_r[acmag] = 0
alter @vproben_r[acmag] = 0
alter @iprobep_r[acmag] = 0.5
alter @iproben_r[acmag] = 0.5
ac dec 40 10 10g
let returned = i(vprobe)
let returned_return = i(vprobep_r) + i(vproben_r)

* CMFB loop
let loop = (ac1.tv*returned + returned - 1)/(ac1.tv*(1 - returned) + 2 - returned)
let loop_magnitude = mag(loop)
let loop_phase = cph(loop)*180/pi
let frequency_hz = real(frequency)
let a0_db = db(loop_magnitude[0])
let phase_10hz_deg = loop_phase[0]
meas ac crossing_hz when loop_magnitude=1 fall=1
meas ac crossing_phase find loop_phase when loop_magnitude=1 fall=1
let ugf_mhz = crossing_hz/1e6
let pm_deg = 180 + crossing_phase
let sweep_ratio = frequency_hz[length(frequency_hz) - 1]/crossing_hz

* common-mode return ratio, largest over the sweep
let loop_return = (ac1.tv_return*returned_return + returned_return - 1)/(ac1.tv_return*(1 - returned_return) + 2 - returned_return)
let cm_return = vecmax(mag(loop_return))
print a0_db ugf_mhz pm_deg phase_10hz_deg sweep_ratio cm_return
.endc
.end
