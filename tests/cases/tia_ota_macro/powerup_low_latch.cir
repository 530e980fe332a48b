* ---------------------------------------------------------------------------
* powerup_low_latch.cir: input pair cut off at VSS, beyond the CMFB's pull
* ---------------------------------------------------------------------------
.include powerup_amplifier.cir

.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS powerup_amplifier
+ stuck_low_current      = 400e-6
.ends tia_ota
