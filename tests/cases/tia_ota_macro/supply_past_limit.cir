* ---------------------------------------------------------------------------
* supply_past_limit.cir: resistive supply load, 1.51 mA with the reference
* ---------------------------------------------------------------------------
.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
+ supply_resistance    = 800
+ reference_resistance = 10e3
+ outp_fraction        = 0.375
+ outn_fraction        = 0.5

* supply load and reference stand-in
Rsupply    VDD   VSS   {supply_resistance}
Rreference IBIAS VSS   {reference_resistance}

* outputs as fractions of VDD
Eoutp      OUTP  VSS   VDD   VSS   {outp_fraction}
Eoutn      OUTN  VSS   VDD   VSS   {outn_fraction}

* sense stand-ins
Rsense     CMS   VSS   1meg
Rcmi       CMI   VSS   1meg
.ends tia_ota
