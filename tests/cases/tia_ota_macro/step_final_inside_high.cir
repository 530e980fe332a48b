* ---------------------------------------------------------------------------
* step_final_inside_high.cir: sense divider loaded to a ratio of 0.773
* ---------------------------------------------------------------------------
.include step_amplifier.cir

.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS step_amplifier
+ loop_gain         = 1000
+ first_pole        = 50e3
+ shunt_resistance  = 3.4e3
.ends tia_ota
