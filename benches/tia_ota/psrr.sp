tia_ota psrr: supply rejection of the unity-gain loop at 1 MHz
* ---------------------------------------------------------------------------
* psrr.sp: differential output per volt of AC on VDD, then on VSS
* ---------------------------------------------------------------------------
* The block's ground is its own node, so that VSS can carry AC while VCM and
* the reference stay on the fixture's ground. A balanced circuit passes a
* supply to the differential output through its mismatch alone, and the
* nominal circuit leaves a rounding residue. That residue is floored at
* 1e-15 V/V, which caps the figure at 300 dB.

* ---------------------------------------------------------------------------
* Fixture
* ---------------------------------------------------------------------------
Vsupply  vdd    0      dc {vdd} ac 1
Vground  vss    0      dc 0 ac 0
Vcm      vcm    0      {vdd/2}
Ireference ibias  0    10u
Xdut     inp inn outp outn vcm cms cms ibias vdd vss tia_ota

* test load
Cloadp   outp   vss    1p
Cloadn   outn   vss    1p
Rload    outp   outn   5k

* feedback wires
Vfeedbackp inn  outp   0
Vfeedbackn inp  outn   0

* ---------------------------------------------------------------------------
* Rejection
* ---------------------------------------------------------------------------
.control
set num_threads=1
op

* VDD alone: the ground source holds VSS still
ac lin 1 1meg 1meg
let psrr_vdd_db = -db(mag(v(outp) - v(outn)) + 1e-15)
print psrr_vdd_db

* VSS alone
alter @vsupply[acmag] = 0
alter @vground[acmag] = 1
ac lin 1 1meg 1meg
let psrr_vss_db = -db(mag(v(outp) - v(outn)) + 1e-15)
print psrr_vss_db
.endc
.end
