* ---------------------------------------------------------------------------
* phase_at_10hz_past_limit.cir: loop phase of -6 degrees at 10 Hz
* ---------------------------------------------------------------------------
.include differential_amplifier.cir

.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS differential_amplifier
+ first_transconductance  = 1e-3
+ first_resistance        = 50e3
+ first_capacitance       = 33.46e-9
+ output_transconductance = 60e-3
+ output_resistance       = 600
+ output_capacitance      = 0.1e-12
+ input_capacitance       = 0.3e-12
.ends tia_ota
