* ---------------------------------------------------------------------------
* cmfb_margin_past_limit.cir: CMFB loop with a phase margin of -1.6 degrees
* ---------------------------------------------------------------------------
.include common_mode_amplifier.cir

.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS common_mode_amplifier
+ gbw                   = 85e6
+ second_pole           = 40e6
+ output_resistance     = 1
+ sense_resistance      = 2e3
+ sense_capacitance     = 2.979e-12
+ cmi_capacitance       = 1e-12
.ends tia_ota
