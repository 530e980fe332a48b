* ---------------------------------------------------------------------------
* three_pole.cir: three-pole model of A0 562 with a negative margin
* ---------------------------------------------------------------------------
.include differential_amplifier.cir

.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS differential_amplifier
+ first_transconductance  = 1e-3
+ first_resistance        = 19.67e3
+ first_capacitance       = 44.951e-12
+ middle_capacitance      = 6.3662e-12
+ output_transconductance = 40e-3
+ output_resistance       = 1e3
+ output_capacitance      = 4.2704e-12
+ input_capacitance       = 0.3e-12
.ends tia_ota
