import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

import model_params
from model import bench, fit
from model.fit import CENTRES, LABELS, FitError, Resonator
from rfmeas import noise
from rfmeas.raw import plots_in

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SWEEP = np.linspace(750e6, 2250e6, 751)
MODES = range(len(LABELS))


@pytest.mark.parametrize("band", MODES)
@pytest.mark.parametrize("parallel", [False, True])
def test_resonator_recovered(band, parallel):
    chosen = model_params.BANDS[band].tank if parallel else model_params.BANDS[band].loop
    found = fit.resonator(SWEEP, chosen.impedance(SWEEP), fit.BANDS[band], CENTRES[band], parallel)
    assert found.parallel == parallel
    assert found.r == pytest.approx(chosen.r, rel=1e-6)
    assert found.l == pytest.approx(chosen.l, rel=1e-6)
    assert found.c == pytest.approx(chosen.c, rel=1e-6)


def test_resonator_refuses_bad_sweeps():
    loop = model_params.BANDS[0].loop
    impedance = loop.impedance(SWEEP)
    garbled = impedance.copy()
    garbled[40] = np.nan
    with pytest.raises(FitError, match="not finite"):
        fit.resonator(SWEEP, garbled, fit.BANDS[0], CENTRES[0], False)
    with pytest.raises(FitError, match="ragged"):
        fit.resonator(SWEEP, impedance[:-1], fit.BANDS[0], CENTRES[0], False)
    with pytest.raises(FitError, match="no point at 900"):
        fit.resonator(SWEEP + 1e6, impedance, fit.BANDS[0], CENTRES[0], False)
    with pytest.raises(FitError, match="fewer than three"):
        fit.resonator(SWEEP[:12], impedance[:12], fit.BANDS[0], 800e6, False)
    with pytest.raises(FitError, match="not a resonator"):
        fit.resonator(SWEEP, -impedance, fit.BANDS[0], CENTRES[0], False)


@pytest.mark.parametrize("band", MODES)
def test_gate_transconductance_known(band):
    chosen = model_params.BANDS[band]
    centre = CENTRES[band]
    transfer = chosen.gm / (2j * np.pi * centre * chosen.loop.c * chosen.loop.impedance(centre))
    assert fit.gate_transconductance(transfer, centre, chosen.loop) == pytest.approx(chosen.gm)
    with pytest.raises(FitError):
        fit.gate_transconductance(0.0, centre, chosen.loop)


def test_compression_voltage_of_tanh():
    offset = np.linspace(-0.1, 0.1, 41)
    current = 2e-3 + 0.12 * 0.4 * np.tanh(offset / 0.4)
    assert fit.compression_voltage(offset, current) == pytest.approx(0.4, rel=0.01)
    # the fit is about the middle: an offset in the bias current changes nothing
    assert fit.compression_voltage(offset, current + 1e-3) == pytest.approx(0.4, rel=0.01)


