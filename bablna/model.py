"""Macromodel testbench"""

import argparse
import hashlib
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import modelfit, noise, overdrive, sparams, twotone
from .modelfit import FitError
from .modelrun import GROUPS, ModelError, deck_node, prepare, run_deck
from .rawfile import RawFileError
from .spice import ROOT

FIT_BAND = (2e9, 14e9)
SIGNAL_BAND = (3e9, 10e9)
CHECK_HZ = 6e9
SPACINGS_HZ = (10e6, 100e6)
TONE_DBM = -40.0
SOURCE_OHM = 50.0

# Largest rms misfit of each fit, relative to the quantity fitted, before it counts as undecided
MISFIT = {"coil": 0.02, "ladder": 0.02, "stage1": 0.03, "stage2": 0.03, "follower": 0.02,
          "output": 0.02, "feed": 0.02, "mirror node": 1e-4, "servo": 0.06,
          "stage1 nonlinearity": 0.01, "stage2 nonlinearity": 0.01, "follower junction": 0.01}

FIT_OUTPUTS = ("fit_op.raw", "fit_ac.raw", "fit_low.raw", "fit_iref_op.raw", "fit_iref_ac.raw",
               "fit_vdd_op.raw", "fit_vdd_ac.raw", "fit_noise.raw")


def log(message):
    print(f"model: {message}", flush=True)


class Probe:
    """Node voltages against vss and currents of one plot of the fit deck."""

    def __init__(self, plot):
        self.plot = plot
        self.vss = plot["v(vss)"]

    def v(self, level, net):
        return self.plot[f"v({deck_node(level, net)})"] - self.vss

    def absolute(self, node):
        return self.plot[f"v({node})"]

    def i(self, name):
        return self.plot[f"i({name})"]

    def group(self, name):
        return self.plot[f"i(v_{name})"]

    def coil(self, name):
        return self.plot[f"i(l.xlna.{name}.lcore)"]


def check(name, rms):
    if not math.isfinite(rms) or rms > MISFIT[name]:
        raise FitError(f"the {name} fit is undecided: rms misfit {rms:.3g} against {MISFIT[name]:g}")


def positive(values, names, what):
    for name in names:
        if not values[name] > 0:
            raise FitError(f"the {what} fit gives {name} = {values[name]:.4g}, not positive")


def single(probe, name):
    return float(np.real(probe.group(name))[0])


def bias_current(name, value):
    if not value > 0:
        raise FitError(f"{name} at the operating point is {value:.4g} A, not positive")
    return value


class FitRuns:
    """The fit deck's runs, with the small signal cut to the fit band."""

    def __init__(self, raws):
        self.op = Probe(raws["fit_op.raw"].plots[0])
        self.low = Probe(raws["fit_low.raw"].plots[0])
        self.ac = Probe(raws["fit_ac.raw"].plots[0])
        frequency = np.real(self.ac.plot["frequency"])
        self.band = (frequency >= FIT_BAND[0] * 0.999) & (frequency <= FIT_BAND[1] * 1.001)
        if np.count_nonzero(self.band) < 8:
            raise FitError("the fit band holds fewer than 8 frequencies")
        self.frequency = frequency[self.band]
        self.w = 2 * np.pi * self.frequency
        self.iref_steps = [(Probe(o), Probe(a))
                           for o, a in zip(raws["fit_iref_op.raw"].plots, raws["fit_iref_ac.raw"].plots)]
        self.vdd_steps = [(Probe(o), Probe(a))
                          for o, a in zip(raws["fit_vdd_op.raw"].plots, raws["fit_vdd_ac.raw"].plots)]

    def node(self, level, net):
        return self.ac.v(level, net)[self.band]

    def group(self, name):
        return self.ac.group(name)[self.band]

    def coil(self, name):
        return self.ac.coil(name)[self.band]

    def resistance(self, name):
        """A copied resistor at 10 MHz, far below any pole of its own."""
        level, first, second, _ = GROUPS[name]
        drop = self.low.v(level, first)[0] - self.low.v(level, second)[0]
        return float(np.real(drop / self.low.group(name)[0]))

    def capacitance(self, name):
        level, first, second, _ = GROUPS[name]
        values, _ = modelfit.fit_capacitance(self.w, self.node(level, first) - self.node(level, second),
                                             self.group(name))
        return values["c"]


