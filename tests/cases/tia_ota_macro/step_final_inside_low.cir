* ---------------------------------------------------------------------------
* step_final_inside_low.cir: one-pole CMFB loop of DC gain 2.4
* ---------------------------------------------------------------------------
.include step_amplifier.cir

.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS step_amplifier
+ loop_gain         = 2.4
+ first_pole        = 5e6
.ends tia_ota
