"""Macromodel fit and figure tests"""

import hashlib
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from bablna import model, modelfit, modelrun, netlist
from bablna.modelfit import FitError
from bablna.modelrun import ModelError
from bablna.rawfile import MissingVectorError, read_raw
from conftest import CASES, ROOT, run_deck

FREQUENCY = np.linspace(2e9, 14e9, 25)
W = 2 * np.pi * FREQUENCY

# A first stage with its pole near 2.6 GHz and its zero near 39 GHz
STAGE1 = dict(rb1=6.5, cpi1=76e-15, cbc=130e-15, gm1=0.032, cl=40e-15)
RL1 = 250.0
CC2 = 1.95e-12
BETA1 = 800.0


def stage1_data(p):
    """Node voltages and currents of the first stage as the fit deck measures them.

    b1 is driven at 1 V; the supply moves by a tenth of c1 and b2 follows c1 at 0.9.
    """
    jw = 1j * W
    y = p["gm1"] / BETA1 + jw * p["cpi1"]
    vb1 = np.ones_like(W, dtype=complex)
    inner = vb1 / (1 + p["rb1"] * y)
    vc1 = (jw * p["cbc"] * vb1 - p["gm1"] * inner) / (0.9 / RL1 + jw * (p["cl"] + p["cbc"] + 0.1 * CC2))
    irl1 = (0.1 * vc1 - vc1) / RL1
    icc2 = jw * CC2 * (vc1 - 0.9 * vc1)
    il2 = y * inner + jw * p["cbc"] * (vb1 - vc1)
    return vb1, vc1, il2, irl1, icc2


def pole_and_zero(p):
    return ((0.9 / RL1) / (2 * np.pi * (p["cl"] + p["cbc"] + 0.1 * CC2)),
            p["gm1"] / (2 * np.pi * p["cbc"]))


def test_stage1_network_recovered():
    values, rms = modelfit.fit_stage1(W, *stage1_data(STAGE1), BETA1)
    pole, zero = pole_and_zero(STAGE1)
    fitted_pole, fitted_zero = pole_and_zero(values)
    print(f"  pole {pole / 1e9:.3f} GHz, fitted {fitted_pole / 1e9:.3f}; zero {zero / 1e9:.2f} GHz, "
          f"fitted {fitted_zero / 1e9:.2f}; rms misfit {rms:.2e}")
    for name, value in STAGE1.items():
        print(f"  {name}: {value:.4g}, fitted {values[name]:.4g}")
        assert values[name] == pytest.approx(value, rel=0.01)
    assert fitted_pole == pytest.approx(pole, rel=0.01)
    assert fitted_zero == pytest.approx(zero, rel=0.01)
    assert rms < 1e-6


def test_stage1_tells_feedback_from_load():
    # Twice the feedback capacitance and half the load must come out as such
    other = dict(STAGE1, cbc=2 * STAGE1["cbc"], cl=STAGE1["cl"] / 2)
    values, _ = modelfit.fit_stage1(W, *stage1_data(other), BETA1)
    assert values["cbc"] == pytest.approx(other["cbc"], rel=0.01)
    assert values["cl"] == pytest.approx(other["cl"], rel=0.01)


def test_misfit_of_wrong_data_is_undecided():
    # A stage whose collector current has the wrong sign cannot be fitted
    vb1, vc1, il2, irl1, icc2 = stage1_data(STAGE1)
    values, rms = modelfit.fit_stage1(W, vb1, -vc1, il2, -irl1, icc2, BETA1)
    print(f"  rms misfit {rms:.3f}")
    with pytest.raises(FitError, match="undecided"):
        model.check("stage1", rms)


def test_coil_inductance_recovered():
    impedance = modelfit.coil_impedance(FREQUENCY, 0.8e-9)
    inductance, rms = modelfit.fit_coil(FREQUENCY, impedance)
    assert inductance == pytest.approx(0.8e-9, rel=1e-6)
    assert rms < 1e-9

    # A coil of the wrong Q must show as misfit
    _, rms = modelfit.fit_coil(FREQUENCY, impedance + 5.0)
    with pytest.raises(FitError):
        model.check("coil", rms)


