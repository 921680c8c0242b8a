# First-stage sizing and noise budget

import sys

import numpy as np
from scipy.optimize import fsolve

from bablna import spice

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19
T0 = 290.0

SOURCE_OHM = 50.0
F_LOW = 3e9
F_HIGH = 10e9
F_CENTRE = np.sqrt(F_LOW * F_HIGH)
REPORT_GHZ = (3.0, 6.0, 10.0)

IC1 = 0.9e-3
AV1 = 8.0
VC1 = 1.17
CL_BUDGET = 120e-15
WIRE_C1 = 8e-15
COIL_Q = 5.0
Q1_EMITTERS = (9, 9)
Q2_EMITTERS = (6, 6)
RE2 = 3.5
IC2 = 4.4e-3


def parallel(*values):
    return 1 / sum(1 / v for v in values)


def base_resistance(emitters):
    """rbx + rbi of the VBIC card for each device, in parallel."""
    return parallel(*((6.93 + 22.0) * (4 / n) ** 0.95 for n in emitters))


def emitter_resistance(emitters):
    return parallel(*(7.13 * 4 / n for n in emitters))


def ladder():
    """Element values of equations (1a) and (1b)."""
    return {
        "L1": SOURCE_OHM / (2 * np.pi * F_LOW),
        "C2": 1 / (2 * np.pi * F_LOW * SOURCE_OHM),
        "L2": SOURCE_OHM / (2 * np.pi * F_HIGH),
        "C1": 1 / (2 * np.pi * F_HIGH * SOURCE_OHM),
    }


def first_stage_device(ic):
    """Small-signal parameters of Q1 (two 9-emitter devices) at ic, from ngspice."""
    deck = f"""q1 characterisation
{spice.typical_header()}
vc c 0 {VC1}
vb b 0 0.77
xqa c b 0 0 npn13G2 Nx=9
xqb c b 0 0 npn13G2 Nx=9
.control
dc vb 0.70 0.85 0.0005
let ic = -i(vc)
meas dc vbe find v(b) when ic={ic}
alter vb dc = $&vbe
op
let vbq = v(b)
let ib = -i(vb)
let icq = -i(vc)
echo "bias $&vbq $&icq $&ib"
alter vb ac = 1
alter vc ac = 0
ac lin 2 1e8 2e8
let y11 = -i(vb)
let y21 = -i(vc)
wrdata y_base.txt y11 y21
alter vb ac = 0
alter vc ac = 1
ac lin 5 {F_LOW} {F_HIGH}
let y12 = -i(vb)
let y22 = -i(vc)
wrdata y_coll.txt y12 y22
alter vb ac = 1
alter vc ac = 0
ac lin 5 {F_LOW} {F_HIGH}
let y11 = -i(vb)
wrdata y_in.txt y11
.endc
.end
"""
    tables, log = spice.run(deck, ["y_base.txt", "y_coll.txt", "y_in.txt"])
    bias_line = [line for line in log.splitlines() if line.startswith("bias ")]
    if not bias_line:
        raise RuntimeError("Q1 bias point was not printed")
    vbe, icq, ib = (float(x) for x in bias_line[0].split()[1:4])
    low = tables["y_base.txt"][0]
    coll = tables["y_coll.txt"]
    inp = tables["y_in.txt"]
    omega = 2 * np.pi * coll[:, 0]
    cmu = np.mean(-coll[:, 2] / omega)
    cout = np.mean(coll[:, 5] / omega) - cmu
    cin = np.mean(inp[:, 2] / omega)
    return {
        "vbe": vbe, "ic": icq, "beta": icq / ib,
        "gm": low[4], "gpi": low[1],
        "cmu": cmu, "cpi": cin - cmu, "cout": cout,
    }


