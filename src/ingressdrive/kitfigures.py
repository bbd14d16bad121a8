"""Per-um device figures of the kit for the hand CV/I estimate (ingressdrive.estimate), measured by ngspice.

What is measured, at each of four points (POINTS: process section, temperature in C, VDDL and VDDH in V):

- DC, one deck a point (dc_deck): single devices, body on source, each on its own sources. Thick oxide
  (g5v0d10v5) W 1 um, L 0.5 um: NMOS at VGS = VDS = VDDH; PMOS at |VGS| = |VDS| = VDDH and at |VGS| = VDDH
  with |VDS| = VDDH/2 and |VDS| = |Vtp|; NMOS at VGS = VDDL with VDS = VDDH/2 and VDS = VDDH - |Vtp|. |Vtp|
  by constant current, as in the note "Sizing of ls18to33_c1p2", run R3: the |VGS| at which |ID| = 0.2 uA
  (0.1 uA x W/L) at |VDS| = 0.1 V, from a DC sweep of the gate in 1 mV steps. Thin oxide (01v8) W 1 um,
  L 0.15 um: NMOS and PMOS at |VGS| = |VDS| = VDDL. Currents in uA per um of width.
- Transient, one deck a point (cap_deck), as run R4 of that note: a thick-oxide inverter N 1 um / P 2 um,
  L 0.5 um, output unloaded, no junction areas (ad, as, pd, ps not given: the kit's models then add no
  junction capacitance), input a linear ramp of CAP_EDGE_NS between 0 and VDDH. Gate figure: the charge
  the input source delivers over the rising ramp, / VDDH / 3 um of gate. Drain figure: the charge VDDH
  delivers over the falling input ramp (output rising), / VDDH / 3 um of drain, crowbar included, and so
  is the input's coupling through the PMOS gate-source overlap. The drain figure depends on the edge: a
  scratch sweep of this deck's ramp at tt, 27 C, 3.3 V (not committed) gave 1.21 fF/um at 0.1 ns, 1.33
  at 0.2 ns and 1.59 at 0.4 ns, the gate figure 1.64 to 1.67 fF/um at every ramp. 0.2 ns is about the
  chain's own internal edges and reproduces the note's 1.31 fF/um within 2 %. Both in fF per um.

A whole generation is 13 ngspice runs, about 7 s on one core.

The contention point's section is not named here but found by kit.slow_n_fast_p() (measured current,
five DC runs), and recorded. Each run goes through ingressdrive.ngspice.run (one thread).

Re-run: python -m ingressdrive.kitfigures --out src/ingressdrive/data/kit_figures.json
"""

import argparse
import json
import sys
from pathlib import Path

from . import kit, ngspice

HERE = "ingressdrive.kitfigures"
RERUN = "python -m ingressdrive.kitfigures --out src/ingressdrive/data/kit_figures.json"
DEFAULT_OUT = Path(__file__).resolve().parent / "data" / "kit_figures.json"

# process None: found by kit.slow_n_fast_p() at generation time. temp in C, vdd (VDDL) and vddh in V.
POINTS = {
    "typical": {"process": "tt", "temp": 27, "vdd": 1.8, "vddh": 3.3},
    "slow": {"process": "ss", "temp": 85, "vdd": 1.62, "vddh": 3.0},
    "contention": {"process": None, "temp": -40, "vdd": 1.62, "vddh": 3.6},
    "hot": {"process": "ff", "temp": 85, "vdd": 1.62, "vddh": 3.6},
}

THICK = {"w": 1.0, "l": 0.5}  # um
THIN = {"w": 1.0, "l": 0.15}  # um
VT_CURRENT_UA = 0.1 * THICK["w"] / THICK["l"]  # 0.2 uA: constant-current threshold, 0.1 uA x W/L
VT_VDS = 0.1  # V
CAP_INVERTER = {"n": 1.0, "p": 2.0, "l": 0.5}  # um
CAP_EDGE_NS = 0.2  # input ramp, 0 to 100 %