def test_coil_has_q_of_five():
    impedance = modelfit.coil_impedance(np.array([3e9, 5.5e9, 10e9]), 1e-9)
    quality = impedance.imag / impedance.real
    print(f"  Q at 3, 5.5, 10 GHz: {np.round(quality, 2)}")
    assert np.all(np.abs(quality - 5) < 0.5)


def test_mirror_node_recovered_at_two_frequencies():
    w = 2 * np.pi * np.array([10e6, 100e6])
    r, l, c, g = 800.0, 41e-6, 2.6e-12, 5.6e-4
    impedance = r + 1 / (g + 1j * w * c + 1 / (1j * w * l))
    values, rms = modelfit.fit_bias_node(w, impedance)
    print(f"  {values}, rms {rms:.2e}")
    assert rms < 1e-6
    for name, value in (("rnb", r), ("lnb", l), ("cnb", c), ("gnb", g)):
        assert values[name] == pytest.approx(value, rel=1e-3)


def test_mirror_node_with_negative_resistance_refused():
    # A ringing node: 100 MHz shows a negative resistance, which no passive network gives
    w = 2 * np.pi * np.array([10e6, 100e6])
    with pytest.raises(modelfit.FitError):
        modelfit.fit_bias_node(w, np.array([668.2 + 1485.1j, -1356.7 - 5697.5j]))


def test_mirror_node_at_one_frequency_refused():
    with pytest.raises(modelfit.FitError):
        modelfit.fit_bias_node(np.array([2 * np.pi * 10e6]), np.array([800 + 600j]))


SERVO_W = 2 * np.pi * np.array([10e6, 100e6])


def servo_transadmittance(g, pole_hz, w=SERVO_W):
    return g / (1 + 1j * w / (2 * np.pi * pole_hz))


@pytest.mark.parametrize("g, pole_hz", [(0.6e-3, 60e6), (1.2e-3, 60e6), (0.6e-3, 30e6)])
def test_servo_recovered_at_the_tone_spacings(g, pole_hz):
    values, rms = modelfit.fit_servo(SERVO_W, servo_transadmittance(g, pole_hz))
    print(f"  g {g * 1e3:g} mS, pole {pole_hz / 1e6:g} MHz: fitted {values['gservo'] * 1e3:.6g} mS, "
          f"{values['fservo'] / 1e6:.6g} MHz, rms {rms:.1e}")
    assert values["gservo"] == pytest.approx(g, rel=1e-6)
    assert values["fservo"] == pytest.approx(pole_hz, rel=1e-6)
    assert rms < 1e-9


def test_servo_of_two_poles_shows_misfit():
    # A second pole at 150 MHz takes 1.6 dB and 34 degrees more at 100 MHz, which one pole cannot follow
    two_poles = servo_transadmittance(0.6e-3, 60e6) / (1 + 1j * SERVO_W / (2 * np.pi * 150e6))
    values, rms = modelfit.fit_servo(SERVO_W, two_poles)
    print(f"  fitted {values['gservo'] * 1e3:.4g} mS, {values['fservo'] / 1e6:.4g} MHz, rms {rms:.3f}")
    with pytest.raises(FitError, match="undecided"):
        model.check("servo", rms)


@pytest.mark.parametrize("case", ["swapped sign", "rising", "one frequency", "short", "nan", "zero", "text"])
def test_servo_refuses_bad_input(case):
    w, ratio = SERVO_W, servo_transadmittance(0.6e-3, 60e6)
    if case == "swapped sign":
        ratio = -ratio
    elif case == "rising":
        ratio = np.conj(ratio)
    elif case == "one frequency":
        w, ratio = w[:1], ratio[:1]
    elif case == "short":
        ratio = ratio[:1]
    elif case == "nan":
        ratio[1] = np.nan
    elif case == "zero":
        ratio[0] = 0
    else:
        ratio = ["0.6m", "0.3m"]
    with pytest.raises((FitError, ValueError)) as error:
        modelfit.fit_servo(w, ratio)
    print(f"  {case}: {error.value}")


def test_decoupling_with_its_series_resistance_recovered():
    r, c = 0.055, 5e-12
    current = np.full(W.shape, 1e-3 + 0j)
    values, rms = modelfit.fit_series_rc(W, (r + 1 / (1j * W * c)) * current, current, ("rdec", "cdec"))
    print(f"  {values}, rms {rms:.1e}")
    assert values["rdec"] == pytest.approx(r, rel=1e-6)
    assert values["cdec"] == pytest.approx(c, rel=1e-6)

    # The current counted the other way round is no capacitor
    with pytest.raises(FitError, match="no series resistance"):
        modelfit.fit_series_rc(W, (r + 1 / (1j * W * c)) * current, -current, ("rdec", "cdec"))