def second_stage_input():
    """Admittance into stage 2 at the stage-1 collector, with L3, the follower and its load."""
    deck = f"""stage-2 input
{spice.typical_header()}
.include {spice.ROOT}/ip/coil.sp
.include {spice.ROOT}/ip/stage2.sp
.include {spice.ROOT}/ip/follower.sp
.include {spice.ROOT}/ip/bias.sp
vcc vcc 0 {{vdd}}
biref 0 iref i = 200u*(temper + 273.15)/300.15
xbi iref bias1 b2 vcc 0 bias
rbias1 bias1 0 1g
vc1 c1 0 dc {VC1} ac 1
xs2 c1 b2 c2 0 stage2
xl3 vcc_l3 c2 coil l=1n
vl3 vcc_l3 0 {{vdd - 0.2}}
xfo c2 rf_out vcc 0 follower
rload rf_out 0 50
iprobe 0 c2 dc 0 ac 0
.control
op
ac lin 8 {F_LOW} {F_HIGH}
let y = -i(vc1)
wrdata y_stage2.txt y
alter vc1 ac = 0
alter iprobe ac = 1
ac lin 351 5e9 40e9
let z = mag(v(c2))
wrdata z_collector.txt z
.endc
.end
"""
    tables, _ = spice.run(deck, ["y_stage2.txt", "z_collector.txt"])
    data = tables["y_stage2.txt"]
    frequency = data[:, 0]
    admittance = data[:, 1] + 1j * data[:, 2]
    collector = tables["z_collector.txt"]
    resonance = collector[np.argmax(collector[:, 1]), 0]
    return frequency, admittance, resonance


def base_impedance(gm, gpi, cpi, cbc, gload, cload, omega):
    """Series R and C seen at Q1's base, solving the base admittance directly."""
    miller = 1j * omega * cbc * (1 + (gm - 1j * omega * cbc) / (gload + 1j * omega * (cload + cbc)))
    admittance = gpi + 1j * omega * cpi + miller
    impedance = 1 / admittance
    return impedance.real, -1 / (omega * impedance.imag)


def solve_first_stage(device, cload, gload2):
    """Ic1 and CBC for Req = Rs and Ceq = C2 at the band centre, with gm RL1 = AV1."""
    omega = 2 * np.pi * F_CENTRE
    target_c = ladder()["C2"]
    gm_per_amp = device["gm"] / device["ic"]
    cpi_per_amp = device["cpi"] / device["ic"]

    def equations(unknowns):
        ic, cbc = unknowns[0] * 1e-3, unknowns[1] * 1e-15
        gm = gm_per_amp * ic
        gload = gm / AV1 + gload2
        resistance, capacitance = base_impedance(
            gm, device["gpi"] * ic / device["ic"], cpi_per_amp * ic, cbc, gload, cload, omega)
        return [resistance / SOURCE_OHM - 1, capacitance / target_c - 1]

    solution, info, status, message = fsolve(equations, [IC1 * 1e3, 100], full_output=True)
    if status != 1:
        raise RuntimeError(f"first-stage solve did not converge: {message}")
    return solution[0] * 1e-3, solution[1] * 1e-15


def thermal_voltage(kelvin=300.15):
    return K_BOLTZMANN * kelvin / Q_ELECTRON


def noise_budget(device, cbc, rb, frequency, stage2_noise_v2):
    """Friis contributions at the source, as added noise factor, per element."""
    values = ladder()
    kelvin = 300.15
    omega = 2 * np.pi * frequency
    four_kt = 4 * K_BOLTZMANN * kelvin
    source = 4 * K_BOLTZMANN * T0 * SOURCE_OHM

    r1 = omega * values["L1"] / COIL_Q
    r2 = omega * values["L2"] / COIL_Q
    z1 = r1 + 1j * omega * values["L1"]
    zs = 1 / (1 / SOURCE_OHM + 1 / z1 + 1j * omega * values["C1"])
    z2 = r2 + 1j * omega * values["L2"]
    ic = device["ic"]
    gm = device["gm"]
    beta = device["beta"]
    cf = cbc - device["cmu"]

    v_ce = four_kt * rb + 2 * Q_ELECTRON * ic / gm**2
    i_ce = 2 * Q_ELECTRON * ic * (1 / beta + (omega * (device["cpi"] + device["cmu"]) / gm) ** 2)

    # equation (19), each term over the source's own noise at the base loop
    weight = SOURCE_OHM**2 / source
    contributions = {
        "L1": weight * four_kt * r1 / abs(z1) ** 2,
        "L2": weight * four_kt * r2 / abs(zs) ** 2,
        "Q1": weight * ((1 / abs(zs) ** 2 + abs(1 + z2 / zs) ** 2 * (omega * cf) ** 2) * v_ce
                        + abs(1 + z2 / zs) ** 2 * i_ce),
    }

    # stage 2 referred through the ladder (vbe = vs/2) and the stage-1 gain
    gain1 = abs((gm - 1j * omega * cbc) / (gm / AV1 + 1j * omega * (CL_BUDGET + cbc)))
    contributions["stage 2"] = stage2_noise_v2 / (0.5 * gain1) ** 2 / source
    return contributions


