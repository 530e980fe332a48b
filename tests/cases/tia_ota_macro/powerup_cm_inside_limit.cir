* ---------------------------------------------------------------------------
* powerup_cm_inside_limit.cir: common-mode error of 99 mV, difference 50 mV
* ---------------------------------------------------------------------------
.include powerup_amplifier.cir

.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS powerup_amplifier
+ common_mode_offset     = 54.45e-3
+ differential_offset    = 50e-3
.ends tia_ota
