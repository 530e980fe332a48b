* ---------------------------------------------------------------------------
* differential_amplifier.cir: linear differential macro-model, up to three poles
* ---------------------------------------------------------------------------
* The output resistors hold the output common mode at VCM, so the model has
* no common-mode loop.

.subckt differential_amplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
+ first_transconductance  = 1e-3
+ first_resistance        = 50e3
+ first_capacitance       = 30e-12
+ middle_resistance       = 1e3
+ middle_capacitance      = 0
+ output_transconductance = 60e-3
+ output_resistance       = 600
+ output_capacitance      = 0.1e-12
+ input_capacitance       = 0.3e-12

* input gates
Cinp        INP            VSS       {input_capacitance}
Cinn        INN            VSS       {input_capacitance}

* first stage, half the pair's transconductance on each side
Gfirstp     VCM            firstp    INP      INN    {first_transconductance/2}
Gfirstn     VCM            firstn    INN      INP    {first_transconductance/2}
Rfirstp     firstp         VCM       {first_resistance}
Rfirstn     firstn         VCM       {first_resistance}
Cfirstp     firstp         VCM       {first_capacitance}
Cfirstn     firstn         VCM       {first_capacitance}

* middle pole, buffered
Emiddlep    middle_drivep  VCM       firstp   VCM    1
Emiddlen    middle_driven  VCM       firstn   VCM    1
Rmiddlep    middle_drivep  middlep   {middle_resistance}
Rmiddlen    middle_driven  middlen   {middle_resistance}
Cmiddlep    middlep        VCM       {middle_capacitance}
Cmiddlen    middlen        VCM       {middle_capacitance}

* output stage
Goutp       VCM            OUTP      middlep  VCM    {output_transconductance}
Goutn       VCM            OUTN      middlen  VCM    {output_transconductance}
Routp       OUTP           VCM       {output_resistance}
Routn       OUTN           VCM       {output_resistance}
Coutp       OUTP           VCM       {output_capacitance}
Coutn       OUTN           VCM       {output_capacitance}

* sense and reference stand-ins
Rsense      CMS            VCM       1meg
Rcmi        CMI            VCM       1meg
Rreference  IBIAS          VSS       10k

.ends differential_amplifier
