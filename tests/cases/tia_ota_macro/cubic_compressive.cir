* ---------------------------------------------------------------------------
* cubic_compressive.cir: loop gain 1.86 at 1 MHz, HD3 near -65 dB
* ---------------------------------------------------------------------------
.include cubic_amplifier.cir
.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS cubic_amplifier
+ linear_gain = 100
+ cubic_gain  = -1.3e4
.ends tia_ota
