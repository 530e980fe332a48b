* ---------------------------------------------------------------------------
* offset_positive.cir: input offset of +1.5 mV at INP, gain 1000
* ---------------------------------------------------------------------------
.include ideal_amplifier.cir
.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS ideal_amplifier
+ gain         = 1e3
+ input_offset = 1.5e-3
.ends tia_ota