def test_gate_transfer_from_reference_sweep():
    # a square-law reference spreads the gate unevenly over even steps of its current
    reference = np.linspace(40e-6, 1.6e-3, 196)
    gate = 0.55 + np.sqrt(reference / 8e-3)
    bias = 0.55 + np.sqrt(400e-6 / 8e-3)
    drain = 11e-3 + 0.16 * 0.4 * np.tanh((gate - bias) / 0.4)
    offset, current = fit.gate_transfer(reference, gate, drain, 400e-6)
    assert offset[0] == pytest.approx(-0.1) and offset[-1] == pytest.approx(0.1)
    assert current[offset.size // 2] == pytest.approx(11e-3, rel=1e-4)
    assert fit.compression_voltage(offset, current) == pytest.approx(0.4, rel=0.01)
    # a gate that falls would read the transfer backwards
    with pytest.raises(FitError, match="rise"):
        fit.gate_transfer(reference, gate[::-1], drain[::-1], 400e-6)
    with pytest.raises(FitError, match="span"):
        fit.gate_transfer(reference[60:], gate[60:], drain[60:], 400e-6)
    with pytest.raises(FitError, match="either side"):
        fit.gate_transfer(reference[:80], gate[:80], drain[:80], 400e-6)


@pytest.mark.parametrize("volts", [0.4, 0.8])
def test_gate_transfer_from_a_coarse_sweep(volts):
    # 40 steps of 40 uA, as the dc run sweeps; the compression voltage must still come out
    reference = np.linspace(40e-6, 1.6e-3, 40)
    gate = 0.55 + np.sqrt(reference / 8e-3)
    bias = 0.55 + np.sqrt(400e-6 / 8e-3)
    drain = 11e-3 + 0.16 * volts * np.tanh((gate - bias) / volts)
    offset, current = fit.gate_transfer(reference, gate, drain, 400e-6)
    assert fit.compression_voltage(offset, current) == pytest.approx(volts, rel=0.01)


def test_compression_voltage_refusals():
    offset = np.linspace(-0.1, 0.1, 41)
    assert fit.compression_voltage(offset, 0.1 * offset + 2 * offset ** 3) is None
    with pytest.raises(FitError, match="falls"):
        fit.compression_voltage(offset, -0.1 * offset)
    garbled = 0.1 * offset
    garbled[20] = np.nan
    with pytest.raises(FitError, match="seven finite"):
        fit.compression_voltage(offset, garbled)
    with pytest.raises(FitError, match="seven finite"):
        fit.compression_voltage(offset[::8], 0.1 * offset[::8])


@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_input_noise_split(temp):
    chosen = model_params.BANDS[1]
    points = np.linspace(1800e6, 2200e6, 5)
    divider, port = fit.pad_divider(points)
    reach = chosen.gm / (2j * np.pi * points * chosen.loop.c * (port + chosen.loop.impedance(points)))
    source = 4 * fit.BOLTZMANN * (temp + 273.15) * 50 * np.abs(reach * divider) ** 2
    total = source + chosen.nin * np.abs(reach) ** 2 + chosen.nd
    voltage, current = fit.input_noise(points, total, source, temp)
    assert voltage == pytest.approx(chosen.nin, rel=1e-6)
    assert current == pytest.approx(chosen.nd, rel=1e-6)


def test_input_noise_refusals():
    points = np.linspace(800e6, 1000e6, 5)
    with pytest.raises(FitError, match="positive part"):
        fit.input_noise(points, np.full(5, 1e-20), np.full(5, 2e-20), 27)
    with pytest.raises(FitError, match="positive part"):
        fit.input_noise(points, np.full(5, 1e-20), np.zeros(5), 27)
    with pytest.raises(FitError, match="two or more"):
        fit.input_noise(points, np.full(4, 2e-20), np.full(4, 1e-20), 27)


@pytest.mark.parametrize("band", MODES)
def test_output_stage_known(band):
    chosen = model_params.BANDS[band]
    centre = CENTRES[band]
    load = fit.load_impedance(centre)
    gain = chosen.aout * load / (chosen.rout + load)
    assert fit.output_stage(gain, chosen.rout + 0j, centre) == pytest.approx((chosen.aout, chosen.rout))
    density = chosen.nout * abs(chosen.rout * load / (chosen.rout + load)) ** 2
    assert fit.output_noise(density, chosen.rout, centre) == pytest.approx(chosen.nout)
    with pytest.raises(FitError, match="not positive"):
        fit.output_stage(gain, -3.0 + 0j, centre)
    with pytest.raises(FitError, match="negative"):
        fit.output_noise(-1e-20, chosen.rout, centre)


def test_intercept_amplitude():
    # 0 dBm available from 50 ohm is 0.632 V open-circuit
    assert fit.intercept_amplitude(0.0) == pytest.approx(math.sqrt(0.4))
    assert fit.intercept_amplitude(10.0) == pytest.approx(math.sqrt(4.0))


def test_neighbours_of_the_top():
    with open(bench.TOP) as handle:
        text = handle.read()
    params = bench.neighbour_params(text)
    assert set(params) == {"lg_l", "ls_l", "ld_l", "rw_lg_w", "rw_lg_l", "rw_s_w", "rw_s_l"}
    cell = bench.own_cell(text, "insband")
    assert ".include" not in cell.lower() and ".subckt insband " in cell
    without = "\n".join(line for line in text.splitlines() if not line.startswith("xld "))
    with pytest.raises(FitError, match="no xld"):
        bench.neighbour_params(without)
    with pytest.raises(FitError, match="twice"):
        bench.neighbour_params(text + "\nxls a b ind_q12 l=1n\n")
    with pytest.raises(FitError, match="no l="):
        bench.neighbour_params(text.replace("l=0.88n", ""))
    with pytest.raises(FitError, match="no .subckt"):
        bench.own_cell(text.replace(".subckt insband ", ".subckt other "), "insband")


LEAVES = "".join(f".subckt {name} a b\n.ends {name}\n" for name in ("insband_core", "buffer", "bias", "ctrl"))
FLAT = ".subckt insband_macro lg s d rfout band ft iref vdd vss\n.ends insband_macro\n"


@pytest.mark.parametrize("cells, supplied", [(LEAVES, True), (FLAT, False), (LEAVES + FLAT, False)])
def test_macro_defined_once(tmp_path, cells, supplied):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    bench.prepare(str(tmp_path), str(tmp_path / "header.spice"), str(netlist))
    setup = (tmp_path / "setup.spice").read_text()
    included = [line.split(None, 1)[1] for line in setup.splitlines() if line.startswith(".include")]
    text = "".join(open(path).read() for path in included if os.path.exists(path))
    assert len(re.findall(r"^\.subckt insband_macro ", text, re.MULTILINE)) == 1
    assert ("macro.spice" in setup) == supplied
    assert ".subckt insband " in (tmp_path / "top.spice").read_text()


def test_macro_needs_its_blocks():
    with pytest.raises(FitError, match="neither insband_macro nor buffer"):
        bench.macro_cell(LEAVES.replace(".subckt buffer ", ".subckt other "))
    with pytest.raises(FitError, match="neither insband_macro nor"):
        bench.macro_cell("")


@pytest.mark.parametrize("deck", ["input.sp", "input_dc.sp", "input_noise.sp", "tank.sp", "buffer.sp",
                                  "buffer_noise.sp", "buffer_ip3.sp"])
def test_block_decks_place_the_macro(deck):
    with open(os.path.join(bench.DECKS, deck)) as handle:
        lines = [line.split() for line in handle if line[:1].lower() == "x"]
    placed = [fields for fields in lines if fields[-1] == "insband_macro"]
    assert len(placed) == 1 and len(placed[0]) == 11
    assert not [fields for fields in lines if fields[-1] in ("insband_core", "buffer", "bias", "ctrl")]
    with open(os.path.join(bench.DECKS, deck)) as handle:
        assert "xmacro." not in handle.read().lower()


@pytest.mark.parametrize("deck", ["input.sp", "input_dc.sp", "input_noise.sp", "tank.sp", "lna.sp",
                                  "model_sp.sp", "model_nf.sp", "model_ip3.sp", "blocker.sp"])
def test_decks_drive_ft_through_a_parameter(deck):
    with open(os.path.join(bench.DECKS, deck)) as handle:
        text = handle.read()
    assert re.search(r"^vft ft_drive 0 \{ftv \* vdd\}$", text, re.MULTILINE)
    assert re.search(r"^rft ft_drive ft 1k$", text, re.MULTILINE)


def test_card_refuses_nan():
    broken = list(model_params.BANDS)
    broken[3] = fit.Band(**{**vars(model_params.BANDS[3]), "gm": math.nan})
    with pytest.raises(FitError, match="gm_hft"):
        fit.card(broken)
    text, values = fit.card(model_params.BANDS)
    assert text.startswith(".model insband_fit insband\n")
    assert [values[f"gm_{label}"] for label in LABELS] == [0.12, 0.03, 0.09, 0.06]
    with pytest.raises(FitError, match="2 to 4 modes"):
        fit.card(model_params.BANDS[:1])
    with pytest.raises(FitError, match="2 to 4 modes"):
        fit.card(model_params.BANDS + model_params.BANDS[:1])


def test_placeholders_keep_the_small_signal_set():
    for band in model_params.BANDS:
        linear = fit.SmallSignal(band.loop, band.gm, band.tank, band.aout, band.rout)
        whole = fit.placeholders(linear)
        assert (whole.loop, whole.gm, whole.tank, whole.aout, whole.rout) == \
            (band.loop, band.gm, band.tank, band.aout, band.rout)
        assert whole.vgm == whole.vout == fit.LINEAR_VOLTS
        assert whole.nin == whole.nd == whole.nout == 0


def test_block_decks_split_by_bench():
    small = {name for deck, outputs in bench.SMALL_SIGNAL_DECKS for name in outputs}
    large = {name for deck, outputs in bench.LARGE_SIGNAL_DECKS for name in outputs}
    assert not any(name.startswith(("input_dc", "input_noise", "buffer_noise", "buffer_ip3"))
                   for name in small)
    assert {"input_dc.raw"} | {f"input_noise_{label}.raw" for label in LABELS} <= large
    for deck, outputs in bench.SMALL_SIGNAL_DECKS + bench.LARGE_SIGNAL_DECKS:
        with open(os.path.join(bench.DECKS, deck)) as handle:
            text = handle.read()
        for name in outputs:
            assert f"write {name} " in text
        assert (".noise" in text.lower() or "\nnoise " in text) == ("noise" in deck)


@pytest.fixture
def compiled(tmp_path):
    bench.compile_model(str(tmp_path))
    return tmp_path


def test_model_s21_known(compiled):
    model_params.write(compiled)
    bench.simulate(str(compiled), "model_sp.sp", [f"model_sp_{label}_port{port}.raw"
                                                  for label in LABELS for port in (1, 2)])
    sweeps = bench.s21_sweeps(str(compiled), "model_sp")
    for band, centre in enumerate(CENTRES):
        frequency, gain = sweeps[band]
        found = float(gain[fit.point(frequency, centre)])
        exact, *others = (20 * math.log10(2 * abs(model_params.output_per_volt(chosen, centre)[0]))
                          for chosen in [model_params.BANDS[band]] + [model_params.BANDS[other]
                                                                      for other in MODES if other != band])
        assert found == pytest.approx(exact, abs=0.01)
        assert min(abs(found - other) for other in others) > 1


def test_placeholders_give_the_same_s21(compiled):
    # the model bench's card differs from the whole fit only where a small-signal s21 does not look
    model_params.write(compiled)
    outputs = [f"model_sp_{label}_port{port}.raw" for label in LABELS for port in (1, 2)]
    bench.simulate(str(compiled), "model_sp.sp", outputs)
    whole = bench.s21_sweeps(str(compiled), "model_sp")
    text, _ = fit.card([fit.placeholders(fit.SmallSignal(band.loop, band.gm, band.tank, band.aout,
                                                         band.rout))
                        for band in model_params.BANDS])
    (compiled / "insband.mod").write_text(text)
    bench.simulate(str(compiled), "model_sp.sp", outputs)
    for (frequency, gain), (other, small) in zip(whole, bench.s21_sweeps(str(compiled), "model_sp")):
        assert np.array_equal(frequency, other)
        assert np.allclose(gain, small, atol=1e-6)


@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_model_noise_figure_known(compiled, temp):
    model_params.write(compiled, temp_c=temp)
    bench.simulate(str(compiled), "model_nf.sp", [f"model_nf_{label}.raw" for label in LABELS])
    for band, centre in enumerate(CENTRES):
        figures, _, _ = noise.measure(plots_in(str(compiled), f"model_nf_{LABELS[band]}.raw"), temp,
                                      "rport1", "rport2", centre=centre)
        exact = model_params.noise_figure_db(model_params.BANDS[band], centre, temp)
        assert dict(figures)["nf_db"] == pytest.approx(exact, abs=0.01)


def test_model_intercept_known(compiled):
    model_params.write(compiled)
    bench.simulate(str(compiled), "model_ip3.sp",
                   [f"model_ip3_{label}_{level}.raw" for label in LABELS for level in ("low", "high")],
                   modes=LABELS)
    for band, centre in enumerate(bench.MODEL_CENTRES):
        found = bench.two_tone(str(compiled), f"model_ip3_{LABELS[band]}", centre, "v(rfout)")
        # the estimate takes every gain at the centre, not at the tones and their products
        assert found == pytest.approx(fit.intercept_estimate(model_params.BANDS[band], centre),
                                      abs=0.6)


def test_failed_deck_raises(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "broken.sp").write_text("broken deck\nr1 a 0 1k\n.control\nac lin 3 1 2\n"
                                     "write broken.raw v(a)\nsetplot nosuchplot\n.endc\n.end\n")
    monkeypatch.setattr(bench, "DECKS", str(decks))
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(FitError, match="broken.sp failed"):
        bench.simulate(str(run), "broken.sp", ["broken.raw"])
    with pytest.raises(FitError, match="no other.raw"):
        bench.simulate(str(run), "broken.sp", ["other.raw"])


@pytest.mark.parametrize("limit", [1, 2])
def test_deck_runs_each_mode(tmp_path, monkeypatch, limit):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "modes.sp").write_text("mode deck\n.param bandv = 0\n.param ftv = 0\n"
                                    "v1 a 0 {bandv + 10 * ftv}\nr1 a 0 1k\n.control\n"
                                    "alterparam bandv = $band\nalterparam ftv = $ft\nreset\nop\n"
                                    "write modes_$mode[0].raw a\n.endc\n.end\n")
    monkeypatch.setattr(bench, "DECKS", str(decks))
    monkeypatch.setattr(bench, "MAX_RUNS", limit)
    started, most = [], []

    class Counted(subprocess.Popen):
        def __init__(self, *args, **kwargs):
            most.append(1 + sum(process.poll() is None for process in started))
            super().__init__(*args, **kwargs)
            started.append(self)

    monkeypatch.setattr(bench.subprocess, "Popen", Counted)
    run = tmp_path / "run"
    run.mkdir()
    chosen = ("hb", "lft", "hft")
    bench.simulate(str(run), "modes.sp", [f"modes_{label}.raw" for label in chosen], modes=chosen)
    assert len(started) == 3 and max(most) <= limit
    for label, expected in zip(chosen, (1, 10, 11)):
        plot = [plot for plot in plots_in(str(run), f"modes_{label}.raw")][0]
        assert plot.vector("v(a)")[0] == pytest.approx(expected)
        assert (run / f"modes_{label}.log").is_file()
    with pytest.raises(FitError, match="no modes_lb.raw"):
        bench.simulate(str(run), "modes.sp", ["modes_hb.raw", "modes_lb.raw"], modes=("hb",))


