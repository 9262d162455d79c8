import re
from pathlib import Path

from .spice import ROOT, corner_includes, kit_cells

PARENTS = ("gq_delay_stage", "gq_pfd", "gq_charge_pump", "gq_divider", "gq_phase_sampler", "gq_core")
CLOCK_BUFFER = "BUFx2_ASAP7_75t_R"
EDGE_S = 15e-12


def includes(folder, parents=PARENTS):
    """Corner, leaf cells, the parents from spice/ and the kit's clock buffer."""
    lines = [corner_includes()]
    for name in parents:
        path = ROOT / "spice" / f"{name}.sp"
        if not path.is_file():
            raise FileNotFoundError(path)
        lines.append(f".include {path}")
    lines.append(f".include {kit_cells(folder, [CLOCK_BUFFER])}")
    return "\n".join(lines)


def clock_pwl(period, cycles, start, duty=0.5, edge=EDGE_S):
    """PWL points of a clock that starts low and rises first at start."""
    points = [(0.0, 0)]
    for cycle in range(cycles):
        rise = start + cycle * period
        fall = rise + duty * period
        points += [(rise, 0), (rise + edge, 1), (fall, 1), (fall + edge, 0)]
    return points


def step_pwl(time, rising=True, edge=EDGE_S):
    low, high = (0, 1) if rising else (1, 0)
    return [(0.0, low), (time, low), (time + edge, high)]


def buffered_source(name, net, points, supply="vdd_bench", stages=1):
    """A PWL source (levels 0 and 1 scaled by vdd) through stages kit buffers in a row onto net."""
    text = " ".join(f"{t:.6e} {{{level}*vdd}}" for t, level in points)
    nets = [f"{name}_src", *(f"{name}_pre{stage}" for stage in range(1, stages)), net]
    lines = [f"v{name} {nets[0]} 0 pwl({text})"]
    for stage, (source, drain) in enumerate(zip(nets[:-1], nets[1:]), start=1):
        label = "buffer" if drain == net else f"pre{stage}"
        lines.append(f"x{name}_{label} 0 {supply} {source} {drain} {CLOCK_BUFFER}")
    return "\n".join(lines)


def bits(value, width):
    """MSB-first rail names for a code: vdd for 1, vss for 0."""
    if not 0 <= value < 2 ** width:
        raise ValueError(f"code {value} does not fit {width} bits")
    return " ".join("vdd" if value >> bit & 1 else "vss" for bit in reversed(range(width)))


def core_instance(band, dtrim, mon_sel=0):
    return (
        f"xcore ck_in {bits(band, 3)} {bits(dtrim, 8)} cp_en preset vdd comp_clk {bits(mon_sel, 3)}\n"
        "+ out0 out90 out180 out270 ck_div comp_q s0 s90 s180 s270 vdd vss gq_core"
    )


def supplies():
    # The bench buffers' supply ramps up, because their internal nodes from uic at
    # zero stall the time step at ff.
    return "vdd vdd 0 {vdd}\nvss vss 0 0\nvbench vdd_bench 0 pwl(0 0 40p {vdd})"


def output_loads():
    return "\n".join(f"cload_{name} {name} vss 10f" for name in ("out0", "out90", "out180", "out270"))


def transistor_count(texts, top):
    """Devices (instances starting with N) under subcircuit top, through every level."""
    bodies = {}
    for text in texts:
        name = None
        for raw in re.sub(r"\n\s*\+", " ", text).splitlines():
            line = raw.strip()
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1].lower()
                bodies[name] = []
            elif keyword == ".ends":
                name = None
            elif name is not None and keyword[0] in "nx":
                bodies[name].append(words)
    if top.lower() not in bodies:
        raise ValueError(f"subcircuit {top} not found")

    def count(name, depth=0):
        if depth > 20:
            raise ValueError(f"subcircuit {name} nests too deep")
        total = 0
        for words in bodies[name]:
            if words[0][0].lower() == "n":
                total += 1
                continue
            # An instance names its subcircuit as the last word that is not a parameter.
            cell = next(word for word in reversed(words[1:]) if "=" not in word).lower()
            if cell not in bodies:
                raise ValueError(f"{name}: subcircuit {cell} not found")
            total += count(cell, depth + 1)
        return total

    return count(top.lower())


def deck_transistors(path):
    """Devices of a whole deck: its top level and every included subcircuit."""
    path = Path(path)
    texts = []
    top = []

    def read(file, depth=0):
        if depth > 10:
            raise ValueError(f"{file}: includes nest too deep")
        if not file.is_file():
            raise FileNotFoundError(file)
        text = file.read_text(errors="replace")
        texts.append(text)
        for line in text.splitlines():
            words = line.split()
            if words and words[0].lower() == ".include":
                included = Path(words[1].strip("'\""))
                read(included if included.is_absolute() else file.parent / included, depth + 1)

    read(path)
    inside = False
    for line in re.sub(r"\n\s*\+", " ", texts[0]).splitlines():
        keyword = line.strip().split()[0].lower() if line.strip() else ""
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif not inside and keyword[:1] in ("n", "x"):
            top.append(line)
    texts.append("\n".join([".subckt deck_top", *top, ".ends"]))
    return transistor_count(texts, "deck_top")
