tia_ota loopgain: differential loop gain of the unity-gain fixture
* ---------------------------------------------------------------------------
* loopgain.sp: open-loop gain, crossing and phase margin by Tian's probe
* ---------------------------------------------------------------------------
* Both feedback wires are broken by a probe: a series voltage source and a
* shunt current source at the amplifier's input side. The two sides are
* driven in antiphase, so that only the differential loop is excited.
* T = (Tv*Ti - 1)/(Tv + Ti + 2) from a voltage run and a current run, with
* Ti = r/(1 - r) of the returned current r written out, so that a probe into
* an input that draws no current does not divide by zero.

* ---------------------------------------------------------------------------
* Fixture
* ---------------------------------------------------------------------------
Vsupply  vdd    0      {vdd}
Ireference ibias  0    10u
Vcm      vcm    0      {vdd/2}
Xdut     inp inn outp outn vcm cms cms ibias vdd 0 tia_ota

* test load
Cloadp   outp   0      1p
Cloadn   outn   0      1p
Rload    outp   outn   5k

* feedback wires OUTP to INN and OUTN to INP, each with a probe
Vprobep  inn    outp   dc 0 ac 0.5
Vproben  inp    outn   dc 0 ac 0.5 180
Iprobep  0      inn    dc 0 ac 0
Iproben  0      inp    dc 0 ac 0

* ---------------------------------------------------------------------------
* Loop gain
* ---------------------------------------------------------------------------
.control
set num_threads=1
op

* voltage run
ac dec 40 10 10g
let tv = -(v(outp) - v(outn))/(v(inn) - v(inp))

* current run
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 0.5
alter @iproben[acmag] = 0.5
alter @iproben[acphase] = 180
ac dec 40 10 10g
let returned = i(vprobep) - i(vproben)

let loop = (ac1.tv*returned + returned - 1)/(ac1.tv*(1 - returned) + 2 - returned)
let loop_magnitude = mag(loop)
let loop_phase = cph(loop)*180/pi
let frequency_hz = real(frequency)

* figures
let a0_db = db(loop_magnitude[0])
let phase_10hz_deg = loop_phase[0]
meas ac crossing_hz when loop_magnitude=1 fall=1
meas ac crossing_phase find loop_phase when loop_magnitude=1 fall=1
let gbw_mhz = crossing_hz/1e6
let pm_deg = 180 + crossing_phase
let sweep_ratio = frequency_hz[length(frequency_hz) - 1]/crossing_hz
print a0_db gbw_mhz pm_deg phase_10hz_deg sweep_ratio
.endc
.end
