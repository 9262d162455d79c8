import math

from .spice import ROOT, SimulationError, corner_includes, kit_cells, run

STATES = {"idle": (0, 0), "up": (1, 0), "dn": (0, 1)}
# The pump and bias at ff find no operating point now and then, at scattered
# points of the window. Each option set below is tried in turn, and all of them
# failing is an error. They change how the solver gets there, not the circuit.
SOLVER_OPTIONS = ("", "gmin=1e-15", "noopiter", "noopiter gmin=1e-15")
# A 10 Gohm shunt on every node finds the operating point in seconds at ff, where the
# plain solver needs several times longer. It adds under 0.1 nA to any current, which is
# nothing against the microamperes of the pump, but is kept out of leakage figures.
SHUNT = "rshunt=1e10"
KIT = ["BUFx2_ASAP7_75t_R"]
PUMP_PREFIX = "xcp."
BIAS_PREFIX = "xbias."
NAMED_NODES = ("vbn", "vbp", "cp_bias", "vbuf")


def op_deck(band, vctrl, state, solver="", title=None):
    """Top deck of one static state of benches/pump_op.sp."""
    if state not in STATES:
        raise ValueError(f"unknown pump state {state!r}")
    if not 0 <= band < 8:
        raise ValueError(f"band {band} is outside 0 to 7")
    up, down = STATES[state]
    return "\n".join([
        title or f"* pump and bias at vctrl {vctrl:.4f} V, band {band}, {state}",
        corner_includes(),
        f".include {ROOT / 'spice' / 'gq_charge_pump.sp'}",
        ".include kit_cells.sp",
        f".options itl1=500 itl2=200 {solver}",
        f".include {ROOT / 'benches' / 'pump_op.sp'}",
        f".param level={vctrl:.6f} band={band} up_on={up} dn_on={down}",
        ".end",
    ]) + "\n"


def solved(folder, name, measures, band, vctrl, state, shunted=True):
    """Runs a static deck with each solver option set until one converges."""
    kit_cells(folder, KIT)
    failures = []
    for solver in ((SHUNT,) if shunted else ()) + SOLVER_OPTIONS:
        try:
            return run(folder, name, op_deck(band, vctrl, state, solver), measures)
        except SimulationError as error:
            failures.append(f"[{solver}] {error}")
    raise SimulationError(f"{name}: no operating point with any solver option: " + "; ".join(failures))


def operating_point(folder, band, vctrl, state="idle", name="pump_op", shunted=True, every_node=False):
    """Node voltages of the pump and bias, and the current into vctrl's source.

    every_node adds the nodes of the deck's input buffers, preset and mux, for
    runs of the same deck that start from them.
    """
    values = solved(folder, f"{name}_{state}", ["iforce"], band, vctrl, state, shunted)
    if every_node:
        nodes = {key: value for key, value in values.items() if "#" not in key and key != "iforce"}
    else:
        nodes = {key: value for key, value in values.items()
                 if key.startswith((PUMP_PREFIX, BIAS_PREFIX)) or key in NAMED_NODES}
    if "xcp.up_gate" not in nodes:
        raise SimulationError(f"{name}: no pump node voltages printed")
    return nodes, values["iforce"]


def pump_currents(folder, band, vctrl, name="pump"):
    """Up and down currents in amperes, both positive."""
    _, up = operating_point(folder, band, vctrl, "up", name)
    _, down = operating_point(folder, band, vctrl, "dn", name)
    down = -down
    if not (math.isfinite(up) and math.isfinite(down)):
        raise SimulationError(f"{name}: pump currents are not finite: up {up:.3e} A, down {down:.3e} A")
    if up <= 0 or down <= 0:
        raise SimulationError(f"{name}: pump currents have the wrong sign: up {up:.3e} A, down {down:.3e} A")
    return up, down
