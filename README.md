# Drylo

Drylo sizes, draws and signs off rail-to-rail class-AB op-amps on IHP SG13G2, with the 1.2 V `sg13_lv` transistors,
`cap_cmim` and `rppd`. Its first block is the OTA of the TIA behind a passive mixer-first receiver, where least area
is the gate. This release holds the first matched cells of that OTA: an interdigitated NMOS input pair and a
common-centroid PMOS current mirror, each at three sizes, drawn from the kit's PCells with gdstk and signed off.

## 1. Set-up

Drylo runs on a machine that has KLayout 0.30, ngspice 45, Magic, Netgen, the IHP SG13G2 kit under `$PDK_ROOT`
(default `/opt/pdk`) and the sign-off command `signoff`. Two commands set it up and run it on a fresh machine.

```
make demo    # builds the venv, draws the cells, checks their rings and signs them off
make test    # draws every cell from source, runs the unit tests and signoff run on every configuration
```

Both create a Python venv from PyPI at `$HOME/.cache/drylo/venv` (override with `VENV=...`). The venv lies outside
the tree, so that the copies of the project that sign-off makes for its faults share it. `.ci/run` checks the
machine's tools, builds the venv, runs `make test` and prints the pending list.

The Python packages are pinned in pyproject.toml and listed in the following table. All are served by PyPI. numpy
is pinned at 2.4.6, the newest release for the machine's Python 3.11.

| package | version | used for |
|---|---|---|
| numpy | 2.4.6 | arrays in the tests and the later tables |
| scipy | 1.17.1 | the later predictor |
| pandas | 3.1.2 | the later gm/ID tables |
| optuna | 5.1.0 | the later sizer |
| jinja2 | 3.1.6 | testbench and netlist templates |
| gdstk | 1.0.2 | layout generators |
| klayout | 0.30.12 | the ring check, reading GDS; the PCells run in the machine's KLayout 0.30.8 |
| matplotlib | 3.11.2 | the later plots |
| pytest | 9.2.0 | the unit tests |

## 2. Sign-off

`signoff` is a tool that the project needs and does not contain. A configuration is signed off only when the last
line of `signoff run signoff/NAME.toml` is SIGNOFF PASS. Any other last line, including SIGNOFF OPEN, is not a
sign-off. What is still open is listed in signoff/pending, which CI prints whole.

signoff/cells.toml signs off the matched cells. It includes signoff/cells.rows.toml, which drylo.cellbench writes from
designs/cells.json with the testbenches in benches/cells/. Its corners are tt at 1.2 V and 27 °C, ss at 1.08 V and
85 °C, and ff at 1.32 V and −20 °C. The layouts are extracted with `parasitics = "rc"`, and every row is measured on
the extracted netlist.

## 3. Matched cells

Each cell is one row of single-finger unit transistors from the SG13_dev PCells, with one dummy at each end tied to
the ring, inside a closed tie ring. A pair's side A takes its gates below the row and its drains above, and side B
is its mirror image, so that the wires to A and B have equal length. The source runs on a Metal2 track over the
diffusion. A mirror takes every gate above the row to a track that a Metal3 strap ties to its input drain track.
The record designs/cells.json gives the cells in the following table.

| cell | kind | unit W | L | units | order |
|---|---|---|---|---|---|
| pair_s | NMOS pair | 1 µm | 0.25 µm | 4 a side | D ABBA ABBA D |
| pair_m | NMOS pair | 2 µm | 0.5 µm | 8 a side | D (ABBA)×4 D |
| pair_l | NMOS pair | 8 µm | 2 µm | 16 a side | D (ABBA)×8 D |
| mirror_s | PMOS mirror 1:1 | 1 µm | 0.25 µm | 2 in, 2 out | D ABBA D |
| mirror_m | PMOS mirror 1:2 | 2 µm | 0.5 µm | 2 in, 4 out | D BABBAB D |
| mirror_l | PMOS mirror 1:2 | 4 µm | 2 µm | 4 in, 8 out | D BABBABBABBAB D |

The pair's ports are GA, GB, DA, DB, S and VSS, and the mirror's are IN, OUT and VDD, in the order of each
schematic in netlists/cells/. The figures below come from one run of `signoff run signoff/cells.toml` on 2026-12-19 at
commit ebf512c, in a clean clone after `.ci/run`, pinned to two cores (`taskset -c 4,5`). It ended in SIGNOFF PASS.

| cell | area | limit | role figure | limit |
|---|---|---|---|---|
| pair_s | 67.2 µm² | 68.6 µm² | offset σ 6.34 mV (derived 5.55 mV), systematic 0.002 mV | 8.33 mV, 0.1 mV |
| pair_m | 164.0 µm² | 167.4 µm² | offset σ 2.16 mV (derived 1.96 mV), systematic 0.002 mV | 2.95 mV, 0.1 mV |
| pair_l | 1213.9 µm² | 1238.2 µm² | offset σ 0.32 mV (derived 0.35 mV), systematic 0.005 mV | 0.53 mV, 0.1 mV |
| mirror_s | 45.0 µm² | 45.9 µm² | ratio error 0.004 % | 0.5 % |
| mirror_m | 79.8 µm² | 81.4 µm² | ratio error 0.002 % | 0.5 % |
| mirror_l | 342.4 µm² | 349.3 µm² | ratio error 0.001 % | 0.5 % |

The area limit is the box that the floorplan predicts from the kit's rules alone, plus 2 %. The offset σ is taken
over 30 mismatch samples at tt, and its limit is 1.5 times the σ derived from the kit's mismatch parameters, as each
bench's header works out. The systematic offset and the mirror's ratio error hold at every corner with no mismatch.

## 4. Faults

Two fault entries plant tests/faults/deleted_guard_ring.patch, which makes the ptap ring around the pairs vanish.
The kit's DRC deck catches it in all three pair cells by rule LU.b, and `make check-layout` fails with
`no closed ptap ring`. `make check-layout` is the project's own check that every transistor group lies inside a
closed ring of its own kind, with contacts on it.

## 5. Run time

`signoff run signoff/cells.toml` took 1 min 34 s of wall time pinned to two cores, against a budget of 5 minutes.
That is the run of section 3, with drc 20 s, lvs 9 s, pex 13 s, spec 45 s and the two faults 48 s. The whole
`.ci/run` of the same commit, from an empty HOME and with the venv built from PyPI, took 3 min 25 s on the same two
cores.

## 6. Repository

| folder | holds |
|---|---|
| drylo/ | the package: kits/, layout/ (PCells, generators, ring check), cellbench.py, templates/ |
| designs/ | the records that feed layouts, schematics and benches |
| netlists/cells/ | the cells' schematics, generated |
| benches/cells/ | the cells' testbenches, generated |
| signoff/ | configurations, locked limits, generated rows and the pending list |
| doc/ | the design review |
| tests/ | unit tests, cases/ (own inputs), faults/ (planted bugs), benches/ (macro-model tests) |
