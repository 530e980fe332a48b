* ---------------------------------------------------------------------------
* step_amplifier.cir: CMFB loop of up to three poles, rail-limited
* ---------------------------------------------------------------------------
.param two_pi = 6.283185307179586

.subckt step_amplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
+ loop_gain         = 10
+ first_pole        = 5e6
+ second_pole       = 0
+ third_pole        = 0
+ sense_resistance  = 2e3
+ shunt_resistance  = 1e15
+ output_unbalance  = 0

* common-mode reference at half the supply
Ereference  reference     VSS         VDD         VSS         0.5

* first stage, gain loop_gain from V(VCM, CMI)
Gfirst      VSS           first       VCM         CMI         {loop_gain/1k}
Rfirst      first         reference   1k
Cfirst      first         reference   {1/(two_pi*1k*first_pole)}

* A pole of 0 is left out.
Esecond     second_drive  reference   first       reference   1
Rsecond     second_drive  second      1k
Csecond     second        reference   {second_pole > 0 ? 1/(two_pi*1k*second_pole) : 0}
Ethird      third_drive   reference   second      reference   1
Rthird      third_drive   third       1k
Cthird      third         reference   {third_pole > 0 ? 1/(two_pi*1k*third_pole) : 0}

* outputs about the common mode, held between the rails
* The unbalance moves the outputs apart as VCM moves, and their mean not.
Boutp       OUTP          VSS         V = max(0, min(V(VDD, VSS), V(third, VSS) + output_unbalance*V(VCM, reference)))
Boutn       OUTN          VSS         V = max(0, min(V(VDD, VSS), V(third, VSS) - output_unbalance*V(VCM, reference)))

* sense divider, loaded by the shunt
Rsensep     OUTP          CMS         {sense_resistance}
Rsensen     OUTN          CMS         {sense_resistance}
Rshunt      CMS           VSS         {shunt_resistance}

* reference stand-in
Rreference  IBIAS         VSS         10k

.ends step_amplifier