def input_matching(runs):
    """The ladder of section 2.1: C1, L1 to bias1 and its C_dec, and L2 to the first base."""
    params = {}

    # Fit the coils to their own impedance
    rf_in, bias1, b1 = runs.node("top", "rf_in"), runs.node("core", "bias1"), runs.node("core", "b1")
    il1, il2 = runs.coil("xl1"), runs.coil("xl2")
    params["l1"], rms = modelfit.fit_coil(runs.frequency, (rf_in - bias1) / il1)
    check("coil", rms)
    params["l2"], rms = modelfit.fit_coil(runs.frequency, (rf_in - b1) / il2)
    check("coil", rms)

    # Fit C1 to its current
    source = (1 - runs.ac.absolute("p1")[runs.band]) / SOURCE_OHM
    values, rms = modelfit.fit_capacitance(runs.w, rf_in, source - il1 - il2, "cpad")
    check("ladder", rms)
    params.update(values)

    # Copy the damping branch, and fit C_dec to the rest of the current that L1
    # and R_f1 bring into bias1. The servo's current through R_f1 belongs to the
    # bias block, not to the node.
    params["rdb"] = runs.resistance("rdb")
    params["cdb"] = runs.capacitance("cdb")
    current = il1 + runs.group("rf1") - runs.group("rdb")
    values, rms = modelfit.fit_series_rc(runs.w, bias1, current, ("rdec", "cdec"))
    check("ladder", rms)
    params.update(values)
    positive(params, ("l1", "l2", "cpad", "rdec", "cdec", "rdb", "cdb"), "ladder")
    return params, {}


def first_stage(runs):
    """Stage 1 of section 2.2 in its CF loop, with RL1 and its nonlinearity."""
    ic1 = bias_current("Ic1", single(runs.op, "rl1"))
    ib1 = bias_current("Ib1", float(np.real(runs.op.coil("xl2"))[0]))
    params = {"ic1": ic1, "beta1": ic1 / ib1, "rl1": runs.resistance("rl1")}
    positive(params, ("rl1",), "resistor")
    cf = runs.capacitance("cf")

    # Fit the b1 admittance and v(c1)/v(b1) together
    b1, c1 = runs.node("core", "b1"), runs.node("core", "c1")
    values, rms = modelfit.fit_stage1(runs.w, b1, c1, runs.coil("xl2"), runs.group("rl1"), runs.group("cc2"),
                                      params["beta1"])
    check("stage1", rms)
    positive(values, ("rb1", "cpi1", "cbc", "gm1"), "stage 1")
    params.update(values)
    report = {"ic1_ma": 1e3 * ic1, "cf_ff": 1e15 * cf, "stage1_misfit": rms}

    # Take the isothermal nonlinearity from the iref steps
    currents, slopes = [], []
    for step_op, step_ac in runs.iref_steps:
        w_step = 2 * np.pi * float(np.real(step_ac.plot["frequency"][0]))
        vb1, vc1 = step_ac.v("core", "b1")[0], step_ac.v("core", "c1")[0]
        inner = vb1 / (1 + params["rb1"] * (params["gm1"] / params["beta1"] + 1j * w_step * params["cpi1"]))
        collector = (step_ac.group("rl1")[0] - step_ac.group("cc2")[0]
                     - 1j * w_step * (params["cl"] * vc1 + params["cbc"] * (vc1 - vb1)))
        currents.append(single(step_op, "rl1"))
        slopes.append(float(np.real(collector / inner)))
    a1, a2, a3, rms = modelfit.polynomial_terms(currents, slopes, ic1)
    check("stage1 nonlinearity", rms)
    params.update(k2_1=a2 / a1, k3_1=a3 / a1)
    report.update(stage1_a1=a1, stage1_a2=a2, stage1_a3=a3)

    # Estimate the emitter resistance inside the stage, for its thermal noise
    params["rser1"] = max(modelfit.fit_junction(currents, slopes)[0]["rser"], 0.0)
    return params, report


