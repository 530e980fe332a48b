# ---------------------------------------------------------------------------
# crosscheck.py: second estimates of the tia_ota noise and offset
# ---------------------------------------------------------------------------
import math
import re
import statistics
from pathlib import Path

from drylo import montecarlo
from drylo.errors import DryloError
from drylo.kits import ihp_sg13g2
from drylo.sim import signoff_sim

CONFIG          = "signoff/tia_ota.toml"
NETLIST         = "netlists/tia_ota.spice"
NOMINAL_BENCHES = ("noise", "noise_open_loop", "devices")

# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------
NOISE_TOLERANCE  = 0.10     # open-loop against closed-loop input noise at 1 MHz
OFFSET_TOLERANCE = 0.30     # derived against simulated offset sigma
SAMPLES          = 30       # signoff's seeds 1 to 30

# ---------------------------------------------------------------------------
# Matched devices of the first stage
# ---------------------------------------------------------------------------
# Names are the netlist's instances without XM, as the devices deck prints them.
# Each load group injects its current mismatch straight into the folding nodes
# FA and FB. The cascodes, the floating class-AB pair and the output devices
# are left out, since their own gain or the first stage's divides their
# mismatch. The tail, the bias and the CMFB move both sides alike.
MATCHED = {
    # group           devices
    "input pair":     ("1a", "1b"),
    "fixed load":     ("pfa", "pfb"),
    "steered load":   ("psa", "psb"),
    "branch sink":    ("na", "nb"),
}
INPUT_PAIR = MATCHED["input pair"]

INSTANCE  = re.compile(r"^[ \t]*XM(\w+)[ \t]+(?:\S+[ \t]+){4}(\S+)((?:[ \t]+\w+=\S+)*)[ \t]*$",
                       re.IGNORECASE | re.MULTILINE)
FIGURE    = re.compile(r"^[ \t]*(\w+)[ \t]*=[ \t]*([-+0-9.eE]+)[ \t]*$", re.MULTILINE)
MICRONS   = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


# ---------------------------------------------------------------------------
# Kit mismatch parameters
# ---------------------------------------------------------------------------
def mismatch_parameters(path):
    """A_VT in mV·um, A_beta in %·um, and dW and dL in nm, by device kind."""
    # The model divides delvto (in V) and factuo (a factor on mobility) by
    # sqrt(m*l*w*1e12), the root of the area in um2. delvto is then A_VT in
    # V*um and factuo is A_beta as a fraction times um.
    units = (("delvto", "avt_mv_um", 1e3), ("factuo", "abeta_pct_um", 1e2), ("dw", "dw_nm", 1e9), ("dl", "dl_nm", 1e9))
    return {kind: {name: values[key] * scale for key, name, scale in units}
            for kind, values in ihp_sg13g2.mismatch_parameters(path).items()}


# ---------------------------------------------------------------------------
# Netlist and printed figures
# ---------------------------------------------------------------------------
def _microns(text, path, field):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    try:
        return float(match.group(1)) * MICRONS[match.group(2).lower()]
    except (AttributeError, KeyError, ValueError):
        raise DryloError(path, field, f"'{text}'; expected a length such as 4.54u") from None


def netlist_devices(path, models=ihp_sg13g2.MOS_MODELS):
    """Kind, W and L in um, and m of each MOS instance, by the devices deck's name."""
    path = Path(path)
    if not path.is_file():
        raise DryloError(path, "file", "missing; expected the tia_ota netlist")
    kinds = {model: kind for kind, model in models.items()}
    devices = {}
    for match in INSTANCE.finditer(path.read_text()):
        name, model = match.group(1).lower(), match.group(2)
        if model not in kinds:
            continue
        values = dict(item.split("=", 1) for item in match.group(3).split())
        instance = f"XM{name.upper()}"
        for key in ("w", "l", "m"):
            if key not in values:
                raise DryloError(path, f"{instance}.{key}", "missing; expected w, l and m on every MOS instance")
        try:
            units = int(values["m"])
        except ValueError:
            raise DryloError(path, f"{instance}.m", f"'{values['m']}'; expected a whole number") from None
        devices[name] = {"kind": kinds[model], "m": units,
                         "w_um": _microns(values["w"], path, f"{instance}.w"),
                         "l_um": _microns(values["l"], path, f"{instance}.l")}
    return devices


