import os
import threading
from pathlib import Path

from benches import pool

STAGES = 31
CONTROLS = ("vctl", "vctlb")
RAILS = ("vdd", "vss")
PHASES = " ".join(f"ph{k}" for k in range(STAGES))

# ring: the held vco itself; switches: the stand-in of its switch devices
MODES = ("switches", "ring")


def mode():
    chosen = os.environ.get("SEIVCO_HELD", "switches")
    if chosen not in MODES:
        raise ValueError(f"SEIVCO_HELD is '{chosen}', not one of {', '.join(MODES)}")
    return chosen


def subckt_lines(text, name):
    """The device lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == name:
            inside, lines = True, []
        elif words[0] == ".ends" and inside:
            return lines
        elif inside:
            lines.append(line)
    raise ValueError(f"no subcircuit {name} in the netlist")


def switches(text):
    """Every MOS of vco_stage whose gate is vctl or vctlb, as (name, gate, bulk, rest)."""
    found = []
    for line in subckt_lines(text, "vco_stage"):
        words = line.split()
        if words[0][0].lower() != "x" or len(words) < 6 or "mos" not in words[5].lower():
            continue
        name, _, gate, _, bulk = words[:5]
        if gate.lower() not in CONTROLS:
            continue
        if bulk.lower() not in RAILS:
            raise ValueError(f"{name} in vco_stage has its bulk on {bulk}, not on a rail")
        found.append((name, gate.lower(), bulk.lower(), " ".join(words[5:])))
    if {gate for _, gate, _, _ in found} != set(CONTROLS):
        raise ValueError("vco_stage has no device gated by vctl or by vctlb")
    return found


def standin(text):
    """vctl's and vctlb's load from the ring held by ring_en low.

    A held stage leaves every node of its pMOS side at vdd and of its nMOS side at vss, so each
    switch device keeps its gate and has its channel ends on its bulk; vco_bias stays on ibias.
    """
    devices = "\n".join(f"{name}_{stage} {bulk} {gate} {bulk} {bulk} {rest}"
                        for stage in range(STAGES) for name, gate, bulk, rest in switches(text))
    return f""".subckt vco_held vctl vctlb ibias vdd vss
xbias ibias vbp vbn vdd vss vco_bias
{devices}
.ends vco_held
"""


def block():
    """The held ring's lines for a deck: include, instance and, for the ring itself, ring_en and
    its levels."""
    if mode() == "ring":
        levels = " ".join(f"v(ph{k})={{vdd}}" if k % 2 else f"v(ph{k})=0" for k in range(STAGES))
        lines = [f".include {pool.ROOT}/spice/vco.spice",
                 "xvco vctl vctlb ring_en ibias",
                 f"+ {PHASES}",
                 "+ vdd 0 vco",
                 "Ren ring_en 0 200",
                 f".ic {levels}"]
        return "\n".join(lines) + "\n"

    path = Path(os.environ["SIGNOFF_DIR"]) / "vco_held.spice"
    text = standin(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    if not path.exists() or path.read_text() != text:
        scratch = path.with_name(f"vco_held.{os.getpid()}.{threading.get_ident()}.tmp")
        scratch.write_text(text)
        scratch.replace(path)
    return f".include {path}\nxvco vctl vctlb ibias vdd 0 vco_held\n"