def gain_flattening(runs):
    """Stage 2 of sections 2.3 and 2.4 behind CC2 and R_f2, with RE2 and the L3 load."""
    ic2 = bias_current("Ic2", float(np.real(runs.op.coil("xl3"))[0]))
    ib2 = bias_current("Ib2", -single(runs.op, "rf2"))
    params = {"ic2": ic2, "beta2": ic2 / ib2}
    for name in ("rf2", "rs3", "rl3"):
        params[name] = runs.resistance(name)
    params["re2"] = 1 / (1 / runs.resistance("re2a") + 1 / runs.resistance("re2b"))
    positive(params, ("rf2", "rs3", "rl3", "re2"), "resistor")
    for name in ("cc2", "cl3"):
        params[name] = runs.capacitance(name)
    positive(params, ("cc2", "cl3"), "capacitor")

    # Fit L3 to its own impedance
    vccl3, nl3 = runs.node("top", "vcc_l3"), runs.node("top", "nl3")
    params["l3"], rms = modelfit.fit_coil(runs.frequency, (vccl3 - nl3) / runs.coil("xl3"))
    check("coil", rms)
    positive(params, ("l3",), "coil")

    # Fit the stage with its emitter node and load
    b2, c2 = runs.node("core", "b2"), runs.node("core", "c2")
    e2 = (runs.node("core", "e2a") + runs.node("core", "e2b")) / 2
    values, rms = modelfit.fit_stage2(runs.w, b2, e2, c2, runs.group("cc2"), runs.group("rf2"),
                                      runs.group("re2a") + runs.group("re2b"), runs.group("rs3"),
                                      runs.group("cc3"), params["beta2"])
    check("stage2", rms)
    positive(values, ("rb2", "cpi2", "cmu2", "gm2"), "stage 2")
    params.update(values)
    report = {"ic2_ma": 1e3 * ic2, "stage2_misfit": rms}

    # Take the isothermal nonlinearity from the iref steps
    currents, slopes = [], []
    for step_op, step_ac in runs.iref_steps:
        vbe2 = step_ac.v("core", "b2")[0] - (step_ac.v("core", "e2a")[0] + step_ac.v("core", "e2b")[0]) / 2
        collector = -(step_ac.group("rs3")[0] + step_ac.group("cc3")[0])
        currents.append(float(np.real(step_op.coil("xl3"))[0]))
        slopes.append(float(np.real(collector / vbe2)))
    a1, a2, a3, rms = modelfit.polynomial_terms(currents, slopes, ic2)
    check("stage2 nonlinearity", rms)
    report.update(stage2_a1=a1, stage2_a2=a2, stage2_a3=a3)

    # Make the stage a junction behind a series resistance. 1/g = nVT/i + r gives
    # g' = g^2 nVT / i^2, so nVT follows from the first two terms, and r from the
    # band's transconductance, which the junction must keep.
    params["nvt2"] = 2 * a2 * ic2 ** 2 / a1 ** 3
    report["gm2"] = params.pop("gm2")
    params["rser2"] = (1 / report["gm2"] - params["nvt2"] / ic2) / (1 + 1 / params["beta2"])
    positive(params, ("nvt2", "rser2"), "stage 2 junction")
    return params, report


def output_follower(runs):
    """The follower behind CC3, with its base feed, R_pd, C_out and the output node."""
    iq3 = bias_current("Iq3", single(runs.op, "rpd"))
    ib3 = bias_current("Ib3", -single(runs.op, "rb3"))
    params = {"iq3": iq3, "beta3": iq3 / ib3 - 1}
    for name in ("rb3", "rpd"):
        params[name] = runs.resistance(name)
    positive(params, ("rb3", "rpd"), "resistor")
    for name in ("cc3", "cout"):
        params[name] = runs.capacitance(name)
    positive(params, ("cc3", "cout"), "capacitor")

    # Fit the follower and the output node
    b3, e3 = runs.node("core", "b3"), runs.node("core", "e3")
    c3, out = runs.node("core", "c3"), runs.node("core", "rf_out")
    values, rms = modelfit.fit_follower(runs.w, b3, e3, c3, runs.group("cc3"), runs.group("rb3"),
                                        runs.group("rpd"), runs.group("cout"), params["beta3"])
    check("follower", rms)
    positive(values, ("cpi3", "ge3"), "follower")
    params.update(values)
    values, rms = modelfit.fit_capacitance(runs.w, out, runs.group("cout") - out / SOURCE_OHM, "co")
    check("output", rms)
    params.update(values)

    # Fit the junction to the supply steps
    currents, slopes = [], []
    for step_op, step_ac in runs.vdd_steps:
        vbe3 = step_ac.v("core", "b3")[0] - step_ac.v("core", "e3")[0]
        currents.append(single(step_op, "rpd"))
        slopes.append(float(np.real((step_ac.group("rpd")[0] + step_ac.group("cout")[0]) / vbe3)))
    values, rms = modelfit.fit_junction(currents, slopes)
    check("follower junction", rms)
    params["nvt3"] = values["nvt"]

    # Choose the series resistance that keeps the band's transconductance at Iq3
    params["rser3"] = 1 / params.pop("ge3") - params["nvt3"] / iq3
    positive(params, ("nvt3", "rser3"), "follower junction")
    return params, {"iq3_ma": 1e3 * iq3, "rser3_steps": values["rser"]}


