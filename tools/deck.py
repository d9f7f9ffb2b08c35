#!/usr/bin/env python3
# ============================================================================
# deck.py : plain bench decks run inside a command bench
# ============================================================================
"""Run a plain ngspice deck with the corner's header and cells.

A command bench gets the corner's models in $SIGNOFF_HEADER and its cells in
$SIGNOFF_NETLIST. The deck keeps its title line, both files are included
after it, and $ROOT names the project's root, as in a deck bench.
"""

import os
import pathlib
import subprocess

from freq import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]


def compose(text, header, netlist, root=ROOT):
    """Deck text with the corner's header and cells after its title line."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise MeasurementError("a deck must start with its title line")
    body = "\n".join(lines[1:]).replace("$ROOT", str(root))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", body, ""])


def run(text, name, folder):
    """Run one deck in folder; any ngspice error fails the bench."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise MeasurementError(f"{missing} is not set; run the bench through signoff") from None
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(compose(text, header, netlist))

    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, check=False)
    output = log.read_text()
    if done.returncode != 0 or "Error" in output or "error:" in output:
        raise MeasurementError(f"ngspice failed on {name}; see {log}")
    return output


def run_file(path, folder):
    """Run a deck file of the project, named after its file."""
    path = pathlib.Path(path)
    if not path.is_absolute():
        path = ROOT / path
    if not path.is_file():
        raise MeasurementError(f"{path}: no such deck")
    return run(path.read_text(), path.stem, folder)


def oscillator(title, vdd, instance, stop_ns, name, vectors):
    """Whole-oscillator transient with the benches' supply, bias, enable and kick.

    vectors maps each column written to name.dat to its expression.
    """
    lets = "\n".join(f"let {column} = {expression}" for column, expression in vectors.items())
    return f"""{title}
.include $ROOT/circuits/dco.spice
.include $ROOT/benches/code_lines.spice
.option method=gear reltol=1e-4
vdd   vdd 0 {vdd}
ibias ibias 0 100u
ven   en_drive 0 dc {vdd} pwl(0 0 0.2n 0 0.25n {vdd})
ren   en_drive en 1k
ikick tankp tankn pulse(0 5m 1n 10p 10p 12p 1)
{instance}
.tran 4p {stop_ns}n 0 4p
.control
set num_threads=1
save v(tankp) v(tankn)
run
set wr_singlescale
set wr_vecnames
{lets}
wrdata {name}.dat {" ".join(vectors)}
.endc
.end
"""