def printed_figures(text):
    return {match.group(1): float(match.group(2)) for match in FIGURE.finditer(text)}


def figure(figures, name, source):
    if name not in figures:
        printed = ", ".join(sorted(figures)[:4]) + (" and more" if len(figures) > 4 else "")
        raise DryloError(source, name, f"not printed; the run printed {printed or 'no figure'}")
    return figures[name]


def device_table(names, geometry, netlist, figures, log):
    """Geometry, ID in uA and gm in uS of the named devices."""
    for name in names:
        if name not in geometry:
            raise DryloError(netlist, f"XM{name.upper()}", "missing; expected a MOS instance of the first stage")
    table = {}
    for name in names:
        row = dict(geometry[name])
        for key, field in (("id_ua", f"id_{name}_ua"), ("gm_us", f"gm_{name}_us")):
            value = figure(figures, field, log)
            if not value > 0:
                raise DryloError(log, field, f"{value:g}; expected a number above 0")
            row[key] = value
        table[name] = row
    return table


# ---------------------------------------------------------------------------
# Offset derived from the mismatch parameters
# ---------------------------------------------------------------------------
def device_variance(device, parameters, geometry=False):
    """Gate-referred mismatch variance of one device in mV², from VT and from beta times ID/gm."""
    kit = parameters[device["kind"]]
    area_um2 = device["w_um"] * device["l_um"] * device["m"]
    sigma_vt_mv = kit["avt_mv_um"] / math.sqrt(area_um2)
    sigma_beta = kit["abeta_pct_um"] / 100 / math.sqrt(area_um2)

    # The kit draws W and L once for an instance, whatever its m, so these
    # terms do not shrink with m. They are a reference and stay out of the
    # compared figure.
    if geometry:
        sigma_beta = math.sqrt(sigma_beta ** 2
                               + (kit["dw_nm"] / 1000 / device["w_um"]) ** 2
                               + (kit["dl_nm"] / 1000 / device["l_um"]) ** 2)
    id_gm_mv = 1000 * device["id_ua"] / device["gm_us"]
    return sigma_vt_mv ** 2 + (sigma_beta * id_gm_mv) ** 2


def offset_terms(table, parameters, geometry=False, matched=MATCHED):
    """Each matched group's share of the input offset variance in mV²."""
    gm_input_us = sum(table[name]["gm_us"] for name in INPUT_PAIR) / len(INPUT_PAIR)
    terms = {}
    for group, names in matched.items():
        terms[group] = sum((table[name]["gm_us"] / gm_input_us) ** 2
                           * device_variance(table[name], parameters, geometry) for name in names)
    return terms


def offset_sigma(terms):
    return math.sqrt(sum(terms.values()))


def sample_sigma(values, source):
    """Sigma about the mean with n - 1, as signoff states a sigma row."""
    if len(values) < 2:
        raise DryloError(source, "samples", f"{len(values)}; expected 2 or more")
    return statistics.stdev(values)


def agreement(name, estimate, bench, tolerance):
    """The ratio of a second estimate to the bench figure, and whether it lies within the tolerance."""
    if not (math.isfinite(bench) and bench > 0):
        raise DryloError(name, "bench", f"{bench:g}; expected a figure above 0")
    ratio = estimate / bench
    return ratio, abs(ratio - 1) <= tolerance


# ---------------------------------------------------------------------------
# Runs at tt
# ---------------------------------------------------------------------------
def simulate(config, out, samples=SAMPLES):
    """The nominal runs and the offset samples at tt through signoff sim; the folder of each."""
    nominal = signoff_sim(config, NOMINAL_BENCHES, Path(out) / "nominal", corners=["tt"], samples=0,
                          expected=f"the runs of {', '.join(NOMINAL_BENCHES)} at tt")
    sampled = signoff_sim(config, ["offset"], Path(out) / "samples", corners=["tt"], samples=samples,
                          expected=f"{samples} offset samples at tt")
    return nominal, sampled