def supply_and_bias(runs):
    """The supply node with its decoupling and feed, Q3's collector feed, the mirror node behind
    R_f2, and Q1's servo."""
    params = {name: runs.resistance(name) for name in ("rdamp", "rc3")}
    positive(params, ("rdamp", "rc3"), "resistor")
    for name in ("cdc3", "cdamp"):
        params[name] = runs.capacitance(name)
    positive(params, ("cdc3", "cdamp"), "capacitor")

    # Fit the testbench's supply feed, which the model's supply node returns to
    values, rms = modelfit.fit_feed(runs.w, runs.ac.absolute("vcc")[runs.band], -runs.ac.i("lsup")[runs.band])
    check("feed", rms)
    params.update(values)
    positive(params, ("rfeed", "lfeed"), "feed")

    # Fit the mirror node at the 10 and 100 MHz tone spacings
    frequency = np.real(runs.low.plot["frequency"])
    spot = [int(np.argmin(np.abs(frequency - f))) for f in SPACINGS_HZ]
    impedance = (runs.low.v("core", "nb") / runs.low.group("rf2"))[spot]
    values, rms = modelfit.fit_bias_node(2 * np.pi * frequency[spot], impedance)
    check("mirror node", rms)
    positive(values, ("rnb", "lnb"), "mirror node")
    params.update(values)

    # Fit the servo's current through R_f1 against v(c1) at the same spacings
    transadmittance = (runs.low.group("rf1") / runs.low.v("core", "c1"))[spot]
    values, rms = modelfit.fit_servo(2 * np.pi * frequency[spot], transadmittance)
    check("servo", rms)
    params.update(values)
    report = {"rf1_ohm": runs.resistance("rf1"), "servo_misfit": rms}
    for f, value in zip(SPACINGS_HZ, transadmittance):
        report[f"servo_{f / 1e6:g}mhz_ms"] = 1e3 * abs(value)
        report[f"servo_{f / 1e6:g}mhz_deg"] = float(np.degrees(np.angle(value)))
    return params, report


def input_termination(params):
    """The series C and R that stage 1 presents to the ladder, section 2.1, equations (2a) and (2b)."""
    gain = params["gm1"] * params["rl1"]
    miller = (1 + gain) * params["cbc"]
    load = params["cl"] + stage2_load(params)
    return {"ceq_ff": 1e15 * (params["cpi1"] + miller),
            "req_ohm": params["rl1"] / (1 + gain) * (1 + load / params["cbc"])
            * (miller / (params["cpi1"] + miller)) ** 2,
            "cl_total_ff": 1e15 * load}


def fit(raws):
    """Every parameter of the model, and a report of the fit, from the fit deck's runs."""
    runs = FitRuns(raws)
    params, report = {}, {}
    for block in (input_matching, first_stage, gain_flattening, output_follower, supply_and_bias):
        values, notes = block(runs)
        params.update(values)
        report.update(notes)
    report.update(input_termination(params))
    return params, report


def stage2_load(params, frequency=CHECK_HZ):
    """Capacitance that CC2 and stage 2's input add at c1, as the model holds them."""
    w = 2 * np.pi * frequency
    y2 = 1j * w * (params["cb2"] + params["cpi2"] + params["cmu2"])
    y = 1 / (1 / (1j * w * params["cc2"]) + 1 / y2)
    return float(np.imag(y) / w)


def model_card(params):
    order = sorted(params)
    lines = [".model bablna_fit bablna"]
    lines += [f"+ {name}={params[name]:.9g}" for name in order]
    return "\n".join(lines) + "\n"


def compile_model(folder):
    """Compile the committed Verilog-A into a folder, as make model does into build/."""
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not on PATH")
    target = Path(folder) / "bablna.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "bablna.va"), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise ModelError(f"openvaf failed: {(result.stdout + result.stderr)[-1500:]}")
    return target


