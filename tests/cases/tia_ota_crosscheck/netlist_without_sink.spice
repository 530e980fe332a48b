* the first stage of tia_ota with the branch sink XMNB left out
.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
XM1A     FA     INP    TAIL   VSS    sg13_lv_nmos w=4.54u l=0.4u ng=1 m=12
XM1B     FB     INN    TAIL   VSS    sg13_lv_nmos w=4.54u l=0.4u ng=1 m=12
XMPFA    FA     IBIAS  VDD    VDD    sg13_lv_pmos w=3.97u l=0.74u ng=1 m=2
XMPFB    FB     IBIAS  VDD    VDD    sg13_lv_pmos w=3.97u l=0.74u ng=1 m=2
XMPSA    FA     VCMFB  VDD    VDD    sg13_lv_pmos w=4.42u l=0.32u ng=1 m=10
XMPSB    FB     VCMFB  VDD    VDD    sg13_lv_pmos w=4.42u l=0.32u ng=1 m=10
XMNA     SA     VBN    VSS    VSS    sg13_lv_nmos w=3.18u l=0.55u ng=1 m=8
.ends tia_ota
