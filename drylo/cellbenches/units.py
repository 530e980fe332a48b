# ---------------------------------------------------------------------------
# units.py: mirror ratio testbench of a tier
# ---------------------------------------------------------------------------
from drylo import cellbench
from drylo.layout import units

CURRENT_PER_SQUARE_UA = 1.0     # near the design's bias sink, 10 uA on 11.6 squares


# ---------------------------------------------------------------------------
# Mirror of the tier
# ---------------------------------------------------------------------------
def _squares(device):
    return device["w"] * device["fingers"] / device["l"]


def mirror(spec):
    """The reference diode whose gate drives the most devices, and the widest device it mirrors into."""
    ring_net = spec["ring_net"]
    devices = spec["devices"]
    diodes = [device for device in devices if device["d"] == device["g"] != ring_net]
    if not diodes:
        return None
    reference = max(diodes, key=lambda diode: sum(device["g"] == diode["g"] for device in devices))
    outputs = [device for device in devices
               if device["g"] == reference["g"] and device["d"] not in (reference["d"], ring_net)
               and device["l"] == reference["l"] and device["s"] == reference["s"]]
    if not outputs:
        return None
    return reference, max(outputs, key=lambda device: device["w"] * device["fingers"])


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def deck(kit, name, spec, record):
    reference, output = mirror(spec)
    nmos = spec["ring"] == "ptap"
    ring_node = "0" if nmos else "vdd"
    node = {net: ring_node if net == spec["ring_net"] else net.lower() for net in units.ports(spec)}
    gate = node[reference["g"]]
    reference_ua = CURRENT_PER_SQUARE_UA * _squares(reference)

    # A current source pushes from its first node to its second: from the supply into an
    # NMOS diode, out of a PMOS diode to ground.
    def feed(net):
        return f"vdd {node[net]}" if nmos else f"{node[net]} 0"

    fixture = [("Vsupply", "vdd 0", "{vdd}"),
               ("Ireference", feed(reference["g"]), f"{reference_ua:.4g}u"),
               ("Eforce", f"force 0 {gate} 0", "1"),
               ("Vsense", f"force {node[output['d']]}" if nmos else f"{node[output['d']]} force", "0")]
    diodes = {}
    for device in spec["devices"]:
        if device["d"] == device["g"] and device["g"] != reference["g"]:
            diodes[device["d"]] = diodes.get(device["d"], 0) + CURRENT_PER_SQUARE_UA * _squares(device)
    for net in units.ports(spec):
        if node[net] in (ring_node, "vdd", gate, node[output["d"]]):
            continue
        if net in diodes:
            fixture.append((f"I{node[net]}", feed(net), f"{diodes[net]:.4g}u"))
        else:
            fixture.append((f"E{node[net]}", f"{node[net]} 0 {gate} 0", "1"))

    ratio = output["w"] * output["fingers"] / (reference["w"] * reference["fingers"])
    values = dict(name=name, record=record, reference=reference["name"], reference_fingers=reference["fingers"],
                  gate=reference["g"], output=output["name"], output_net=output["d"], reference_ua=reference_ua,
                  current_per_square_ua=CURRENT_PER_SQUARE_UA, ratio=f"{ratio:.6g}", fixture=fixture,
                  nodes=" ".join(node[net] for net in units.ports(spec)))
    return cellbench.environment().get_template("tier_ratio.sp.j2").render(values), values


def bench(kit, name, spec, record_path):
    if mirror(spec) is None:
        return {}, []
    bench_name = f"{name}_ratio"
    text, values = deck(kit, name, spec, record_path)
    blocks = [cellbench.table("bench", name=bench_name, deck=f"benches/cells/{bench_name}.sp"),
              cellbench.table("spec", name=f"{name}_ratio_error", figure=f"{bench_name}.ratio_error_abs_pct",
                              max=cellbench.RATIO_ERROR_PCT, unit="%",
                              about=f"current ratio error, {values['output_net']} at V({values['gate']})")]
    return {bench_name: text}, blocks
