* ---------------------------------------------------------------------------
* offset_past_limit.cir: input offset of 2.1 mV, 2.098 mV at the output
* ---------------------------------------------------------------------------
.include ideal_amplifier.cir
.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS ideal_amplifier
+ gain         = 1e3
+ input_offset = 2.1e-3
.ends tia_ota