# name: (unit, what); the DC figures in the order the deck prints them, then the capacitances
DC_FIGURES = {
    "vtp_v": ("V", "|Vtp|, thick PMOS, |ID| 0.2 uA at |VDS| 0.1 V"),
    "n_sat_ua_per_um": ("uA/um", "thick NMOS, VGS = VDS = VDDH"),
    "p_sat_ua_per_um": ("uA/um", "thick PMOS, |VGS| = |VDS| = VDDH"),
    "p_half_ua_per_um": ("uA/um", "thick PMOS, |VGS| = VDDH, |VDS| = VDDH/2"),
    "p_vtp_ua_per_um": ("uA/um", "thick PMOS, |VGS| = VDDH, |VDS| = |Vtp|"),
    "n_vddl_half_ua_per_um": ("uA/um", "thick NMOS, VGS = VDDL, VDS = VDDH/2"),
    "n_vddl_flip_ua_per_um": ("uA/um", "thick NMOS, VGS = VDDL, VDS = VDDH - |Vtp|"),
    "n_thin_ua_per_um": ("uA/um", "thin NMOS (01v8, L 0.15 um), VGS = VDS = VDDL"),
    "p_thin_ua_per_um": ("uA/um", "thin PMOS (01v8, L 0.15 um), |VGS| = |VDS| = VDDL"),
}
CAP_FIGURES = {
    "gate_ff_per_um": ("fF/um", "thick inverter input, charge over a full swing / VDDH / um of gate (L 0.5 um)"),
    "drain_ff_per_um": ("fF/um", "thick inverter output rising: VDDH charge / VDDH / um of drain, crowbar included"),
}
FIGURES = {**DC_FIGURES, **CAP_FIGURES}
DIGITS = {"V": 3, "uA/um": 1, "fF/um": 3}


class KitFiguresError(RuntimeError):
    """A probe run that failed or printed something that is not a figure."""


def _resolved(point):
    if point.get("process") is None:
        raise KitFiguresError("the point's process is not resolved: run kit.slow_n_fast_p() first")
    return point["process"], point["temp"], float(point["vdd"]), float(point["vddh"])


def _nmos(name, model, w, l, vgs, vds):
    return [f"vd_{name} d_{name} 0 {vds}", f"vg_{name} g_{name} 0 {vgs}",
            f"x{name} d_{name} g_{name} 0 0 {model} w={w} l={l}"]


def _pmos(name, model, w, l, vsg, vsd):
    # source and body at 0 V, gate and drain below it
    return [f"vd_{name} d_{name} 0 {-vsd}", f"vg_{name} g_{name} 0 {-vsg}",
            f"x{name} d_{name} g_{name} 0 0 {model} w={w} l={l}"]


def dc_deck(point):
    """The DC deck of one point: prints every DC_FIGURES name as 'name = value'."""
    process, temp, vdd, vddh = _resolved(point)
    w, l = THICK["w"], THICK["l"]
    tw, tl = THIN["w"], THIN["l"]
    guess = 0.9  # |Vtp| placeholder; the deck sets the two |Vtp|-biased sources from its own sweep
    devices = [
        *_pmos("vt", kit.PFET_HV, w, l, 0, VT_VDS),
        *_nmos("nsat", kit.NFET_HV, w, l, vddh, vddh),
        *_pmos("psat", kit.PFET_HV, w, l, vddh, vddh),
        *_pmos("phalf", kit.PFET_HV, w, l, vddh, vddh / 2),
        *_pmos("pvtp", kit.PFET_HV, w, l, vddh, guess),
        *_nmos("nhalf", kit.NFET_HV, w, l, vdd, vddh / 2),
        *_nmos("nflip", kit.NFET_HV, w, l, vdd, vddh - guess),
        *_nmos("nthin", kit.NFET_LV, tw, tl, vdd, vdd),
        *_pmos("pthin", kit.PFET_LV, tw, tl, vdd, vdd),
    ]
    per_um = {"n_sat": ("nsat", w), "p_sat": ("psat", w), "p_half": ("phalf", w), "p_vtp": ("pvtp", w),
              "n_vddl_half": ("nhalf", w), "n_vddl_flip": ("nflip", w), "n_thin": ("nthin", tw),
              "p_thin": ("pthin", tw)}
    return "\n".join([
        f"* {HERE}: DC figures, {process}, {temp} C, VDDL {vdd} V, VDDH {vddh} V",
        *kit.model_lines(process),
        f".temp {temp}",
        *devices,
        ".control",
        f"dc vg_vt 0 -2.5 -1m",
        "let ivt = abs(i(vd_vt))",
        f"meas dc vgt find v(g_vt) when ivt={VT_CURRENT_UA}e-6",
        "let vtp_v = -vgt",
        "print vtp_v",
        f"let vflip = {vddh} - vtp_v",
        "let vneg = vgt",
        "alter vd_nflip dc = $&vflip",
        "alter vd_pvtp dc = $&vneg",
        "op",
        *(f"let {figure}_ua_per_um = abs(i(vd_{name})) * 1e6 / {width}" for figure, (name, width) in per_um.items()),
        *(f"print {figure}_ua_per_um" for figure in per_um),
        ".endc",
        ".end",
    ]) + "\n"


