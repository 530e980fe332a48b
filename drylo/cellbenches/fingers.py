# ---------------------------------------------------------------------------
# fingers.py: offset and ratio testbenches of finger rows
# ---------------------------------------------------------------------------
from drylo import cellbench


def unit_spec(spec):
    """The row as the pair and mirror decks count it: each finger one unit."""
    if spec["style"] == "pair":
        return {"w": spec["w"], "l": spec["l"], "units": spec["units"] * spec["fingers"]}
    return {"w": spec["w"], "l": spec["l"], "inputs": spec["inputs"] * spec["fingers"],
            "outputs": spec["outputs"] * spec["fingers"]}


def bench(kit, name, spec, record_path):
    units = unit_spec(spec)

    # pair
    if spec["style"] == "pair":
        bench_name = f"{name}_offset"
        text, values = cellbench.pair_deck(kit, name, units, record_path)
        # The systematic offset is microvolts against a limit in millivolts, which signoff
        # would otherwise take for a missing unit prefix.
        blocks = [cellbench.table("bench", name=bench_name, deck=f"benches/cells/{bench_name}.sp",
                                  as_printed=["vos_abs_mv"]),
                  cellbench.table("spec", name=f"{name}_offset_sigma", figure=f"{bench_name}.vos_mv",
                                  max=values["limit_mv"], unit="mV",
                                  about=f"input offset sigma, derived {values['sigma_mv']:.2f} mV",
                                  samples=cellbench.SAMPLES, statistic="sigma"),
                  cellbench.table("spec", name=f"{name}_offset_systematic", figure=f"{bench_name}.vos_abs_mv",
                                  max=cellbench.SYSTEMATIC_MV, unit="mV", about="input offset with no mismatch")]
        return {bench_name: text}, blocks

    # mirror
    bench_name = f"{name}_ratio"
    text, _ = cellbench.mirror_deck(kit, name, units, record_path)
    blocks = [cellbench.table("bench", name=bench_name, deck=f"benches/cells/{bench_name}.sp"),
              cellbench.table("spec", name=f"{name}_ratio_error", figure=f"{bench_name}.ratio_error_abs_pct",
                              max=cellbench.RATIO_ERROR_PCT, unit="%", about="current ratio error, OUT at V(IN)")]
    return {bench_name: text}, blocks
