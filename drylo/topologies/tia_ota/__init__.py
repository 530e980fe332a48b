# ---------------------------------------------------------------------------
# tia_ota: the class-AB Miller OTA of the receiver's TIA
# ---------------------------------------------------------------------------
from drylo.topologies.tia_ota import plan
from drylo.topologies.tia_ota.plan import counts, floorplan, record_cells
from drylo.topologies.tia_ota.predictor import (HEADROOM_MARGINS, corner_factors, headroom, operating_point, predict,
                                                startup, startup_sweep)
from drylo.topologies.tia_ota.record import (CAPACITORS, CURRENTS, DEVICES_TEMPLATE, FINGER_RANGE_UM, NAME, PORTS,
                                             RESISTORS, ROLES, TEMPLATE, area_um2, capacitance_ff, check, load,
                                             resistance_ohm)
from drylo.topologies.tia_ota.variables import (GROUPS, SIZING_CORNERS, VARIABLE_NAMES, Variable, finish, size,
                                                start_values, variables)