def built_model(folder):
    """Copy make model's build into the run folder, refusing a build of another source."""
    built = ROOT / "build" / "bablna.osdi"
    stamp = ROOT / "build" / "bablna.va.sha256"
    if not built.is_file() or not stamp.is_file():
        raise ModelError(f"{built} or its stamp is missing; run make model")
    source = hashlib.sha256((ROOT / "model" / "bablna.va").read_bytes()).hexdigest()
    if stamp.read_text().split()[:1] != [source]:
        raise ModelError(f"{built} was compiled from another model/bablna.va; run make model")
    return Path(shutil.copy(built, Path(folder) / "bablna.osdi"))


def s_parameters(plot):
    frequency = np.real(plot["frequency"])
    s11 = 2 * plot["v(p1)"] - 1
    s21 = 2 * (plot["v(rf_out)"] - plot["v(vss)"])
    return frequency, s11, s21


def db(values):
    return 20 * np.log10(np.abs(values))


def at(frequency, values, target):
    index = np.nonzero(np.isclose(frequency, target, rtol=1e-9))[0]
    if index.size != 1:
        raise FitError(f"{target / 1e9:g} GHz is not on the sweep")
    return values[index[0]]


def in_band(frequency, values, band=SIGNAL_BAND):
    mask = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(mask) < 2:
        raise FitError("the sweep does not cover 3 to 10 GHz")
    return values[mask]


def vector_error_max(frequency, model_gamma, transistor_gamma):
    """Largest |model - transistors| of two reflection coefficients from 3 to 10 GHz."""
    frequency = np.asarray(frequency, dtype=float)
    model_gamma = np.asarray(model_gamma, dtype=complex)
    transistor_gamma = np.asarray(transistor_gamma, dtype=complex)
    if frequency.ndim != 1 or model_gamma.shape != frequency.shape or transistor_gamma.shape != frequency.shape:
        raise FitError(f"{frequency.size} frequencies against {model_gamma.size} model and "
                       f"{transistor_gamma.size} transistor reflection coefficients")
    difference = in_band(frequency, model_gamma - transistor_gamma)
    if not np.all(np.isfinite(difference)):
        raise FitError("a reflection coefficient from 3 to 10 GHz is not finite")
    return float(np.max(np.abs(difference)))


def coherent_iip3(time_s, voltage, f1, f2, vemf, skip):
    """IIP3 from a record that is a settling skip and then whole common periods."""
    period = twotone.common_period(f1, f2)
    time_s = np.asarray(np.real(time_s), dtype=float)
    periods = (time_s[-1] - time_s[0] - skip) / period
    if periods < 1 - 1e-6 or abs(periods - round(periods)) > 1e-6:
        raise FitError(f"the record after {skip * 1e9:g} ns of settling is {periods:.4f} common "
                       f"periods of {period * 1e9:g} ns, not a whole number")
    return twotone.measure(time_s, voltage, f1, f2, vemf, skip=skip)


def emf(pin_dbm):
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (pin_dbm / 10))


