* ---------------------------------------------------------------------------
* powerup_tia_greater.cir: inputs sourcing current, larger errors in the TIA fixture
* ---------------------------------------------------------------------------
.include powerup_amplifier.cir

.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS powerup_amplifier
+ common_mode_offset     = 30e-3
+ differential_offset    = 30e-3
+ input_current_p        = -2.5e-6
+ input_current_n        = -1.5e-6
.ends tia_ota
