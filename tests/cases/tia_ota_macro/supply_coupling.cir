* ---------------------------------------------------------------------------
* supply_coupling.cir: transconductance amplifier with couplings from VDD and VSS
* ---------------------------------------------------------------------------
* Each supply drives a current into each output, in proportion to its
* voltage against VCM. Equal couplings into both outputs cancel in the
* differential output.

.subckt supply_coupling INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
+ transconductance          = 10e-3
+ output_resistance         = 10e3
+ vdd_outp_transconductance = 0
+ vdd_outn_transconductance = 0
+ vss_outp_transconductance = 0
+ vss_outn_transconductance = 0

* amplifier, half the transconductance on each side
Goutp       VCM         OUTP         INP      INN    {transconductance/2}
Goutn       VCM         OUTN         INN      INP    {transconductance/2}
Routp       OUTP        VCM          {output_resistance}
Routn       OUTN        VCM          {output_resistance}

* supply couplings
Gvddp       VCM         OUTP         VDD      VCM    {vdd_outp_transconductance}
Gvddn       VCM         OUTN         VDD      VCM    {vdd_outn_transconductance}
Gvssp       VCM         OUTP         VSS      VCM    {vss_outp_transconductance}
Gvssn       VCM         OUTN         VSS      VCM    {vss_outn_transconductance}

* sense and reference stand-ins
Rsense      CMS         VCM          1meg
Rcmi        CMI         VCM          1meg
Rreference  IBIAS       VSS          10k

.ends supply_coupling
