* ---------------------------------------------------------------------------
* powerup_late_trim_tia_greater.cir: offsets trimmed at start-up, inputs sourcing current
* ---------------------------------------------------------------------------
.include powerup_amplifier.cir

.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS powerup_amplifier
+ start_conductance             = 10e-6
+ untrimmed_common_mode_offset  = 60e-3
+ untrimmed_differential_offset = 150e-3
+ input_current_p               = -2.5e-6
+ input_current_n               = -1.5e-6
.ends tia_ota
