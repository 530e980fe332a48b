* ---------------------------------------------------------------------------
* swing_high_past_limit.cir: OUTN clips 0.14 V above VSS, 0.16 V below VDD
* ---------------------------------------------------------------------------
.include clipping_amplifier.cir
.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS clipping_amplifier
+ outp_low_v         = 0.08
+ outp_high_margin_v = 0.145
+ outn_low_v         = 0.14
+ outn_high_margin_v = 0.16
.ends tia_ota
