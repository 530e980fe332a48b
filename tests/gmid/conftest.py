# ---------------------------------------------------------------------------
# conftest.py: one device run directly in ngspice
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess

import pytest

from drylo.gmid import table
from drylo.kits import ihp_sg13g2

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

DIRECT = """\
* direct operating point of one {device}
.lib {library} mos_{corner}
.temp {temperature_c}
Vgate   g      0  {gate}  ac 1
Vdrain  d      0  {drain} ac 0
Vsource s      0  0       ac 0
Vbulk   b      0  {bulk}  ac 0
X1      d g s b  {device}  w={w_um}u  l={l_um}u  ng={fingers}
Bsense  sense  0  v = i(Vdrain)
.control
set num_threads=1
noise v(sense) Vgate lin 2 1e6 1e8
setplot noise1
let sid = onoise_spectrum^2
let sid_1mhz = sid[0]
let sid_100mhz = sid[1]
print sid_1mhz sid_100mhz
op
let id = abs(i(Vdrain))
let vth = abs(@n.x1.n{device}[vth])
let vdsat = abs(@n.x1.n{device}[vdss])
print id vth vdsat
ac lin 1 1k 1k
let gm = mag(i(Vdrain))
print gm
ac lin 1 1meg 1meg
let cgg = abs(imag(i(Vgate)))/(2*pi*1e6)
print cgg
alter Vgate acmag = 0
alter Vdrain acmag = 1
ac lin 1 1k 1k
let gds = mag(i(Vdrain))
print gds
ac lin 1 1meg 1meg
let cgd = abs(imag(i(Vgate)))/(2*pi*1e6)
print cgd
alter Vdrain acmag = 0
alter Vsource acmag = 1
ac lin 1 1meg 1meg
let cgs = abs(imag(i(Vgate)))/(2*pi*1e6)
print cgs
alter Vsource acmag = 0
alter Vbulk acmag = 1
ac lin 1 1meg 1meg
let cdb = abs(imag(i(Vdrain)))/(2*pi*1e6)
print cdb
.endc
.end
"""


PRINTED = ("id", "gm", "gds", "cgg", "cgs", "cgd", "cdb", "vth", "vdsat", "sid_1mhz", "sid_100mhz")


# A test that runs ngspice fails, never skips, where ngspice is missing.
@pytest.fixture(scope="session")
def ngspice_ready():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    return ihp_sg13g2.spiceinit()


@pytest.fixture
def direct(ngspice_ready):
    return run_direct


def run_direct(folder, device, corner, temperature_c, w_um, l_um, vgs, vds, vsb, fingers=1):
    """id, gm and gds in A and S, capacitances in F, and the drain noise in A^2/Hz, of one device."""
    sign = 1 if device == table.DEVICES["nmos"] else -1
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(ihp_sg13g2.spiceinit(), folder / ".spiceinit")
    deck = folder / "direct.sp"
    deck.write_text(DIRECT.format(device=device, library=ihp_sg13g2.MOS_CORNER_LIBRARY, corner=corner,
                                  temperature_c=temperature_c, gate=sign * vgs, drain=sign * vds,
                                  bulk=-sign * vsb, w_um=w_um, l_um=l_um, fingers=fingers))
    environment = dict(os.environ, PDK_ROOT=str(ihp_sg13g2.root().parent), PDK=ihp_sg13g2.NAME)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = set(PRINTED) - set(figures)
    assert result.returncode == 0 and not missing, f"direct run printed no {sorted(missing)}:\n{log[-2000:]}"
    return figures
