* ---------------------------------------------------------------------------
* powerup_dm_inside_limit.cir: difference of 99 mV, common-mode error 50 mV
* ---------------------------------------------------------------------------
.include powerup_amplifier.cir

.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS powerup_amplifier
+ common_mode_offset     = 27.5e-3
+ differential_offset    = 99e-3
.ends tia_ota
