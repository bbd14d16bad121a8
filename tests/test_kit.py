"""ingressdrive.kit: the model lines of a corner, and which section of the kit's combined
library is slow-N/fast-P for the g5v0d10v5 devices, by measurement."""

from pathlib import Path

import pytest

from ingressdrive import kit, ngspice

# Saturation drain currents, uA, of nfet_g5v0d10v5 and pfet_g5v0d10v5, W 2 um, L 0.5 um,
# |Vgs| = |Vds| = 3.3 V, body on source, 27 C, one DC operating point a section. Measured
# by test_slow_n_fast_p_is_fs below (ngspice-45, the kit at $PDK_ROOT/sky130A,
# sky130_fd_pr afc63d29, open_pdks 1.0.493), five runs in 0.9 s in all.
MEASURED_UA = {
    "tt": {"nfet": 684.94, "pfet": 313.15},
    "ss": {"nfet": 641.47, "pfet": 285.94},
    "ff": {"nfet": 730.47, "pfet": 338.79},
    "sf": {"nfet": 727.49, "pfet": 289.31},
    "fs": {"nfet": 642.60, "pfet": 337.77},
}


def test_slow_n_fast_p_is_fs():
    """The slow-N/fast-P section of the kit's combined library is `fs`, whatever its header
    comment says of `sf`. This test is the run that made the currents in MEASURED_UA:
    nfet / pfet, uA: tt 684.94 / 313.15, ss 641.47 / 285.94, ff 730.47 / 338.79,
    sf 727.49 / 289.31, fs 642.60 / 337.77 (fs: NMOS 6.2% below tt, PMOS 7.9% above).
    It still requires each current within 1% of those, so a change of kit or simulator shows."""
    currents = {process: kit.hv_currents(process) for process in kit.PROCESSES}
    for process, measured in currents.items():
        print(f"{process}: nfet {measured['nfet']:.2f} uA, pfet {measured['pfet']:.2f} uA")
    assert kit.slow_n_fast_p(currents) == "fs"
    for process, measured in currents.items():
        for device in ("nfet", "pfet"):
            assert measured[device] == pytest.approx(MEASURED_UA[process][device], rel=0.01), (process, device)


@pytest.mark.parametrize("reverse", [False, True])
def test_slow_n_fast_p_picks_by_current_in_either_order(reverse):
    currents = dict(reversed(MEASURED_UA.items()) if reverse else MEASURED_UA.items())
    assert kit.slow_n_fast_p(currents) == "fs"
    # the labels swapped: the measured one wins
    swapped = {**currents, "sf": MEASURED_UA["fs"], "fs": MEASURED_UA["sf"]}
    assert kit.slow_n_fast_p(swapped) == "sf"


def test_slow_n_fast_p_refuses_none_or_two_or_no_tt():
    tt = MEASURED_UA["tt"]
    just_at_tt = {"tt": tt, "fs": {"nfet": tt["nfet"], "pfet": tt["pfet"] + 1}}  # NMOS equal: not slower
    with pytest.raises(kit.KitError, match="0 sections"):
        kit.slow_n_fast_p(just_at_tt)
    two = {"tt": tt, "fs": MEASURED_UA["fs"], "sf": {"nfet": tt["nfet"] - 1, "pfet": tt["pfet"] + 1}}
    with pytest.raises(kit.KitError, match="2 sections"):
        kit.slow_n_fast_p(two)
    with pytest.raises(kit.KitError, match="tt"):
        kit.slow_n_fast_p({"fs": MEASURED_UA["fs"]})


def test_model_lines_of_unknown_process_raise():
    for process in ("tf", "typical", "", "tt_mm"):
        with pytest.raises(kit.KitError, match="is none of"):
            kit.model_lines(process)


@pytest.mark.parametrize("mismatch", [False, True])
@pytest.mark.parametrize("process", kit.PROCESSES)
def test_includes_of_each_process_exist(process, mismatch):
    lines = kit.model_lines(process, mismatch)
    includes = [line.split(None, 1)[1] for line in lines if line.startswith(".include ")]
    assert includes, process
    assert any(f"parameters_fet_{process}" in include for include in includes)
    for include in includes:
        assert Path(include).is_file(), include
        assert Path(include).is_relative_to(kit.pdk_root())


def test_failed_run_raises(monkeypatch):
    monkeypatch.setattr(kit, "model_lines", lambda process: [f".include {kit.pdk_root()}/no_such_models.spice"])
    with pytest.raises(kit.KitError, match="the tt probe failed"):
        kit.hv_currents("tt")


@pytest.mark.parametrize("printed, words", [
    ("idn_ua = 6.42e+02\n", "for idp_ua"),
    ("idn_ua = 6.42e+02\nidp_ua = nan\n", "not a finite number"),
    ("idn_ua = 6.42e+02\nidp_ua = -3.37e+02\n", "not a positive current"),
    ("idn_ua = 6.42e+02\nidp_ua = 3.37e+02uA\n", "not a number"),
    ("", "for idn_ua"),
])
def test_missing_or_garbled_value_raises(monkeypatch, printed, words):
    monkeypatch.setattr(ngspice, "run", lambda deck, folder=None: printed)
    with pytest.raises(kit.KitError, match=words):
        kit.hv_currents("fs")
