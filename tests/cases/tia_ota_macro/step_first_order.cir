* ---------------------------------------------------------------------------
* step_first_order.cir: one-pole CMFB loop of DC gain 10, outputs unbalanced
* ---------------------------------------------------------------------------
.include step_amplifier.cir

.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS step_amplifier
+ loop_gain         = 10
+ first_pole        = 5e6
+ output_unbalance  = 0.5
.ends tia_ota
