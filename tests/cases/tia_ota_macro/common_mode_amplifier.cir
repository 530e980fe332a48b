* ---------------------------------------------------------------------------
* common_mode_amplifier.cir: linear macro-model of the common-mode loops
* ---------------------------------------------------------------------------
* The CMFB loop of tests/cases/cmfb_loop/cmfb_loop.cir, with CMS and CMI as
* block ports and a common-mode path from the input pair.
.param two_pi = 6.283185307179586

.subckt common_mode_amplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
+ error_transconductance = 1e-3
+ first_resistance       = 1e6
+ gbw                    = 100e6
+ second_pole            = 40e6
+ pair_transconductance  = 0
+ output_resistance      = 1
+ sense_resistance       = 2e3
+ sense_capacitance      = 2.979e-12
+ cmi_capacitance        = 1e-12
+ input_capacitance      = 0.3e-12

* input gates
Cinp        INP           VSS         {input_capacitance}
Cinn        INN           VSS         {input_capacitance}

* first stage, from the error pair and the input pair
Gerror      VCM           first       VCM         CMI         {error_transconductance}
Gpairp      VCM           first       INP         VCM         {pair_transconductance/2}
Gpairn      VCM           first       INN         VCM         {pair_transconductance/2}
Rfirst      first         VCM         {first_resistance}
Cfirst      first         VCM         {error_transconductance/(two_pi*gbw)}

* second pole
Esecond     second_drive  VCM         first       VCM         1
Rsecond     second_drive  ocm         1k
Csecond     ocm           VCM         {1/(two_pi*1k*second_pole)}

* differential path, gain 100 with a pole at 1 MHz
Gdifference VCM           difference  INP         INN         1m
Rdifference difference    VCM         100k
Cdifference difference    VCM         {1/(two_pi*100k*1meg)}

* outputs
* Ecommon buffers the output common mode, because the output sources would
* otherwise return their current into the second pole.
Ecommon     common        VSS         ocm         VSS         1
Eoutp       outp_drive    common      difference  VCM         0.5
Eoutn       outn_drive    common      VCM         difference  0.5
Routp       outp_drive    OUTP        {output_resistance}
Routn       outn_drive    OUTN        {output_resistance}

* sense divider and the error pair's gate
Rsensep     OUTP          CMS         {sense_resistance}
Rsensen     OUTN          CMS         {sense_resistance}
Csense      CMS           VSS         {sense_capacitance}
Ccmi        CMI           VSS         {cmi_capacitance}

* reference stand-in
Rreference  IBIAS         VSS         10k

.ends common_mode_amplifier