def transistor_iip3(folder, f1, f2, settling):
    """IIP3 of the extracted core from two tones, a settling time and then one common period."""
    stop = settling + twotone.common_period(f1, f2)
    params = {"f1": f"{f1 / 1e9:.6g}g", "f2": f"{f2 / 1e9:.6g}g", "stop": f"{stop * 1e9:.6g}n"}
    raws = run_deck(folder, "twotone_core.sp", ("twotone_core.raw",), marked=("twotone_core.raw",),
                    params=params)
    plot = raws["twotone_core.raw"].plots[0]
    return coherent_iip3(plot["time"], plot["v(vout)"], f1, f2, emf(TONE_DBM), settling)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bablna.model")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        figures = run(arguments)
    except (ModelError, FitError, RawFileError, ValueError, KeyError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: error: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    log(f"done in {time.monotonic() - started:.0f} s")
    return 0


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; run this through signoff, which sets it")
    return value


def run(arguments):
    folder = Path(arguments.folder or environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist_path = environment("SIGNOFF_NETLIST")
    temp = float(environment("SIGNOFF_TEMP"))
    log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, run folder {folder}")

    # Simulate the extracted core's blocks and fit the model
    prepare(folder, header, netlist_path, temp)
    raws = run_deck(folder, "fit_core.sp", FIT_OUTPUTS, marked=FIT_OUTPUTS[:7])
    params, report = fit(raws)
    log("fitted " + ", ".join(f"{name} {params[name]:.4g}" for name in sorted(params)))
    (folder / "model.spice").write_text(model_card(params))
    built_model(folder)

    # Compare the model's small signal and noise with the transistors'
    small = run_deck(folder, "model_small.sp", ("model_ac.raw", "model_noise.raw"))
    f_model, s11_model, s21_model = s_parameters(small["model_ac.raw"].plots[0])
    core_ac = raws["fit_ac.raw"].plots[0]
    f_core, s11_core, s21_core = s_parameters(core_ac)
    if not np.allclose(f_model, f_core):
        raise FitError("the model and the core were swept at different frequencies")
    s21_error = np.abs(db(s21_model) - db(s21_core))
    s11_error = np.abs(db(s11_model) - db(s11_core))
    nf_f_core, nf_core = noise.noise_figure(raws["fit_noise.raw"])
    nf_f_model, nf_model = noise.noise_figure(small["model_noise.raw"])
    nf_error = abs(noise.nf_at_db(nf_f_model, nf_model, CHECK_HZ) - noise.nf_at_db(nf_f_core, nf_core, CHECK_HZ))

    # Leave the model's S-parameters over the sparams testbench's sweep for the curves
    curves = run_deck(folder, "model_sparams.sp", ("model_sparams.raw",))
    sparams.read_network(curves["model_sparams.raw"])

    # Run two tones on the extracted core and on the model
    core_iip3 = transistor_iip3(folder, 5.35e9, 5.45e9, 5e-9)
    tones = run_deck(folder, "model_twotone.sp", ("model_twotone_10m.raw", "model_twotone_100m.raw"))
    plot = tones["model_twotone_10m.raw"].plots[0]
    model_iip3 = coherent_iip3(plot["time"], plot["v(vout)"], 5.40e9, 5.41e9, emf(TONE_DBM), 20e-9)
    plot = tones["model_twotone_100m.raw"].plots[0]
    model_iip3_wide = coherent_iip3(plot["time"], plot["v(vout)"], 5.35e9, 5.45e9, emf(TONE_DBM), 5e-9)

    # Read the gain compression at the overdrive testbench's first step
    names = [f"model_tone_{tone}_{level}.raw" for tone in ("3g", "6g", "10g") for level in ("-40", "-30.5")]
    single_tones = run_deck(folder, "model_tone.sp", names)
    compression = {}
    for tone, frequency in (("3g", 3e9), ("6g", 6e9), ("10g", 10e9)):
        gains = []
        for level in (-40, -30.5):
            plot = single_tones[f"model_tone_{tone}_{level:g}.raw"].plots[0]
            gains.append(overdrive.tone_gain_db(plot["time"], plot["v(vout)"], frequency, level))
        compression[tone] = gains[0] - gains[1]

    figures = {
        "iip3_dbm": model_iip3.iip3_dbm,
        "iip3_100mhz_dbm": model_iip3_wide.iip3_dbm,
        "iip3_transistors_dbm": core_iip3.iip3_dbm,
        "iip3_error_db": abs(model_iip3_wide.iip3_dbm - core_iip3.iip3_dbm),
        "s21_model_db": float(db(at(f_model, s21_model, CHECK_HZ))),
        "s21_transistors_db": float(db(at(f_core, s21_core, CHECK_HZ))),
        "s21_error_db": float(at(f_model, s21_error, CHECK_HZ)),
        "s21_error_max_db": float(np.max(in_band(f_model, s21_error))),
        "s11_error_max_db": float(np.max(in_band(f_model, s11_error))),
        "s11_vector_error_max": vector_error_max(f_model, s11_model, s11_core),
        "nf_model_db": noise.nf_at_db(nf_f_model, nf_model, CHECK_HZ),
        "nf_transistors_db": noise.nf_at_db(nf_f_core, nf_core, CHECK_HZ),
        "nf_error_db": nf_error,
        "compression_3ghz_db": compression["3g"],
        "compression_6ghz_db": compression["6g"],
        "compression_10ghz_db": compression["10g"],
        "gm1_ms": 1e3 * params["gm1"],
        "cpi1_ff": 1e15 * params["cpi1"],
        "cbc_ff": 1e15 * params["cbc"],
        "cl_ff": 1e15 * params["cl"],
        "cl_total_ff": report["cl_total_ff"],
        "ceq_ff": report["ceq_ff"],
        "req_ohm": report["req_ohm"],
        "iq3_ma": report["iq3_ma"],
        "gservo_ms": 1e3 * params["gservo"],
        "fservo_mhz": 1e-6 * params["fservo"],
        "servo_misfit": report["servo_misfit"],
    }
    return figures


if __name__ == "__main__":
    sys.exit(main())
