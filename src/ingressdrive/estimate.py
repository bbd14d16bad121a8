"""Hand CV/I estimate of the central cell, as in the note "Sizing of ls18to33_c1p2", sections 2 to 4.

Pure Python on a Circuit (ingressdrive.circuit) and the kit's per-um figures (ingressdrive.kitfigures,
packaged as data/kit_figures.json); no ngspice run here. A point is one of the figures file's points
("typical", "slow", "contention", "hot"), each with its process, temperature and supplies.

- Node capacitance, fF: gate width x L / 0.5 um x the gate figure, plus drain width x the drain figure, of
  every device on the node; on OUT the load is added.
- Stage delay, ns: C x (swing / 2) / I; 10-90 % transition of OUT: 0.8 x C(OUT) x VDDH / I. I is the
  driving device's current at full gate drive (VGS = VDS = supply), except on the latch's falling node,
  where the pull-down has only VDDL on its gate and fights the latch PMOS, both at VDS = VDDH / 2.
- Average VDDH current, uA: the switched nodes' capacitance (X, Y and the chain's nodes) x VDDH x f.
- Contention bound, um: the least latch pull-down width that flips the latch at the contention point,
  W_P x I_P(|VGS| = VDDH, |VDS| = |Vtp|) / I_N(VGS = VDDL, VDS = VDDH - |Vtp|) (the note, section 2).

What the estimate leaves out (the note, section 4): the linear region below VDS,sat and the finite edges
between stages, so it reads fast; and the junction capacitance, which the figures do not hold.
"""

import json
import math
from pathlib import Path

DEFAULT_FIGURES = Path(__file__).resolve().parent / "data" / "kit_figures.json"
RERUN = "python -m ingressdrive.kitfigures --out src/ingressdrive/data/kit_figures.json"
NEEDED = ("vdd", "vddh", "vtp_v", "n_sat_ua_per_um", "p_sat_ua_per_um", "p_half_ua_per_um", "p_vtp_ua_per_um",
          "n_vddl_half_ua_per_um", "n_vddl_flip_ua_per_um", "n_thin_ua_per_um", "p_thin_ua_per_um",
          "gate_ff_per_um", "drain_ff_per_um")
CONTENTION = "contention"
GATE_L = 0.5  # um: the gate length the gate figure was measured at
SUPPLIES = ("VDDL", "VDDH", "VSS")
INPUTS = ("IN",)  # driven from outside the cell: its charge is not the cell's


class EstimateError(ValueError):
    """A figures file that is missing or garbled, an unknown point, or a nonsensical load or frequency."""