def test_decks_side_by_side(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    for name, value in (("one", 1), ("two", 2), ("three", 3)):
        (decks / f"{name}.sp").write_text(f"{name} deck\nv1 a 0 {value}\nr1 a 0 1k\n.control\nop\n"
                                          f"write {name}.raw a\n.endc\n.end\n")
    (decks / "broken.sp").write_text("broken deck\nr1 a 0 1k\n.control\nop\n"
                                     "write broken.raw v(a)\nsetplot nosuchplot\n.endc\n.end\n")
    monkeypatch.setattr(bench, "DECKS", str(decks))
    run = tmp_path / "run"
    run.mkdir()
    bench.simulate_decks(str(run), [(f"{name}.sp", [f"{name}.raw"]) for name in ("one", "two", "three")])
    for name, value in (("one", 1), ("two", 2), ("three", 3)):
        assert plots_in(str(run), f"{name}.raw")[0].vector("v(a)")[0] == pytest.approx(value)
    with pytest.raises(FitError, match="broken.log"):
        bench.simulate_decks(str(run), [("one.sp", ["one.raw"]), ("broken.sp", ["broken.raw"])])
    with pytest.raises(FitError, match="no four.raw"):
        bench.simulate_decks(str(run), [("one.sp", ["one.raw", "four.raw"])])


@pytest.mark.parametrize("full", [[], ["--full"]])
def test_command_needs_its_corner(tmp_path, full):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "model", "--dir", str(tmp_path), "--temp", "27", *full],
                          cwd=ROOT, capture_output=True, text=True, env=environment, timeout=60)
    assert done.returncode != 0
    assert "no header" in done.stderr
    assert " = " not in done.stdout