@pytest.mark.parametrize("a3", [5.0, -5.0])
def test_known_cubic_recovered(a3):
    # i = i0 + a1 v + a2 v^2 + a3 v^3, sampled as di/dv against i at seven bias points
    i0, a1, a2 = 1e-3, 0.04, 0.5
    v = np.linspace(-0.008, 0.008, 7)
    current = i0 + a1 * v + a2 * v ** 2 + a3 * v ** 3
    slope = a1 + 2 * a2 * v + 3 * a3 * v ** 2
    b1, b2, b3, rms = modelfit.polynomial_terms(current, slope, i0)
    print(f"  a1 {b1:.5g} a2 {b2:.5g} a3 {b3:.5g} (want {a1}, {a2}, {a3}), rms {rms:.1e}")
    assert b1 == pytest.approx(a1, rel=0.01)
    assert b2 == pytest.approx(a2, rel=0.01)
    assert b3 == pytest.approx(a3, rel=0.01)


def test_exponential_terms_recovered():
    # An ideal junction gives a1 = I/VT, a2 = I/(2 VT^2), a3 = I/(6 VT^3)
    vt, i0 = 0.02585, 0.9e-3
    current = i0 * np.array([0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3])
    b1, b2, b3, _ = modelfit.polynomial_terms(current, current / vt, i0)
    assert b1 == pytest.approx(i0 / vt, rel=0.01)
    assert b2 == pytest.approx(i0 / (2 * vt ** 2), rel=0.01)
    assert b3 == pytest.approx(i0 / (6 * vt ** 3), rel=0.01)


def test_nonlinearity_needs_bias_points_around_the_operating_point():
    current = np.linspace(1.0e-3, 1.3e-3, 7)
    with pytest.raises(FitError):
        modelfit.polynomial_terms(current, current / 0.026, 0.9e-3)
    with pytest.raises(FitError):
        modelfit.polynomial_terms(current[:4], current[:4] / 0.026, 1.1e-3)


def test_junction_recovered():
    current = np.linspace(2e-3, 4e-3, 5)
    values, rms = modelfit.fit_junction(current, 1 / (0.0265 / current + 3.5))
    assert values["nvt"] == pytest.approx(0.0265, rel=1e-6)
    assert values["rser"] == pytest.approx(3.5, rel=1e-6)


def cubic_tones(f1, f2, stop, a1=4.0, a3=-80.0, vemf=0.1, step=1e-12):
    time = np.arange(0, stop + step / 2, step)
    x = vemf / 2 * (np.sin(2 * np.pi * f1 * time) + np.sin(2 * np.pi * f2 * time))
    return time, a1 * x + a3 * x ** 3


def hand_iip3_dbm(a1, a3, vemf, rs=50.0):
    amplitude = vemf / 2
    return 10 * math.log10(abs(a1 + 2.25 * a3 * amplitude ** 2) / (1.5 * abs(a3) * rs) / 1e-3)


@pytest.mark.parametrize("a3", [-80.0, 80.0])
def test_intercept_at_ten_megahertz_both_orders(a3):
    # At 0.1 V the two signs of a3 lie 1 dB apart, five times the tolerance
    time, voltage = cubic_tones(5.40e9, 5.41e9, 120e-9, a3=a3)
    hand = hand_iip3_dbm(4.0, a3, 0.1)
    forward = model.coherent_iip3(time, voltage, 5.40e9, 5.41e9, 0.1, 20e-9)
    reverse = model.coherent_iip3(time, voltage, 5.41e9, 5.40e9, 0.1, 20e-9)
    print(f"  a3 {a3:+g}: IIP3 {forward.iip3_dbm:.3f} dBm, reversed {reverse.iip3_dbm:.3f} dBm, "
          f"hand {hand:.3f} dBm")
    assert forward.iip3_dbm == pytest.approx(hand, abs=0.2)
    assert reverse.iip3_dbm == pytest.approx(hand, abs=0.2)


