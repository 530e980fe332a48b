* ---------------------------------------------------------------------------
* cubic_thd_past_limit.cir: THD near -48.5 dB, past the thd row
* ---------------------------------------------------------------------------
.include cubic_amplifier.cir
.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS cubic_amplifier
+ linear_gain = 10
+ cubic_gain  = -36
.ends tia_ota
