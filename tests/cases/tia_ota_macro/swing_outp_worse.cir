* ---------------------------------------------------------------------------
* swing_outp_worse.cir: OUTP clips farther from both rails than OUTN
* ---------------------------------------------------------------------------
.include clipping_amplifier.cir
.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS clipping_amplifier
+ outp_low_v         = 0.06
+ outp_high_margin_v = 0.13
+ outn_low_v         = 0.02
+ outn_high_margin_v = 0.09
.ends tia_ota
