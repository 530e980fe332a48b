* ---------------------------------------------------------------------------
* cmfb_sweep_past_limit.cir: CMFB crossing at 1.05 GHz, sweep ratio of 9.5
* ---------------------------------------------------------------------------
.include common_mode_amplifier.cir

.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS common_mode_amplifier
+ gbw                   = 1.05e9
+ second_pole           = 100e9
+ output_resistance     = 1
+ sense_resistance      = 2e3
+ sense_capacitance     = 0
+ cmi_capacitance       = 1e-15
.ends tia_ota
