* ---------------------------------------------------------------------------
* psrr_one_sided.cir: 62.4 dB from VDD, 54.4 dB from VSS
* ---------------------------------------------------------------------------
.include supply_coupling.cir
.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS supply_coupling
+ vdd_outp_transconductance = 8e-6
+ vss_outn_transconductance = 20e-6
.ends tia_ota
