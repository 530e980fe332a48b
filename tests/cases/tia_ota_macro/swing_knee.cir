* ---------------------------------------------------------------------------
* swing_knee.cir: transimpedance falls 15 % at knees inside the clips
* ---------------------------------------------------------------------------
.include clipping_amplifier.cir
.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS clipping_amplifier
+ outp_low_v         = 0.03
+ outp_high_margin_v = 0.05
+ outn_low_v         = 0.03
+ outn_high_margin_v = 0.05
+ knee_low_v         = 0.10
+ knee_high_margin_v = 0.13
+ knee_fraction      = 3e-3
.ends tia_ota
