* ---------------------------------------------------------------------------
* garbled.cir: tia_ota with a port left off, for the runner
* ---------------------------------------------------------------------------
.include differential_amplifier.cir

.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD 0 differential_amplifier
.ends tia_ota
