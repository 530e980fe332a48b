# ---------------------------------------------------------------------------
# test_tia_ota_netlist.py: the rendered tia_ota netlist and its instances
# ---------------------------------------------------------------------------
import re
from collections import Counter, namedtuple
from pathlib import Path

import pytest

from drylo import netlist
from drylo.topologies import tia_ota

ROOT     = Path(__file__).resolve().parents[1]
RECORD   = "designs/tia_ota.json"
NETLIST  = "netlists/tia_ota.spice"
DEVICES  = "benches/tia_ota/devices.sp"
TEMPLATE = tia_ota.TEMPLATE
CASES    = ROOT / "tests" / "cases" / "tia_ota"

PORTS    = ("INP", "INN", "OUTP", "OUTN", "VCM", "CMS", "CMI", "IBIAS", "VDD", "VSS")

# Terminals of each model that a card may name
MODELS = {
    "sg13_lv_nmos": 4,
    "sg13_lv_pmos": 4,
    "cap_cmim":     2,
    "rppd":         3,
}
MOS_MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

Card = namedtuple("Card", "scope words")


# ---------------------------------------------------------------------------
# SPICE reading
# ---------------------------------------------------------------------------
# A deck's title line is read as a card. A file for inclusion has no title,
# and a title read as a card can only add instances to check, never hide one.
def cards(text):
    """Cards with their subckt, continuations joined, comments and .control blocks dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)

    found, scope, control = [], None, False
    for card in joined:
        words = re.sub(r"\s*=\s*", "=", card).split()
        head = words[0].lower()
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        elif control:
            continue
        elif head == ".subckt":
            scope = words[1]
            found.append(Card(scope, words))
        elif head == ".ends":
            found.append(Card(scope, words))
            scope = None
        else:
            found.append(Card(scope, words))
    return found


def read_cards(path):
    return cards(path.read_text())


def model(words):
    """The last word of an X card that is not a parameter."""
    return [word for word in words if "=" not in word][-1]


def nodes(words):
    names = [word for word in words if "=" not in word]
    return names[1:-1]


def upper_nodes(card):
    return [node.upper() for node in nodes(card.words)]


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def subckt_body(found, name="tia_ota"):
    return [card for card in found if card.scope == name and card.words[0].lower() not in (".subckt", ".ends")]


def foreign_cards(text):
    """Cards of the tia_ota subckt other than one kit device of a known model."""
    foreign = []
    for card in subckt_body(cards(text)):
        words = card.words
        named = [word for word in words if word in MODELS]
        if (not words[0].upper().startswith("X") or model(words) not in MODELS or len(named) != 1
                or len(nodes(words)) != MODELS[model(words)]):
            foreign.append(" ".join(words))
    return foreign


def micrometres(value):
    assert value.endswith("u"), value
    return float(value[:-1])


# ---------------------------------------------------------------------------
# CMS-CMI join
# ---------------------------------------------------------------------------
def is_zero(value):
    try:
        return float(re.sub(r"v$", "", value.lower())) == 0
    except ValueError:
        return False


def dc_value(words):
    """The DC value of a V card, 0 where the card gives none."""
    rest = words[3:]
    if not rest:
        return "0"
    if rest[0].lower() == "dc":
        return rest[1] if len(rest) > 1 else ""
    if rest[0].lower() in ("ac", "pulse", "sin", "pwl", "exp", "sffm", "am"):
        return "0"
    return rest[0]


def unjoined_instances(found):
    """Every tia_ota instance whose CMS and CMI are neither one net nor joined by a 0 V source."""
    sources = [card for card in found if card.words[0].upper().startswith("V")]
    bad = []
    for card in found:
        words = card.words
        if not words[0].upper().startswith("X") or model(words).lower() != "tia_ota":
            continue
        pins = [node.lower() for node in nodes(words)]
        if len(pins) != len(PORTS):
            bad.append(" ".join(words))
            continue
        cms, cmi = pins[PORTS.index("CMS")], pins[PORTS.index("CMI")]
        probes = [source for source in sources if source.scope == card.scope
                  and sorted(node.lower() for node in source.words[1:3]) == sorted((cms, cmi))
                  and is_zero(dc_value(source.words))]
        if cms != cmi and len(probes) != 1:
            bad.append(" ".join(words))
    return bad


def instances(found):
    return [card for card in found
            if card.words[0].upper().startswith("X") and model(card.words).lower() == "tia_ota"]


def instantiating_files():
    patterns = ("benches/**/*.sp", "netlists/**/*.spice", "tests/cases/**/*.cir", "tests/cases/**/*.sp")
    paths = sorted({path for pattern in patterns for path in ROOT.glob(pattern)})
    return [path for path in paths if instances(read_cards(path))]


# ---------------------------------------------------------------------------
# Rendered netlist
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def record():
    return tia_ota.load(ROOT / RECORD)


@pytest.fixture(scope="module")
def rendered(record):
    return netlist.render(tia_ota, record, RECORD)


@pytest.fixture(scope="module")
def calls():
    """(group, instance, role) of each call in the template, resistors without their segment number."""
    template = TEMPLATE.read_text()
    found = [("device", name, role) for name, role in
             re.findall(r"^(X\w+)\s.*\{\{\s*device\(\"(\w+)\"\)", template, re.MULTILINE)]
    for group in ("capacitor", "resistor"):
        found += [(group, f"X{name}", role) for name, role in
                  re.findall(r"\{\{\s*" + group + r"\(\"(\w+)\",\s*\"(\w+)\"", template)]
    return found


@pytest.fixture(scope="module")
def placements(record, calls):
    """Card name to (group, role), one card a resistor segment."""
    found = {}
    for group, name, role in calls:
        if group == "resistor":
            for segment in range(1, record["resistors"][role]["segments"] + 1):
                found[f"{name}{segment}"] = (group, role)
        else:
            found[name] = (group, role)
    return found


@pytest.fixture(scope="module")
def body(rendered):
    return subckt_body(cards(rendered[0]))


def test_netlist_up_to_date(rendered):
    assert (ROOT / NETLIST).read_bytes() == rendered[0].encode()


def test_devices_deck_up_to_date(rendered):
    deck = netlist.devices_deck(tia_ota, rendered[0], NETLIST)
    assert (ROOT / DEVICES).read_bytes() == deck.encode()
    assert deck.splitlines()[0].startswith(f"tia_ota devices: generated by {netlist.GENERATOR} from {NETLIST}")


def test_first_line_names_the_generator(rendered):
    assert rendered[0].splitlines()[0].startswith(f"* tia_ota: generated by drylo.netlist from {RECORD}")


def test_subckt_ports_in_order(rendered):
    found = cards(rendered[0])
    assert found[0].words == [".subckt", "tia_ota", *PORTS]
    assert found[-1].words == [".ends", "tia_ota"]
    assert tia_ota.PORTS == PORTS


def test_netlist_holds_the_subckt_alone(rendered):
    assert [card for card in cards(rendered[0]) if card.scope is None] == []


def test_every_card_is_a_kit_device(rendered):
    assert foreign_cards(rendered[0]) == []


# Each planted card sits just above .ends, in a copy of the netlist text.
PLANTED = {
    "V": "Vextra CMS CMI 0",
    "I": "Iextra VDD VBN 1u",
    "E": "Eextra VCMFB 0 CMS CMI 1",
    "F": "Fextra VCMFB 0 Vextra 1",
    "G": "Gextra VCMFB 0 CMS CMI 1m",
    "H": "Hextra VCMFB 0 Vextra 1k",
    "B": "Bextra VCMFB 0 V=V(CMS)",
    "R": "Rextra CMS CMI 1k",
    "C": "Cextra CMS VSS 1p",
    "L": "Lextra CMS CMI 1n",
    "X": "Xextra CMS CMI VSS rhigh w=0.5u l=2u",
}


@pytest.mark.parametrize("letter", PLANTED)
def test_planted_card_is_caught(rendered, letter):
    planted = rendered[0].replace(".ends tia_ota", f"{PLANTED[letter]}\n.ends tia_ota")
    assert planted != rendered[0]
    assert foreign_cards(planted) == [re.sub(r"\s*=\s*", "=", PLANTED[letter])]


def test_planted_continuation_card_is_caught(rendered):
    planted = rendered[0].replace(".ends tia_ota", "Rextra CMS\n+ CMI 1k\n.ends tia_ota")
    assert foreign_cards(planted) == ["Rextra CMS CMI 1k"]


def test_every_role_is_placed(record, rendered, calls):
    counts = rendered[1]
    for group in ("device", "capacitor", "resistor"):
        for role in record[f"{group}s"]:
            assert counts.get((group, role), 0) >= 1, f"{group}s.{role}"
    assert counts == dict(Counter((group, role) for group, _, role in calls))


def test_every_card_has_the_record_sizes(record, body, placements):
    assert sorted(card.words[0] for card in body) == sorted(placements)
    for card in body:
        group, role = placements[card.words[0]]
        entry = record[f"{group}s"][role]
        sizes = parameters(card.words)
        if group == "device":
            assert model(card.words) == MOS_MODELS[entry["kind"]], card.words
            assert sorted(sizes) == ["l", "m", "ng", "w"], card.words
            assert int(sizes["ng"]) == entry["ng"], card.words
            assert int(sizes["m"]) == entry["m"], card.words
        else:
            assert model(card.words) == entry["kind"], card.words
            assert sorted(sizes) == ["l", "w"], card.words
        assert micrometres(sizes["w"]) == pytest.approx(entry["w_um"], abs=1e-9), card.words
        assert micrometres(sizes["l"]) == pytest.approx(entry["l_um"], abs=1e-9), card.words


def test_seven_digit_size_survives_rendering():
    record = tia_ota.load(CASES / "length_seven_digits.json")
    text, _ = netlist.render(tia_ota, record, "tests/cases/tia_ota/length_seven_digits.json")
    (card,) = [card for card in subckt_body(cards(text)) if card.words[0] == "XMT"]
    assert micrometres(parameters(card.words)["l"]) == pytest.approx(1000.005, abs=1e-9)


def test_devices_deck_probes_every_transistor(rendered, body):
    transistors = [(card.words[0][1:], model(card.words)) for card in body
                   if model(card.words) in MOS_MODELS.values()]
    assert netlist.transistors(rendered[0]) == transistors
    deck = (ROOT / DEVICES).read_text()
    for name, device in transistors:
        assert f"@n.xdut.x{name.lower()}.n{device}[ids]" in deck


# ---------------------------------------------------------------------------
# CMS and CMI nets
# ---------------------------------------------------------------------------
def test_cms_net_holds_the_sense_strings_and_leads(record, body, calls):
    segments = record["resistors"]["sense"]["segments"]
    last = {f"{name}{segments}" for group, name, role in calls if (group, role) == ("resistor", "sense")}
    leads = {name for group, name, role in calls if (group, role) == ("capacitor", "sense_lead")}
    on_cms = {card.words[0]: upper_nodes(card) for card in body if "CMS" in upper_nodes(card)}

    assert len(last) == 2 and len(leads) == 2
    assert set(on_cms) == last | leads
    assert sorted(on_cms[name][1] for name in last) == ["CMS", "CMS"]
    assert sorted(on_cms[name][0] for name in leads) == ["OUTN", "OUTP"]


def test_cmi_net_holds_the_error_pair_gate_alone(body, placements):
    on_cmi = [card for card in body if "CMI" in upper_nodes(card)]
    assert len(on_cmi) == 1
    (card,) = on_cmi
    assert placements[card.words[0]] == ("device", "error_pair")
    assert upper_nodes(card).index("CMI") == 1
    assert upper_nodes(card).count("CMI") == 1


def test_scan_finds_every_bench():
    found = {path.relative_to(ROOT).as_posix(): len(instances(read_cards(path)))
             for path in instantiating_files()}
    expected = {
        "benches/tia_ota/cmfb.sp":     2,
        "benches/tia_ota/dc.sp":       1,
        "benches/tia_ota/devices.sp":  1,
        "benches/tia_ota/loopgain.sp": 1,
    }
    assert {path: found.get(path) for path in expected} == expected


@pytest.mark.parametrize("path", instantiating_files(), ids=lambda path: path.relative_to(ROOT).as_posix())
def test_every_instance_joins_cms_and_cmi(path):
    assert unjoined_instances(read_cards(path)) == []


# Each planted deck holds one instance, with the CMS and CMI nets given,
# followed by the text given.
INSTANCE = "Xdut inp inn outp outn vcm {cms} {cmi} ibias vdd 0 tia_ota\n"
PLANTED_DECKS = {
    # deck                CMS CMI     after the instance                                 joined
    "apart":              ("cms cmi",  "",                                                  False),
    "source_elsewhere":   ("cms cmi",  "Vprobe cmi vcm 0\n",                                False),
    "source_not_zero":    ("cms cmi",  "Vprobe cmi cms dc 0.1\n",                           False),
    "source_in_control":  ("cms cmi",  ".control\nVprobe cmi cms 0\n.endc\n",               False),
    "source_in_subckt":   ("cms cmi",  ".subckt other cmi cms\nVprobe cmi cms 0\n.ends\n",  False),
    "one_net":            ("cms cms",  "",                                                  True),
    "probe":              ("cms cmi",  "Vprobe cmi cms dc 0 ac 1\n",                        True),
    "probe_reversed":     ("CMS CMI",  "Vprobe cms cmi 0\n",                                True),
}


@pytest.mark.parametrize("name", PLANTED_DECKS)
def test_planted_deck_is_judged(name):
    pins, after, joined = PLANTED_DECKS[name]
    cms, cmi = pins.split()
    found = cards("planted deck\n" + INSTANCE.format(cms=cms, cmi=cmi) + after)
    assert len(instances(found)) == 1
    assert (unjoined_instances(found) == []) == joined


def test_planted_continued_instance_is_judged():
    found = cards("planted deck\nXdut inp inn outp outn vcm\n+ cms cmi ibias vdd 0 tia_ota\n")
    assert unjoined_instances(found) == ["Xdut inp inn outp outn vcm cms cmi ibias vdd 0 tia_ota"]
