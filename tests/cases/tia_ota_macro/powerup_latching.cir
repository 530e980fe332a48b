* ---------------------------------------------------------------------------
* powerup_latching.cir: input-pair common-mode path above the CMFB
* ---------------------------------------------------------------------------
.include powerup_amplifier.cir

.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS powerup_amplifier
+ error_transconductance = 1e-3
+ pair_transconductance  = 2e-3
+ pair_tail_current      = 400e-6
.ends tia_ota