def test_record_of_part_periods_refused():
    time, voltage = cubic_tones(5.40e9, 5.41e9, 115e-9)
    with pytest.raises(FitError, match="whole number"):
        model.coherent_iip3(time, voltage, 5.40e9, 5.41e9, 0.1, 20e-9)
    time, voltage = cubic_tones(5.40e9, 5.41e9, 120e-9)
    with pytest.raises(FitError, match="whole number"):
        model.coherent_iip3(time, voltage, 5.40e9, 5.41e9, 0.1, 25e-9)


class FakeRaw:
    def __init__(self, time, voltage):
        self.plots = [{"time": time, "v(vout)": voltage}]


def test_core_tones_set_in_the_one_deck(monkeypatch):
    # Both tone pairs fill the same template, and its record length follows the tones
    calls = []

    def fake_run(folder, template, outputs, marked=(), params=None):
        text = modelrun.set_params((ROOT / "model" / template).read_text(), params, template)
        calls.append((template, outputs, marked, text))
        stop = float(params["stop"].rstrip("n")) * 1e-9
        return {outputs[0]: FakeRaw(*cubic_tones(float(params["f1"].rstrip("g")) * 1e9,
                                                 float(params["f2"].rstrip("g")) * 1e9, stop,
                                                 vemf=model.emf(model.TONE_DBM)))}

    monkeypatch.setattr(model, "run_deck", fake_run)
    hand = hand_iip3_dbm(4.0, -80.0, model.emf(model.TONE_DBM))
    for f1, f2, settling, line in ((5.35e9, 5.45e9, 5e-9, ".param f1=5.35g f2=5.45g stop=25n"),
                                   (5.40e9, 5.41e9, 20e-9, ".param f1=5.4g f2=5.41g stop=120n")):
        iip3 = model.transistor_iip3("run", f1, f2, settling).iip3_dbm
        template, outputs, marked, text = calls[-1]
        print(f"  {line}: IIP3 {iip3:.3f} dBm, hand {hand:.3f} dBm")
        assert template == "twotone_core.sp" and outputs == marked == ("twotone_core.raw",)
        assert line in text.splitlines()
        assert iip3 == pytest.approx(hand, abs=0.2)


def test_deck_params_set_by_name():
    text = "a deck\n.param f1=5.35g f2=5.45g stop=25n\n.csparam stop={stop}\n"
    filled = modelrun.set_params(text, {"f2": "5.41g", "stop": "120n"}, "deck.sp")
    assert filled.splitlines()[1:] == [".param f1=5.35g f2=5.41g stop=120n", ".csparam stop={stop}"]
    with pytest.raises(ModelError, match="no single .param f3"):
        modelrun.set_params(text, {"f3": "1g"}, "deck.sp")


GAMMA_FREQUENCY = np.arange(2, 15) * 1e9


def gamma_pair():
    """Transistors at -20 dB and a model 0.05 off at 3 GHz, close to a -25 dB null at 4 GHz."""
    transistors = np.full(GAMMA_FREQUENCY.size, 0.1 + 0j)
    transistors[2] = 10 ** (-25 / 20)
    model_gamma = transistors.copy()
    model_gamma[1] += 0.03 + 0.04j
    model_gamma[2] = 10 ** (-28.7 / 20)

    # Outside 3 to 10 GHz the model may be far off
    model_gamma[0] = model_gamma[-1] = -0.5
    return transistors, model_gamma


def test_input_match_vector_error():
    transistors, model_gamma = gamma_pair()
    error = model.vector_error_max(GAMMA_FREQUENCY, model_gamma, transistors)
    db_error = np.abs(model.db(model_gamma) - model.db(transistors))[2]
    print(f"  vector error {error:.4f} (want 0.05); at 4 GHz {db_error:.2f} dB "
          f"against {abs(model_gamma[2] - transistors[2]):.4f}")
    assert error == pytest.approx(0.05, rel=1e-9)
    assert db_error > 3.5 and abs(model_gamma[2] - transistors[2]) < 0.02
    assert model.vector_error_max(GAMMA_FREQUENCY, transistors, model_gamma) == pytest.approx(0.05, rel=1e-9)

    # A model equal to the transistors has no error
    assert model.vector_error_max(GAMMA_FREQUENCY, transistors, transistors) == 0


