# ---------------------------------------------------------------------------
# netlist.py: records rendered into kit-device netlists
# ---------------------------------------------------------------------------
import re
from collections import Counter
from pathlib import Path

import jinja2

from drylo.errors import DryloError
from drylo.files import write_atomic
from drylo.kits import get_kit

GENERATOR = "drylo.netlist"
CARD      = re.compile(r"^X(\w+)\s+(.*?)\s*@(device|capacitor|resistor) (\w+)\s*$")


def _um(value):
    """A length in um, written to the nanometre that the record holds."""
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def _environment(template, **options):
    return jinja2.Environment(loader=jinja2.FileSystemLoader(Path(template).parent),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True, **options)


def _rendered(template, **values):
    try:
        return _environment(template).get_template(Path(template).name).render(**values)
    except jinja2.TemplateError as error:
        raise DryloError(Path(template).name, "template", f"does not render ({error})") from None


class _Cards:
    """The template's device, capacitor and resistor cards, counted as they are placed."""

    def __init__(self, kit, record):
        self.kit = kit
        self.record = record
        self.counts = Counter()

    def device(self, role):
        device = self.record["devices"][role]
        self.counts["device", role] += 1
        return (f"{self.kit.MOS_MODELS[device['kind']]} w={_um(device['w_um'])} l={_um(device['l_um'])} "
                f"ng={device['ng']} m={device['m']}")

    def capacitor(self, name, role, plus, minus):
        capacitor = self.record["capacitors"][role]
        self.counts["capacitor", role] += 1
        return f"X{name} {plus} {minus} cap_cmim w={_um(capacitor['w_um'])} l={_um(capacitor['l_um'])}"

    def resistor(self, name, role, first, last):
        """One rppd card a segment, in series through nodes NAME_1, NAME_2 and on."""
        resistor = self.record["resistors"][role]
        self.counts["resistor", role] += 1
        segments = resistor["segments"]
        nodes = [first] + [f"{name}_{index}" for index in range(1, segments)] + [last]
        return "\n".join(
            f"X{name}{index + 1} {nodes[index]} {nodes[index + 1]} VSS rppd "
            f"w={_um(resistor['w_um'])} l={_um(resistor['l_um'])}"
            for index in range(segments))


def render(topology, record, source):
    """The netlist text of a record of `topology`, and how many times each role was placed."""
    kit = get_kit(record["kit"], source)
    cards = _Cards(kit, record)
    text = _rendered(topology.TEMPLATE, source=Path(source).as_posix(), device=cards.device,
                     capacitor=cards.capacitor, resistor=cards.resistor)
    unplaced = [f"{group}s.{role}" for group, table in (("device", record["devices"]),
                                                         ("capacitor", record["capacitors"]),
                                                         ("resistor", record["resistors"]))
                for role in table if not cards.counts[group, role]]
    if unplaced:
        raise DryloError(source, unplaced[0], f"not placed by the template {Path(topology.TEMPLATE).name}")
    return text, dict(cards.counts)


def instances(template):
    """(name, card, role, nets, side) of each instance of a template, in its order, without sizes.

    A role's two instances whose names differ only in a last A or B are its
    sides A and B; every other instance has the side "".
    """
    text = _rendered(template, source="floorplan", device=lambda role: f"@device {role}",
                     capacitor=lambda name, role, plus, minus: f"X{name} {plus} {minus} @capacitor {role}",
                     resistor=lambda name, role, first, last: f"X{name} {first} {last} @resistor {role}")
    found = []
    for line in text.splitlines():
        match = CARD.match(line)
        if match:
            name, nets, card, role = match.groups()
            found.append([name, card, role, tuple(nets.split()), ""])
    names = {(item[2], item[0]) for item in found}
    for item in found:
        name, role = item[0], item[2]
        if name[-1] in "AB" and (role, name[:-1] + ("B" if name[-1] == "A" else "A")) in names:
            item[4] = name[-1]
    return tuple(tuple(item) for item in found)


# ---------------------------------------------------------------------------
# Schematic-only deck
# ---------------------------------------------------------------------------
DEVICE_CARD = re.compile(r"^X(M\w+)\s+(?:\S+\s+){4}(sg13_lv_nmos|sg13_lv_pmos)\s", re.MULTILINE)


def transistors(text):
    """(instance, model) of every transistor card, in netlist order."""
    return DEVICE_CARD.findall(text)


def devices_deck(topology, text, source):
    """A deck that prints each transistor's current and saturation margin."""
    found = [{"name": name[1:].lower(), "probe": f"@n.xdut.x{name.lower()}.n{model}"}
             for name, model in transistors(text)]
    if not found:
        raise DryloError(source, "netlist", f"no sg13_lv transistor cards; expected the rendered {topology.NAME}")
    template = Path(topology.DEVICES_TEMPLATE)
    environment = _environment(template, trim_blocks=True, lstrip_blocks=True)
    return environment.get_template(template.name).render(source=Path(source).as_posix(), devices=found)


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------
def write(topology, record_path, netlist_path, devices_path):
    record = topology.load(record_path)
    text, counts = render(topology, record, record_path)
    write_atomic(netlist_path, text)
    write_atomic(devices_path, devices_deck(topology, text, netlist_path))
    area = topology.area_um2(record, counts)
    print(f"netlist: {netlist_path}, {len(transistors(text))} transistors, "
          f"estimated area {area:.0f} um2")
    return area
