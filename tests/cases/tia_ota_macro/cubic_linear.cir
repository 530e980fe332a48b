* ---------------------------------------------------------------------------
* cubic_linear.cir: the cubic model without its cubic term
* ---------------------------------------------------------------------------
.include cubic_amplifier.cir
.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS cubic_amplifier
+ linear_gain = 100
+ cubic_gain  = 0
.ends tia_ota
