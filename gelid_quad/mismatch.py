import re
from pathlib import Path

import numpy as np

SIGMA_AT_MINIMUM = 15e-3  # V, threshold sigma of a one-fin, one-finger, 20 nm device
MINIMUM_LENGTH = 20e-9
TAG = "__"  # a deck instance of cell__tag gets its own copy of cell, with its own draws
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class MismatchError(ValueError):
    pass


# READING
def logical_lines(text):
    """Lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MismatchError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(texts):
    """{name: (header words, body lines)} of every subcircuit in the texts, names in lower case."""
    found = {}
    for text in texts:
        name = None
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if name is not None:
                    raise MismatchError(f"subcircuit {words[1]} starts inside {name}")
                if len(words) < 2:
                    raise MismatchError("a .subckt line has no name")
                name = words[1].lower()
                if name in found:
                    raise MismatchError(f"subcircuit {name} is defined twice")
                found[name] = (words, [])
            elif keyword == ".ends":
                if name is None:
                    raise MismatchError(".ends outside a subcircuit")
                name = None
            elif name is not None:
                found[name][1].append(line)
        if name is not None:
            raise MismatchError(f"subcircuit {name} has no .ends")
    return found


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnumk]?)", text.strip().lower())
    if not match:
        raise MismatchError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


# DEVICES
def device(line):
    """(name, kind, fins, fingers, length) of one device line; anything it cannot read raises."""
    words = line.split()
    name = words[0]
    if len(words) < 6:
        raise MismatchError(f"{name}: a device needs four nodes and a model")
    model = words[5].lower()
    if model.startswith("nmos"):
        kind = "n"
    elif model.startswith("pmos"):
        kind = "p"
    else:
        raise MismatchError(f"{name}: model {words[5]} is neither nmos nor pmos")
    values = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise MismatchError(f"{name}: cannot read {word!r}")
        values[key.lower()] = value
    if "delvtrand" in values:
        raise MismatchError(f"{name}: already carries delvtrand")
    if "m" in values:
        raise MismatchError(f"{name}: a multiplier would share one draw between devices")
    if "l" not in values or "nfin" not in values:
        raise MismatchError(f"{name}: length or fins missing")
    fins, fingers, length = number(values["nfin"]), number(values.get("nf", "1")), number(values["l"])
    if not (fins > 0 and fingers > 0 and length > 0):
        raise MismatchError(f"{name}: fins, fingers and length must be positive")
    return name, kind, fins, fingers, length


def sigma(fins, fingers, length):
    """Threshold sigma (V) of a device of fins x fingers x length."""
    area = fins * fingers * length / MINIMUM_LENGTH
    if not area > 0:
        raise MismatchError("device area must be positive")
    return SIGMA_AT_MINIMUM / np.sqrt(area)


def instance_cell(words):
    """The subcircuit an X line names: its last word that is not a parameter."""
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise MismatchError(f"instance {words[0]} has no nodes")
    return positional[-1]


# COPIES
def tagged_instances(deck):
    """(cell, tag) of each deck instance that names cell__tag, in deck order."""
    found = []
    for line in logical_lines(deck):
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        cell = instance_cell(words).lower()
        base, tag_mark, tag = cell.partition(TAG)
        if tag_mark:
            if not base or not tag:
                raise MismatchError(f"instance {words[0]}: {cell} is not cell{TAG}tag")
            found.append((base, tag, words[0]))
    return found


def copies(deck, library, seed):
    """Text of the subcircuit copies that deck names, each device with its own delvtrand.

    library holds the cell texts. Every instance of a library cell in deck must name a
    tagged copy. Seed 0 gives every device delvtrand=0, the circuit without mismatch;
    other seeds draw from numpy's default generator in deck order, device by device.
    """
    if not isinstance(seed, (int, np.integer)) or seed < 0:
        raise MismatchError(f"seed must be a whole number from 0, not {seed!r}")
    cells = subcircuits(library)
    generator = np.random.default_rng(seed) if seed else None
    for line in logical_lines(deck):
        words = line.split()
        if words[0][0].lower() == "x" and instance_cell(words).lower() in cells:
            raise MismatchError(f"instance {words[0]} names {instance_cell(words)} without a tag, "
                                "so it would run without mismatch")

    written, blocks, draws = set(), [], []

    def copy(base, tag):
        if base not in cells:
            raise MismatchError(f"cell {base} is not in the library")
        name = f"{base}{TAG}{tag}"
        if name in written:
            raise MismatchError(f"copy {name} is named twice")
        written.add(name)
        header, body = cells[base]
        lines = [" ".join([header[0], name, *header[2:]])]
        children = []
        for line in body:
            words = line.split()
            letter = words[0][0].lower()
            if letter == "n":
                device_name, _, fins, fingers, length = device(line)
                spread = sigma(fins, fingers, length)
                shift = float(generator.normal(0.0, spread)) if generator else 0.0
                draws.append((name, device_name, spread, shift))
                # delvtrand lowers the threshold's magnitude on both device types: +15 mV raised
                # the current of an nmos_rvt and of a pmos_rvt at |vgs| = 0.35 V (tt), so a
                # threshold rise is written as its negative.
                lines.append(f"{line} delvtrand={-shift:.6e}")
            elif letter == "m":
                raise MismatchError(f"{words[0]}: an M device takes no delvtrand from this writer")
            elif letter == "x":
                child = instance_cell(words)
                if child.lower() not in cells:
                    raise MismatchError(f"{name}: instance {words[0]} names unknown cell {child}")
                child_tag = f"{tag}_{words[0].lower()}"
                index = len(words) - 1 - words[::-1].index(child)
                words[index] = f"{child.lower()}{TAG}{child_tag}"
                lines.append(" ".join(words))
                children.append((child.lower(), child_tag))
            else:
                lines.append(line)
        lines.append(f".ends {name}")
        blocks.append("\n".join(lines))
        for child, child_tag in children:
            copy(child, child_tag)

    for base, tag, _ in tagged_instances(deck):
        copy(base, tag)
    if not blocks:
        raise MismatchError("the deck names no tagged copy")
    title = f"* cell copies, seed {seed}, {len(draws)} devices"
    return title + "\n" + "\n\n".join(blocks) + "\n", draws


def library_texts(netlist, parents, root):
    """Texts of the cells that $SIGNOFF_NETLIST includes and of the parents from root/spice."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MismatchError(f"netlist not found: {netlist}")
    listed = [Path(match.group(1)) for match in
              re.finditer(r"(?im)^\s*\.include\s+['\"]?([^'\"\s]+)", netlist.read_text())]
    paths = list(listed)
    names = {path.name for path in listed}
    paths += [Path(root) / "spice" / f"{parent}.sp" for parent in parents if f"{parent}.sp" not in names]
    for path in paths:
        if not path.is_file():
            raise MismatchError(f"cell file not found: {path}")
    return [path.read_text() for path in paths]


def write(path, deck, library, seed):
    """Writes the copies for one seed and returns the draws."""
    text, draws = copies(deck, library, seed)
    Path(path).write_text(text)
    return draws
