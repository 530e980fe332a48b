tia_ota tia: closed-loop distortion of the TIA fixture at 1 MHz
* ---------------------------------------------------------------------------
* tia.sp: 1 MHz sine at 1.4 Vppd, written for the THD post script
* ---------------------------------------------------------------------------
* An AC run reads the transimpedance at 1 MHz, and the sine's amplitude is
* then set for 0.7 V differential peak. alterparam takes effect only at the
* reset that follows it. The sine starts from the operating point, settles
* for two periods, and the next eight are written at 250 samples a period
* for drylo.thd. A 0.5 ns step moves THD by 0.02 dB at tt, and the
* spectrum's numerical floor lies near -150 dB.

.param amplitude = 1u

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

* source: mixer and antenna seen as 150 Ohm, shunt capacitors
Rsourcep inp    vcm    150
Rsourcen inn    vcm    150
Cshuntp  inp    vcm    20p
Cshuntn  inn    vcm    20p

* feedback OUTP to INN and OUTN to INP
Rfeedbackp inn  outp   8k
Rfeedbackn inp  outn   8k
Cfeedbackp inn  outp   1p
Cfeedbackn inp  outn   1p

* input current, drawn from INN and delivered into INP, so OUTP rises
Iinput   inn    inp    dc 0 ac 1 sin(0 {amplitude} 1meg)

* ---------------------------------------------------------------------------
* Transient
* ---------------------------------------------------------------------------
.control
set num_threads=1
op

* transimpedance at 1 MHz
ac lin 1 1meg 1meg
let zt_1mhz_kohm = mag(v(outp) - v(outn))/1e3
let iin_ua = 0.7/zt_1mhz_kohm*1e3
print zt_1mhz_kohm iin_ua

* amplitude for 0.7 V differential peak
let amplitude_a = iin_ua*1e-6
alterparam amplitude = $&amplitude_a
reset

* two periods to settle, eight to analyse
tran 4n 10u 2u 4n
let vout = v(outp) - v(outn)

* uniform samples for the spectrum
linearize vout
set wr_singlescale
set wr_vecnames
wrdata tia_wave.txt vout
.endc
.end
