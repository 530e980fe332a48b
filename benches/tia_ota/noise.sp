tia_ota noise: input-referred noise density of the unity-gain loop
* ---------------------------------------------------------------------------
* noise.sp: input noise at 1 MHz and 10 kHz, and the gain at 1 MHz
* ---------------------------------------------------------------------------
* One source drives both feedback wires in antiphase through ideal halves, so
* the noise analysis refers the differential output to a differential input.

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

* differential input source in the feedback wires OUTP to INN and OUTN to INP
Vinput   input  0      dc 0 ac 1
Rinput   input  0      1g
Einputp  outp   inn    input 0 0.5
Einputn  inp    outn   input 0 0.5

* ---------------------------------------------------------------------------
* Noise
* ---------------------------------------------------------------------------
.control
set num_threads=1
op

* A one-point run leaves a one-point spectrum, so each figure is printed in
* its own plot before the next run.
noise v(outp,outn) vinput lin 1 1meg 1meg
let vn_1mhz_nv = inoise_spectrum*1e9
print vn_1mhz_nv

noise v(outp,outn) vinput lin 1 10k 10k
let vn_10khz_nv = inoise_spectrum*1e9
print vn_10khz_nv

* The gain that refers the output noise to the input: a DUT with no gain and
* no output noise would read 0 nV/rtHz, so the gain is a row of its own.
ac lin 1 1meg 1meg
let gain_1mhz = mag(v(outp,outn))
print gain_1mhz
.endc
.end
