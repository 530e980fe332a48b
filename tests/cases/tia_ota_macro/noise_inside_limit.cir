* ---------------------------------------------------------------------------
* noise_inside_limit.cir: white input noise of 14.5 nV/rtHz
* ---------------------------------------------------------------------------
.include ideal_amplifier.cir
.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS ideal_amplifier
+ noise_resistance        = 6.35e3
+ noise_capacitance       = 0
.ends tia_ota
