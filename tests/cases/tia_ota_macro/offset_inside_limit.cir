* ---------------------------------------------------------------------------
* offset_inside_limit.cir: input offset of 1.9 mV, 1.898 mV at the output
* ---------------------------------------------------------------------------
.include ideal_amplifier.cir
.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS ideal_amplifier
+ gain         = 1e3
+ input_offset = 1.9e-3
.ends tia_ota
