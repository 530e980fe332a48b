* ---------------------------------------------------------------------------
* cmi_draws_no_current.cir: unstable CMFB loop, error-pair gate with no capacitance
* ---------------------------------------------------------------------------
.include common_mode_amplifier.cir

.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS common_mode_amplifier
+ gbw                   = 100e6
+ second_pole           = 40e6
+ output_resistance     = 1
+ sense_resistance      = 2e3
+ sense_capacitance     = 3.979e-12
+ cmi_capacitance       = 0
.ends tia_ota