def run_figures(folder, bench, where="tt"):
    """The log of one run and the figures it printed."""
    log = Path(folder) / bench / where / "run.log"
    if not log.is_file():
        raise DryloError(log, "file", f"missing; expected the {bench} run at {where}")
    return log, printed_figures(log.read_text(errors="replace"))


def noise_comparison(folder):
    log, figures = run_figures(folder, "noise")
    bench = figure(figures, "vn_1mhz_nv", log)
    log, figures = run_figures(folder, "noise_open_loop")
    estimate = figure(figures, "vn_open_1mhz_nv", log)
    gain_db = figure(figures, "gain_open_1mhz_db", log)
    ratio, agrees = agreement("noise", estimate, bench, NOISE_TOLERANCE)
    return {"bench_nv": bench, "open_loop_nv": estimate, "gain_db": gain_db, "ratio": ratio, "agrees": agrees}


def offset_comparison(nominal, sampled, parameters, netlist, samples=SAMPLES):
    log, figures = run_figures(nominal, "devices")
    names = [name for group in MATCHED.values() for name in group]
    table = device_table(names, netlist_devices(netlist), netlist, figures, log)
    terms = offset_terms(table, parameters)
    derived = offset_sigma(terms)
    with_geometry = offset_sigma(offset_terms(table, parameters, geometry=True))

    values = montecarlo.read_samples(sampled, "offset.vos_mv", samples)
    simulated = sample_sigma(list(values.values()), "offset")
    ratio, agrees = agreement("offset", derived, simulated, OFFSET_TOLERANCE)
    return {"parameters": parameters, "table": table, "terms": terms, "derived_mv": derived,
            "with_geometry_mv": with_geometry, "samples": samples, "simulated_mv": simulated,
            "ratio": ratio, "agrees": agrees}


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def report(noise, offset):
    verdict = {True: "within", False: "outside"}
    lines = [
        f"noise tt   open loop {noise['open_loop_nv']:.3f} nV/rtHz   noise.sp {noise['bench_nv']:.3f} nV/rtHz   "
        f"ratio {noise['ratio']:.4f}   {verdict[noise['agrees']]} {NOISE_TOLERANCE * 100:g} %   "
        f"open-loop gain {noise['gain_db']:.1f} dB",
        f"offset tt  derived {offset['derived_mv']:.3f} mV   sigma of {offset['samples']} samples "
        f"{offset['simulated_mv']:.3f} mV   ratio {offset['ratio']:.3f}   "
        f"{verdict[offset['agrees']]} {OFFSET_TOLERANCE * 100:g} %",
        f"           with the kit's dW and dL on each instance {offset['with_geometry_mv']:.3f} mV, not compared",
        "",
    ]

    # kit parameters
    for kind, values in offset["parameters"].items():
        lines.append(f"{kind}  A_VT {values['avt_mv_um']:g} mV*um   A_beta {values['abeta_pct_um']:g} %*um   "
                     f"dW {values['dw_nm']:g} nm   dL {values['dl_nm']:g} nm")
    lines.append("")

    # devices
    lines.append(f"{'group':<14}{'device':<8}{'W um':>7}{'L um':>7}{'m':>4}{'ID uA':>9}{'gm uS':>9}"
                 f"{'sVT mV':>9}{'sbeta %':>9}{'mV2':>8}")
    table, parameters = offset["table"], offset["parameters"]
    gm_input_us = sum(table[name]["gm_us"] for name in INPUT_PAIR) / len(INPUT_PAIR)
    for group, names in MATCHED.items():
        for name in names:
            row = table[name]
            kit = parameters[row["kind"]]
            root_area = math.sqrt(row["w_um"] * row["l_um"] * row["m"])
            share = (row["gm_us"] / gm_input_us) ** 2 * device_variance(row, parameters)
            lines.append(f"{group:<14}{name:<8}{row['w_um']:>7g}{row['l_um']:>7g}{row['m']:>4}"
                         f"{row['id_ua']:>9.2f}{row['gm_us']:>9.1f}{kit['avt_mv_um'] / root_area:>9.3f}"
                         f"{kit['abeta_pct_um'] / root_area:>9.3f}{share:>8.3f}")
    return "\n".join(lines)