def cap_deck(point):
    """The transient deck of one point: prints gate_ff_per_um and drain_ff_per_um."""
    process, temp, vdd, vddh = _resolved(point)
    n, p, l = CAP_INVERTER["n"], CAP_INVERTER["p"], CAP_INVERTER["l"]
    edge = CAP_EDGE_NS
    # input rises at 1 ns and falls at 6 ns; each window starts 0.5 ns before its ramp and lasts 5 ns
    return "\n".join([
        f"* {HERE}: gate and drain charge of a thick inverter N {n} um / P {p} um, L {l} um, "
        f"{process}, {temp} C, VDDH {vddh} V",
        *kit.model_lines(process),
        f".temp {temp}",
        f"vh vh 0 {vddh}",
        f"vin in 0 pwl(0 0 1n 0 {1 + edge}n {vddh} 6n {vddh} {6 + edge}n 0)",
        f"xn out in 0 0 {kit.NFET_HV} w={n} l={l}",
        f"xp out in vh vh {kit.PFET_HV} w={p} l={l}",
        ".control",
        "tran 1p 11n 0 5p",
        "meas tran qin integ i(vin) from=0.5n to=5.5n",
        "meas tran qvh integ i(vh) from=5.5n to=10.5n",
        f"let gate_ff_per_um = -qin / {vddh} * 1e15 / {n + p}",
        f"let drain_ff_per_um = -qvh / {vddh} * 1e15 / {n + p}",
        "print gate_ff_per_um",
        "print drain_ff_per_um",
        ".endc",
        ".end",
    ]) + "\n"


def _run(deck, names, point):
    try:
        values = ngspice.figures(ngspice.run(deck), list(names))
    except ngspice.NgspiceError as error:
        raise KitFiguresError(f"probe at {point}: {error}") from None
    for name, value in values.items():
        if value <= 0:
            raise KitFiguresError(f"probe at {point}: {name} = {value}, not a positive figure")
    return {name: round(value, DIGITS[FIGURES[name][0]]) for name, value in values.items()}


def dc_figures(point):
    """{name: value} of DC_FIGURES at one resolved point, rounded as written to the file."""
    return _run(dc_deck(point), DC_FIGURES, point)


def cap_figures(point):
    """{name: value} of CAP_FIGURES at one resolved point."""
    return _run(cap_deck(point), CAP_FIGURES, point)


def generate():
    """The whole figures file as a dict: every point's DC and capacitance figures."""
    contention = kit.slow_n_fast_p()
    points = {}
    for name, point in POINTS.items():
        point = dict(point, process=point["process"] or contention)
        points[name] = {**point, **dc_figures(point), **cap_figures(point)}
    return {
        "generated_by": f"{HERE}; do not edit. Re-run: {RERUN}",
        "contention_process": f"{contention}, found by kit.slow_n_fast_p() (slow NMOS, fast PMOS by measured current)",
        "probes": {
            "thick": f"{kit.NFET_HV} / {kit.PFET_HV}, W {THICK['w']} um, L {THICK['l']} um, body on source",
            "thin": f"{kit.NFET_LV} / {kit.PFET_LV}, W {THIN['w']} um, L {THIN['l']} um, body on source",
            "threshold": f"constant current {VT_CURRENT_UA:g} uA at |VDS| {VT_VDS} V, 1 mV gate steps",
            "capacitance": f"thick inverter N {CAP_INVERTER['n']} um / P {CAP_INVERTER['p']} um, "
                           f"L {CAP_INVERTER['l']} um, unloaded, no junction areas, input ramp {CAP_EDGE_NS} ns",
        },
        "units": {"temp": "C", "vdd": "V (VDDL)", "vddh": "V"},
        "figures": {name: f"{unit}: {what}" for name, (unit, what) in FIGURES.items()},
        "points": points,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ingressdrive.kitfigures", description=__doc__.split("\n")[0])
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="the JSON file to write")
    args = parser.parse_args(argv)
    try:
        figures = generate()
    except (KitFiguresError, kit.KitError) as error:
        print(f"kitfigures: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps(figures, indent=1) + "\n")
    print(f"kitfigures: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
