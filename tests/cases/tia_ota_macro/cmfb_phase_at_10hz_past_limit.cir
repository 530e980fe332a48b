* ---------------------------------------------------------------------------
* cmfb_phase_at_10hz_past_limit.cir: CMFB loop phase of -6 degrees at 10 Hz
* ---------------------------------------------------------------------------
.include common_mode_amplifier.cir

.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS common_mode_amplifier
+ gbw                   = 95.1e3
+ second_pole           = 40e6
+ output_resistance     = 1
+ sense_resistance      = 2e3
+ sense_capacitance     = 2.979e-12
+ cmi_capacitance       = 1e-12
.ends tia_ota
