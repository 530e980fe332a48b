* ---------------------------------------------------------------------------
* psrr_vss_past_limit.cir: 50.6 dB from VDD, 49.5 dB from VSS
* ---------------------------------------------------------------------------
.include supply_coupling.cir
.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS supply_coupling
+ vdd_outp_transconductance = 31e-6
+ vss_outn_transconductance = 35e-6
.ends tia_ota
