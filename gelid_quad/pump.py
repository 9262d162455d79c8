import math

from .spice import ROOT, SimulationError, corner_includes, run

STATES = {"idle": (0, 0), "up": (1, 0), "dn": (0, 1)}
# The pump and bias at ff find no operating point now and then, at scattered
# points of the window. Each option set below is tried in turn, and all of them
# failing is an error. They change how the solver gets there, not the circuit.
SOLVER_OPTIONS = ("", "gmin=1e-15", "noopiter", "noopiter gmin=1e-15")
AC_FREQUENCY = 100e6  # well above the loop bandwidth, far below the servo poles
PUMP_PREFIX = "xcp."
BIAS_PREFIX = "xbias."


def bias_deck(band, vctrl, up, down, analysis=("op", "print all", "let iforce = i(vforce)", "print iforce"), solver=""):
    rail = "{vdd}"
    level = {0: "0", 1: rail}
    inverse = {0: rail, 1: "0"}
    band_bits = " ".join(level[band >> bit & 1] for bit in (2, 1, 0))
    return "\n".join([
        f"* pump and bias at vctrl {vctrl:.4f} V, band {band}",
        corner_includes(),
        f".include {ROOT / 'spice' / 'gq_charge_pump.sp'}",
        f".options itl1=500 itl2=200 {solver}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vforce vctrl 0 dc {vctrl:.6f} ac 1",
        f"vup up 0 {level[up]}",
        f"vupb upb 0 {inverse[up]}",
        f"vdn dn 0 {level[down]}",
        f"vdnb dnb 0 {inverse[down]}",
        "ven en 0 {vdd}",
        "vb2 b2 0 " + band_bits.split()[0],
        "vb1 b1 0 " + band_bits.split()[1],
        "vb0 b0 0 " + band_bits.split()[2],
        "xcp up upb dn dnb en b2 b1 b0 vctrl vbuf cp_bias vdd vss gq_charge_pump",
        "xbias vctrl vdd vbn vbp cp_bias vdd vss gq_replica_bias",
        "xpreset vctrl vss vdd vss gq_vctrl_preset",
        ".control",
        *analysis,
        ".endc",
        ".end",
    ])


def solved(folder, name, measures, *deck_args):
    """Runs a bias deck with each solver option set until one converges."""
    failures = []
    for solver in SOLVER_OPTIONS:
        try:
            return run(folder, name, bias_deck(*deck_args, solver=solver), measures)
        except SimulationError as error:
            failures.append(f"[{solver}] {error}")
    raise SimulationError(f"{name}: no operating point with any solver option: " + "; ".join(failures))


def operating_point(folder, band, vctrl, state="idle", name="pump_op"):
    """Node voltages of the pump and bias, and the current into vctrl's source."""
    up, down = STATES[state]
    values = solved(folder, f"{name}_{state}", ["iforce"], band, vctrl, up, down)
    nodes = {key: value for key, value in values.items()
             if key.startswith((PUMP_PREFIX, BIAS_PREFIX)) or key in ("vbn", "vbp", "cp_bias", "vbuf")}
    if "xcp.up_gate" not in nodes:
        raise SimulationError(f"{name}: no pump node voltages printed")
    return nodes, values["iforce"]


def pump_currents(folder, band, vctrl, name="pump"):
    """Up and down currents in amperes, both positive."""
    _, up = operating_point(folder, band, vctrl, "up", name)
    _, down = operating_point(folder, band, vctrl, "dn", name)
    up, down = up, -down
    if up <= 0 or down <= 0:
        raise SimulationError(f"{name}: pump currents have the wrong sign: up {up:.3e} A, down {down:.3e} A")
    return up, down


def vctrl_capacitance(folder, band, vctrl, name="pump_cap"):
    """Capacitance at vctrl with pump, bias and preset at their operating point.

    This is the loop capacitor with every gate and junction on the node, from
    the small-signal current of a 1 V source at AC_FREQUENCY.
    """
    analysis = (
        f"ac lin 1 {AC_FREQUENCY:.4e} {AC_FREQUENCY:.4e}",
        f"let cvctrl = abs(imag(i(vforce))) / (2 * pi * {AC_FREQUENCY:.4e})",
        "let gvctrl = abs(real(i(vforce)))",
        "print cvctrl gvctrl",
    )
    values = solved(folder, name, ["cvctrl", "gvctrl"], band, vctrl, 0, 0, analysis)
    capacitance, conductance = values["cvctrl"], values["gvctrl"]
    if not capacitance > 0:
        raise SimulationError(f"{name}: no capacitance at vctrl ({capacitance})")
    if conductance > 0.1 * 2 * math.pi * AC_FREQUENCY * capacitance:
        raise SimulationError(f"{name}: vctrl is resistive at {AC_FREQUENCY:.0e} Hz ({conductance:.3e} S)")
    return capacitance
