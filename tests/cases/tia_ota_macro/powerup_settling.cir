* ---------------------------------------------------------------------------
* powerup_settling.cir: common-mode loop that settles, small offsets
* ---------------------------------------------------------------------------
.include powerup_amplifier.cir

.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS powerup_amplifier
+ error_transconductance = 1e-3
+ pair_transconductance  = 0.5e-3
+ common_mode_offset     = 10e-3
+ differential_offset    = 20e-3
.ends tia_ota