def load_figures(path=None):
    """The figures file (default: the packaged one) as a dict, each point checked for every figure needed."""
    path = Path(path) if path is not None else DEFAULT_FIGURES
    try:
        text = path.read_text()
    except OSError as error:
        raise EstimateError(f"kit figures {path} can't be read ({error.strerror}); make it with: {RERUN}") from None
    try:
        figures = json.loads(text)
    except json.JSONDecodeError as error:
        raise EstimateError(f"kit figures {path}, line {error.lineno}: not JSON ({error.msg}); "
                            f"re-make it with: {RERUN}") from None
    points = figures.get("points") if isinstance(figures, dict) else None
    if not isinstance(points, dict) or not points:
        raise EstimateError(f"kit figures {path} holds no points; re-make it with: {RERUN}")
    for name, point in points.items():
        for key in NEEDED:
            value = point.get(key) if isinstance(point, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise EstimateError(f"kit figures {path}: point {name} has no positive number {key} "
                                    f"({value!r}); re-make it with: {RERUN}")
    return figures


def _point(figures, point):
    try:
        return figures["points"][point]
    except (KeyError, TypeError):
        known = ", ".join(figures.get("points", {})) if isinstance(figures, dict) else ""
        raise EstimateError(f"no point {point!r} in the kit figures (known: {known})") from None


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise EstimateError(f"{what} must be a finite number above 0, not {value!r}")
    return float(value)


def node_caps(circuit, figures, point, cload_pf=0.0):
    """{net: fF} of every net that is neither a supply nor the input; cload_pf (pF, 0 for none) is added on OUT.

    Thin-oxide devices use the thick-oxide figures: their gate scaled by L / 0.5 um (this underestimates a
    thin gate about threefold, its oxide being thinner; in ls18to33 the only thin gates are on IN, which is
    not counted) and their drain per um as a thick drain (INB's two drains)."""
    fig = _point(figures, point)
    if cload_pf:
        _positive(cload_pf, "cload_pf")
    caps = {net: 0.0 for net in circuit.nets() if net not in SUPPLIES + INPUTS}
    for device in circuit.devices:
        if device.g in caps:
            caps[device.g] += device.total_w * device.l / GATE_L * fig["gate_ff_per_um"]
        if device.d in caps:
            caps[device.d] += device.total_w * fig["drain_ff_per_um"]
    if "OUT" in caps:
        caps["OUT"] += cload_pf * 1e3
    return {net: round(value, 1) for net, value in caps.items()}


def _chain(circuit):
    """[(n, p, out)] of the chain's stages in order, and the latch node it hangs on."""
    stages = []
    k = 1
    while True:
        try:
            n, p = circuit.device(f"MNC{k}"), circuit.device(f"MPC{k}")
        except KeyError:
            break
        stages.append((n, p, n.d))
        k += 1
    if not stages or stages[0][0].g not in ("X", "Y") or stages[-1][2] != "OUT":
        raise EstimateError(f"{circuit.name}: no chain MNC1/MPC1 ... from X or Y to OUT")
    return stages, stages[0][0].g


def _stage(c_ff, swing_v, current_ua):
    """ns: C x (swing / 2) / I; infinite when the net current does not pull the node."""
    return c_ff * 1e-15 * swing_v / 2 / (current_ua * 1e-6) * 1e9 if current_ua > 0 else math.inf


def _paths(circuit, figures, point, cload_pf):
    fig = _point(figures, point)
    caps = node_caps(circuit, figures, point, _positive(cload_pf, "cload_pf"))
    vdd, vddh = fig["vdd"], fig["vddh"]
    n_sat, p_sat = fig["n_sat_ua_per_um"], fig["p_sat_ua_per_um"]
    w = {name: circuit.device(name).total_w for name in ("MN1", "MN2", "MP1", "MP2", "MPI")}
    stages, node = _chain(circuit)
    # the latch's falling node: the pull-down with VDDL on its gate against the PMOS still fully on
    x_falls = _stage(caps["X"], vddh, w["MN1"] * fig["n_vddl_half_ua_per_um"] - w["MP1"] * fig["p_half_ua_per_um"])
    y_falls = _stage(caps["Y"], vddh, w["MN2"] * fig["n_vddl_half_ua_per_um"] - w["MP2"] * fig["p_half_ua_per_um"])
    inb_rises = _stage(caps["INB"], vdd, w["MPI"] * fig["p_thin_ua_per_um"])
    tplh = x_falls + (_stage(caps["Y"], vddh, w["MP2"] * p_sat) if node == "Y" else 0.0)
    tphl = inb_rises + y_falls + (_stage(caps["X"], vddh, w["MP1"] * p_sat) if node == "X" else 0.0)
    # the chain's input edge: for tplh X falls (Y rises); for tphl the opposite
    rising = {"tplh": node == "Y", "tphl": node == "X"}
    total = {"tplh": tplh, "tphl": tphl}
    for edge in total:
        for n, p, out in stages:
            current = n.total_w * n_sat if rising[edge] else p.total_w * p_sat  # the input rises: N pulls down
            total[edge] += _stage(caps[out], vddh, current)
            rising[edge] = not rising[edge]
    out_rise = 0.8 * caps["OUT"] * 1e-15 * vddh / (stages[-1][1].total_w * p_sat * 1e-6) * 1e9
    out_fall = 0.8 * caps["OUT"] * 1e-15 * vddh / (stages[-1][0].total_w * n_sat * 1e-6) * 1e9
    return total["tplh"], total["tphl"], out_rise, out_fall


def _ns(value):
    return round(value, 3) if math.isfinite(value) else math.inf


def delays(circuit, figures, point, cload_pf):
    """{"tplh_ns", "tphl_ns", "skew_ns", "trise_ns", "tfall_ns"} at a point into cload_pf (pF), to the ps.

    tplh: X falls (MN1 against MP1), [Y rises (MP2) if the chain hangs on Y], then the chain. tphl: INB rises
    (the thin input PMOS, VDDL swing), Y falls (MN2 against MP2), [X rises (MP1) if the chain hangs on X],
    then the chain. A latch pull-down that does not out-pull its PMOS gives an infinite delay."""
    tplh, tphl, trise, tfall = _paths(circuit, figures, point, cload_pf)
    return {"tplh_ns": _ns(tplh), "tphl_ns": _ns(tphl), "skew_ns": _ns(abs(tplh - tphl)) if math.isfinite(tplh + tphl)
            else math.inf, "trise_ns": _ns(trise), "tfall_ns": _ns(tfall)}


def iavg_ua(circuit, figures, point, cload_pf, f_hz=2e6):
    """Average VDDH current, uA, toggling at f_hz into cload_pf (pF): the switched nodes (X, Y and the
    chain's nodes, all swinging 0 to VDDH) x VDDH x f. INB swings on VDDL; the detector's nodes do not switch."""
    fig = _point(figures, point)
    f_hz = _positive(f_hz, "f_hz")
    caps = node_caps(circuit, figures, point, _positive(cload_pf, "cload_pf"))
    stages, _ = _chain(circuit)
    switched = ["X", "Y", *(out for _, _, out in stages)]
    return round(sum(caps[net] for net in switched) * 1e-15 * fig["vddh"] * f_hz * 1e6, 2)


def _bound(figures, wp_um):
    fig = _point(figures, CONTENTION)
    return wp_um * fig["p_vtp_ua_per_um"] / fig["n_vddl_flip_ua_per_um"]


def flip_bound_um(circuit, figures):
    """The least total width of MN1 that still flips the latch against MP1 at the contention point, um."""
    return round(_bound(figures, circuit.device("MP1").total_w), 3)


def flip_margin(circuit, figures):
    """The latch pull-down's width over its flip bound, the lesser of the two sides (MN1 against MP1 and
    MN2 against MP2): below 1 the latch does not flip at the contention point."""
    sides = [circuit.device(n).total_w / _bound(figures, circuit.device(p).total_w)
             for n, p in (("MN1", "MP1"), ("MN2", "MP2"))]
    return round(min(sides), 3)


def reset_margin(circuit, figures):
    """The VDDL-absent detector's reset MDR against the latch PMOS MP2 on node Y, at the contention point (slow
    NMOS, fast PMOS): MDR's current at VGS = VDS = VDDH over MP2's at |VGS| = |VDS| = VDDH, both per um times
    their widths. While VDDH ramps with VDDL absent MDR must pull Y low against MP2 if the latch starts the other
    way; the hand sizes (1.0 um each) give 1.84 here and held 240 of 240 mismatch samples (note "Power-up of
    ls18to33"), 0.46 um against 0.86 um gives 0.99 and failed one of 240 (note "Sizing of ls18to33_c1p2",
    section 8)."""
    fig = _point(figures, CONTENTION)
    pull_down = circuit.device("MDR").total_w * fig["n_sat_ua_per_um"]
    pull_up = circuit.device("MP2").total_w * fig["p_sat_ua_per_um"]
    return round(pull_down / pull_up, 3)
