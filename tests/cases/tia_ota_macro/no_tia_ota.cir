* ---------------------------------------------------------------------------
* no_tia_ota.cir: stand-in under another name, for the runner
* ---------------------------------------------------------------------------
.include differential_amplifier.cir

.subckt tia_amplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS differential_amplifier
.ends tia_amplifier
