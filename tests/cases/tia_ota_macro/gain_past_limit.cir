* ---------------------------------------------------------------------------
* gain_past_limit.cir: two-pole model with an open-loop gain of 54.5 dB
* ---------------------------------------------------------------------------
.include differential_amplifier.cir

.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS differential_amplifier
+ first_transconductance  = 1e-3
+ first_resistance        = 18.3e3
+ first_capacitance       = 82e-12
+ output_transconductance = 60e-3
+ output_resistance       = 600
+ output_capacitance      = 0.1e-12
+ input_capacitance       = 0.3e-12
.ends tia_ota
