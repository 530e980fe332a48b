tia_ota open-loop noise: input-referred noise density with the loop closed at DC only
* ---------------------------------------------------------------------------
* noise_open_loop.sp: input noise at 1 MHz of the open loop
* ---------------------------------------------------------------------------
* Inductors of 1 kH in the feedback wires close the loop at DC and open it
* above a few millihertz. Capacitors of 1 F hold each input at the source's
* AC voltage, so the noise analysis refers v(outp,outn) to the input through
* the open-loop gain. The LC resonance lies near 5 mHz, far below 1 MHz.

* ---------------------------------------------------------------------------
* Fixture
* ---------------------------------------------------------------------------
Vsupply  vdd    0      {vdd}
Vcm      vcm    0      {vdd/2}
Ireference ibias  0    10u
Xdut     inp inn outp outn vcm cms cms ibias vdd 0 tia_ota

* test load
Cloadp   outp   0      1p
Cloadn   outn   0      1p
Rload    outp   outn   5k

* feedback wires, closed at DC only
Lfeedbackp inn  outp   1k
Lfeedbackn inp  outn   1k

* differential input source, coupled to the inputs about VCM
Vinput   input  0      dc 0 ac 1
Rinput   input  0      1g
Einputp  drivep vcm    input 0 0.5
Einputn  driven vcm    input 0 -0.5
Ccouplep drivep inp    1
Ccouplen driven inn    1

* ---------------------------------------------------------------------------
* Noise
* ---------------------------------------------------------------------------
.control
set num_threads=1
op
noise v(outp,outn) vinput lin 1 1meg 1meg
let vn_open_1mhz_nv = inoise_spectrum*1e9
print vn_open_1mhz_nv

* A gain well above 0 dB shows that the loop is open at 1 MHz.
ac lin 1 1meg 1meg
let gain_open_1mhz_db = db(v(outp) - v(outn))
print gain_open_1mhz_db
.endc
.end
