* ---------------------------------------------------------------------------
* powerup_cm_past_limit.cir: common-mode error of 101 mV, difference 50 mV
* ---------------------------------------------------------------------------
.include powerup_amplifier.cir

.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS powerup_amplifier
+ common_mode_offset     = 55.55e-3
+ differential_offset    = 50e-3
.ends tia_ota
