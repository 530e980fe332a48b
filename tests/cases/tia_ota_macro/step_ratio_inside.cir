* ---------------------------------------------------------------------------
* step_ratio_inside.cir: lightly damped two-pole CMFB loop, second pole 265 kHz
* ---------------------------------------------------------------------------
.include step_amplifier.cir

.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS step_amplifier
+ loop_gain         = 1e5
+ first_pole        = 4e3
+ second_pole       = 265e3
.ends tia_ota