@pytest.mark.parametrize("case", ["short", "nan", "none", "out of band", "empty"])
def test_input_match_vector_error_refuses_bad_input(case):
    transistors, model_gamma = gamma_pair()
    frequency = GAMMA_FREQUENCY
    if case == "short":
        model_gamma = model_gamma[:-1]
    elif case == "nan":
        model_gamma[4] = np.nan
    elif case == "none":
        model_gamma = None
    elif case == "out of band":
        frequency = frequency + 20e9
    else:
        frequency, model_gamma, transistors = np.array([]), np.array([]), np.array([])
    with pytest.raises(FitError) as error:
        model.vector_error_max(frequency, model_gamma, transistors)
    print(f"  {case}: {error.value}")


def test_netlist_devices_found_by_their_nets():
    core = netlist.read_subckt((CASES / "model_core.spice").read_text(), "lna_core")
    assert core.ports == ("b1", "bias1", "c2", "c3", "rf_out", "iref", "vcc", "vss")
    assert [d.name for d in core.between("vcc", "c1", ("rppd",))] == ["X1", "X3"]
    assert [d.name for d in core.between("c1", "b2", ("cap_cmim", "c"))] == ["X2", "Cw0"]
    rb3 = core.between("b3", "vcc", ("rppd",))[0]
    assert rb3.params == {"l": "11.27u", "w": "2u", "b": "0"}
    assert netlist.si_value("3.01e-15") == pytest.approx(3.01e-15)
    assert netlist.si_value("1.5k") == pytest.approx(1500)
    with pytest.raises(netlist.NetlistError):
        netlist.read_subckt("* empty\n", "lna_core")


def test_prepare_copies_the_drawn_devices(tmp_path):
    header = tmp_path / "corner.lib"
    header.write_text(".temp 27\n")
    groups = modelrun.prepare(tmp_path / "run", header, CASES / "model_core.spice", 27)
    replicas = (tmp_path / "run" / "replicas.spice").read_text()
    assert [d.name for d in groups["rl1"]] == ["X1", "X3"]
    assert "b_rl1 rep_rl1 0 v = v(vcc) - v(xlna.xcore.c1)" in replicas
    assert "b_cc2 rep_cc2 0 v = v(xlna.xcore.c1) - v(xlna.xcore.b2)" in replicas
    assert "b_rs3 rep_rs3 0 v = v(xlna.c2) - v(xlna.nl3)" in replicas
    assert "b_rf1 rep_rf1 0 v = v(xlna.xcore.servo_out) - v(xlna.bias1)" in replicas
    assert "psp103.osdi" in (tmp_path / "run" / ".spiceinit").read_text()
    assert f"r{modelrun.MARKER} {modelrun.MARKER} vss 1k" in (tmp_path / "run" / "core.spice").read_text()


def schematic_core():
    """The drawn core's schematic as signoff hands it over, every block's subcircuit before lna_core."""
    blocks = [(ROOT / "ip" / f"{name}.sp").read_text()
              for name in ("stage1", "stage2", "follower", "bias", "servo", "lna_core")]
    return "".join(line + "\n" for block in blocks for line in block.splitlines()
                   if not line.lower().startswith(".include"))


def test_schematic_core_flattened():
    core = netlist.flat_subckt(schematic_core(), "lna_core")
    assert [d.name for d in core.between("vcc", "c1", ("rppd",))] == ["xs1.xrl1"]
    assert [d.name for d in core.between("servo_out", "bias1", ("rppd",))] == ["xsv.xrf1"]
    assert core.between("xsv.sense", "c1", ("rppd",))[0].params["l"] == "38u"
    assert not modelrun.missing_nets(core)
    print(f"  {len(core.devices)} devices, {len(core.nets())} nets")

    # A call with a node too few must fail
    with pytest.raises(netlist.NetlistError, match="gives 3 nodes to stage1"):
        netlist.flat_subckt(schematic_core().replace("xs1 b1 c1 vcc vss stage1", "xs1 b1 c1 vcc stage1"),
                            "lna_core")


