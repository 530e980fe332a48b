* ---------------------------------------------------------------------------
* return_past_limit.cir: common-mode return ratio of 0.52
* ---------------------------------------------------------------------------
.include common_mode_amplifier.cir

.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS common_mode_amplifier
+ gbw                   = 10e6
+ second_pole           = 40e6
+ output_resistance     = 1
+ sense_resistance      = 2e3
+ sense_capacitance     = 2.979e-12
+ cmi_capacitance       = 1e-12
+ pair_transconductance = 520e-6
.ends tia_ota
