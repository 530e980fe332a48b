* single_ended: a stand-in for the floorplan tests, written from {{ source }}
{#- ---------------------------------------------------------------------------
    single_ended.spice.j2: a single-ended two-stage OTA without CMFB
    --------------------------------------------------------------------------- #}
.subckt single_ended INP INN OUT IBIAS VDD VSS

* bias and tail
XMREF    IBIAS  IBIAS  VSS    VSS    {{ device("bias") }}
XMT      TAIL   IBIAS  VSS    VSS    {{ device("tail") }}

* input pair and mirror load
XM1A     XA     INN    TAIL   VSS    {{ device("input_pair") }}
XM1B     XB     INP    TAIL   VSS    {{ device("input_pair") }}
XMLA     XA     XA     VDD    VDD    {{ device("load") }}
XMLB     XB     XA     VDD    VDD    {{ device("load") }}

* output stage
XMO      OUT    XB     VDD    VDD    {{ device("output_p") }}
XMS      OUT    IBIAS  VSS    VSS    {{ device("output_n") }}
.ends single_ended
