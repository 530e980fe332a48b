* ---------------------------------------------------------------------------
* step_limit_cycle.cir: three-pole CMFB loop of margin -23 deg
* ---------------------------------------------------------------------------
.include step_amplifier.cir

.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS step_amplifier
+ loop_gain         = 1000
+ first_pole        = 100e3
+ second_pole       = 20e6
+ third_pole        = 20e6
.ends tia_ota
