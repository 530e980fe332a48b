* ---------------------------------------------------------------------------
* cubic_amplitude_past_limit.cir: fundamental compressed to 1.365 V
* ---------------------------------------------------------------------------
.include cubic_amplifier.cir
.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS cubic_amplifier
+ linear_gain = 10
+ cubic_gain  = -80
.ends tia_ota