def test_schematic_core_gives_every_group(tmp_path):
    header = tmp_path / "corner.lib"
    header.write_text(".temp 27\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(schematic_core())
    groups = modelrun.prepare(tmp_path / "run", header, cells, 27)
    assert [d.name for d in groups["rf1"]] == ["xsv.xrf1"]
    assert [d.name for d in groups["rl3"]] == ["xrl3"]


def test_renamed_probe_net_fails(tmp_path):
    header = tmp_path / "corner.lib"
    header.write_text(".temp 27\n")
    renamed = tmp_path / "renamed.spice"
    renamed.write_text((CASES / "model_core.spice").read_text().replace(" c1 ", " c1_0 "))
    with pytest.raises(ModelError, match="no net c1,"):
        modelrun.prepare(tmp_path / "run", header, renamed, 27)


def test_missing_device_fails(tmp_path):
    header = tmp_path / "corner.lib"
    header.write_text(".temp 27\n")
    cut = tmp_path / "cut.spice"
    cut.write_text((CASES / "model_core.spice").read_text().replace("X10 e3 vss vss rppd", "X10 e3 n9 vss rppd"))
    with pytest.raises(ModelError, match="joins e3 and vss"):
        modelrun.prepare(tmp_path / "run", header, cut, 27)


def test_missing_vector_fails(spice):
    # A raw file without a probed vector must stop the fit with its name
    raw = read_raw(spice("through.sp") / "sparams.raw")
    probe = model.Probe(_plot_with_vss(raw))
    with pytest.raises(MissingVectorError, match="xlna.xcore.c1"):
        probe.v("core", "c1")


def _plot_with_vss(raw):
    plot = raw.plots[0]
    plot.names.append("v(vss)")
    plot.kinds["v(vss)"] = "voltage"
    plot.data = np.column_stack([plot.data, np.zeros(plot.points, dtype=plot.data.dtype)])
    return plot


def test_schematic_core_is_refused(tmp_path):
    # A deck whose raw file lacks the marker of the extracted core must fail
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copyfile(CASES / "through.sp", folder / "through.sp")
    with pytest.raises(ModelError, match="did not run|set aside"):
        modelrun.run_deck(folder, "through.sp", ("sparams.raw",), marked=("sparams.raw",), source=CASES)


def test_command_fails_outside_signoff():
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "bablna.model"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    print(f"  exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_command_fails_on_a_renamed_net(tmp_path):
    renamed = tmp_path / "renamed.spice"
    renamed.write_text((CASES / "model_core.spice").read_text().replace(" e3 ", " e3_0 "))
    header = tmp_path / "corner.lib"
    header.write_text(".temp 27\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(renamed), SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, "-m", "bablna.model"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    print(f"  exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 1
    assert "no net e3" in result.stderr
    assert " = " not in result.stdout


def test_model_gain_matches_closed_form(tmp_path):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH, so the model cannot be compiled")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    model.compile_model(tmp_path)
    raw = read_raw(run_deck("model_gain.sp", tmp_path) / "model_gain.raw")
    s21 = 2 * raw["v(rf_out)"][0]

    rl = 200 * 50 / 250
    gain = (0.04 * 200) * (30 / (25e-3 / 5e-3 + 1 + 10)) * (rl / (rl + 25e-3 / 2e-3 + 5))
    print(f"  S21 {20 * np.log10(abs(s21)):.4f} dB, phase {np.degrees(np.angle(s21)):.3f} deg; "
          f"closed form {20 * np.log10(2 * gain):.4f} dB")
    assert 20 * np.log10(abs(s21)) == pytest.approx(20 * np.log10(2 * gain), abs=0.1)
    assert s21.real > 0 and abs(np.angle(s21)) < 0.01


def test_built_model_stamp(tmp_path, monkeypatch):
    root = tmp_path / "project"
    (root / "model").mkdir(parents=True)
    (root / "build").mkdir()
    (root / "model" / "bablna.va").write_text("// a model\n")
    (root / "build" / "bablna.osdi").write_bytes(b"compiled")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setattr(model, "ROOT", root)

    # no stamp, then a stamp of another source, then the right one
    with pytest.raises(model.ModelError, match="missing"):
        model.built_model(run)
    stamp = root / "build" / "bablna.va.sha256"
    stamp.write_text("0" * 64 + "  model/bablna.va\n")
    with pytest.raises(model.ModelError, match="another"):
        model.built_model(run)
    digest = hashlib.sha256(b"// a model\n").hexdigest()
    stamp.write_text(f"{digest}  model/bablna.va\n")
    print(f"  stamp {digest[:12]} accepted")
    assert model.built_model(run).read_bytes() == b"compiled"