def main():
    print("bablna first-stage sizing at tt (27 C, 1.4 V)")
    values = ladder()
    print("ladder, equations (1a) and (1b):")
    for name in ("C1", "L1", "L2", "C2"):
        unit, scale = ("nH", 1e9) if name.startswith("L") else ("pF", 1e12)
        print(f"  {name} = {values[name] * scale:.3f} {unit}")

    print(f"Q1 at {IC1 * 1e3:.2f} mA (ngspice)")
    device = first_stage_device(IC1)
    print(f"  Vbe {device['vbe']:.4f} V, beta {device['beta']:.0f}, gm {device['gm'] * 1e3:.1f} mS")
    print(f"  Cpi {device['cpi'] * 1e15:.1f} fF, Cmu {device['cmu'] * 1e15:.1f} fF, "
          f"collector {device['cout'] * 1e15:.1f} fF")

    print("stage-2 input at the stage-1 collector (ngspice)")
    frequency, admittance, resonance = second_stage_input()
    for f, y in zip(frequency, admittance):
        print(f"  {f / 1e9:5.2f} GHz: G {y.real * 1e3:+.2f} mS, C {y.imag / (2 * np.pi * f) * 1e15:.1f} fF")
    c_stage2 = float(np.interp(F_CENTRE, frequency, admittance.imag / (2 * np.pi * frequency)))
    g_stage2 = float(np.interp(F_CENTRE, frequency, admittance.real))
    g_worst = float(admittance.real.min())
    print(f"  most negative G {g_worst * 1e3:+.2f} mS against gm1 {device['gm'] * 1e3:.1f} mS")

    cload = device["cout"] + c_stage2 + WIRE_C1
    print("CL budget at the band centre:")
    print(f"  Q1 collector {device['cout'] * 1e15:.1f} fF + stage 2 {c_stage2 * 1e15:.1f} fF "
          f"+ wire {WIRE_C1 * 1e15:.1f} fF = {cload * 1e15:.1f} fF (budget {CL_BUDGET * 1e15:.0f} fF)")

    ic, cbc = solve_first_stage(device, cload, g_stage2)
    cf = cbc - device["cmu"]
    gm = device["gm"] * ic / device["ic"]
    rl1 = AV1 / gm
    print(f"base admittance solved at {F_CENTRE / 1e9:.2f} GHz for Req = {SOURCE_OHM:.0f} ohm, "
          f"Ceq = {values['C2'] * 1e12:.2f} pF, gm RL1 = {AV1:.0f}:")
    print(f"  Ic1 = {ic * 1e3:.3f} mA, CBC = {cbc * 1e15:.1f} fF, CF = {cf * 1e15:.1f} fF, RL1 = {rl1:.0f} ohm")
    vt = thermal_voltage()
    cf_13 = (values["C2"] - device["cpi"]) / (1 + AV1) - device["cmu"]
    ic_14 = (1 + cload / (cf_13 + device["cmu"])) * vt / SOURCE_OHM
    print(f"  equation (13) gives CF = {cf_13 * 1e15:.1f} fF, equation (14) Ic1 = {ic_14 * 1e3:.3f} mA")
    pole = 1 / (2 * np.pi * rl1 * (cload + cbc))
    print(f"  stage-1 output pole {pole / 1e9:.2f} GHz")

    rb = base_resistance(Q1_EMITTERS)
    gm2 = IC2 / vt
    series2 = base_resistance(Q2_EMITTERS) + RE2 + emitter_resistance(Q2_EMITTERS)
    stage2_v2 = 4 * K_BOLTZMANN * 300.15 * series2 + 2 * Q_ELECTRON * IC2 / gm2**2
    print("Friis noise budget (noise factor added, and the running noise figure):")
    for ghz in REPORT_GHZ:
        contributions = noise_budget(device, cbc, rb, ghz * 1e9, stage2_v2)
        total = 1 + sum(contributions.values())
        parts = ", ".join(f"{name} {value:.3f}" for name, value in contributions.items())
        print(f"  {ghz:4.1f} GHz: {parts}; NF {10 * np.log10(total):.2f} dB")

    c_collector = 1 / ((2 * np.pi * resonance) ** 2 * 1e-9)
    print(f"L3 resonance at Q2's collector {resonance / 1e9:.1f} GHz "
          f"(ngspice peak of |Z|, {c_collector * 1e15:.0f} fF with 1.0 nH)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
