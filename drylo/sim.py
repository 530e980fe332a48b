# ---------------------------------------------------------------------------
# sim.py: one call of signoff sim
# ---------------------------------------------------------------------------
import shlex
import subprocess
from pathlib import Path

from drylo.errors import DryloError
from drylo.files import write_atomic


def signoff_sim(config, benches, out, *, expected, corners=(), samples=None, schematic=True, defines=(), jobs=None,
                log=None, stream=False):
    """Run `signoff sim` on the benches into `out`; its spec folder.

    signoff sim exits 1 where a simulated row misses its limit, which the
    caller judges itself, and 2 where it cannot run. A log, where given,
    keeps the command and all it printed, and names the error.
    """
    command = ["signoff", "sim", str(config), *benches]
    if schematic:
        command.append("--schematic")
    for define in defines:
        command += ["-D", define]
    if corners:
        command += ["--corner", ",".join(corners)]
    if samples is not None:
        command += ["--samples", str(samples)]
    if jobs:
        command += ["-j", str(jobs)]
    command += ["--out", str(out)]

    if stream:
        print(f"$ {shlex.join(command)}", flush=True)
    try:
        result = subprocess.run(command, capture_output=not stream, text=True)
    except FileNotFoundError:
        raise DryloError("signoff", "PATH", "not found; expected the sign-off command") from None
    printed = "" if stream else result.stdout + result.stderr
    if log:
        write_atomic(log, f"$ {shlex.join(command)}\n{printed}")

    if result.returncode not in (0, 1):
        lines = [line.strip() for line in printed.splitlines() if line.strip()]
        last = "" if stream else f": {lines[-1] if lines else 'no output'}"
        raise DryloError(log or out, "signoff sim", f"exit {result.returncode}{last}; expected {expected}")
    return Path(out) / "spec"
