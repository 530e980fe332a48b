* ---------------------------------------------------------------------------
* cmfb_unstable.cir: CMFB loop of the unstable case, sense pole 40 MHz
* ---------------------------------------------------------------------------
.include common_mode_amplifier.cir

.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS common_mode_amplifier
+ gbw                   = 100e6
+ second_pole           = 40e6
+ output_resistance     = 1
+ sense_resistance      = 2e3
+ sense_capacitance     = 2.979e-12
+ cmi_capacitance       = 1e-12
.ends tia_ota
