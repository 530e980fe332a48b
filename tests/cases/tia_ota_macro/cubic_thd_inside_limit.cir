* ---------------------------------------------------------------------------
* cubic_thd_inside_limit.cir: THD near -51.5 dB, inside the thd row
* ---------------------------------------------------------------------------
.include cubic_amplifier.cir
.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS cubic_amplifier
+ linear_gain = 10
+ cubic_gain  = -26
.ends tia_ota
