* ---------------------------------------------------------------------------
* noise_gain_past_high.cir: a differential gain of -20.6078, so that the unity-gain loop of the
* noise bench has a gain of A/(1 + A) = 1.051 at 1 MHz
* ---------------------------------------------------------------------------
.include ideal_amplifier.cir
.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS ideal_amplifier
+ gain                    = -20.6078
.ends tia_ota
