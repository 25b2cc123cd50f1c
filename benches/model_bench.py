import csv

import numpy as np

import harness
from harness import report
import measure
import model_fit
import sideband
import trim_bench

TUNE_MID = 0.6
TAIL_NOMINAL = 8
TAIL_RAISED = 12
CODES = range(8)
PROBE_HZ = 4488e6
SWEEP_HZ = (3.8e9, 5.4e9, 81)
PROBE_OHM = 10e3
INDUCTOR_HZ = (3.6e9, 4.0e9, PROBE_HZ, 5.0e9, 5.4e9)
VTUNE_SWEEP = np.round(np.arange(0.1, 1.1001, 0.05), 3)
SUPPLY_STEP = 0.02
VBSW = 0.9
VBSW_STEP = 0.05
SOURCES = (1e-3, 100.0)
SPUR_TUNES = (0.2, 0.4, 0.6, 0.8, 1.0)
RIPPLE_HZ = 25e6
RIPPLE_V = 5e-3
TUNING = np.round(np.arange(0.2, 1.0001, 0.05), 3)
PUSHING_STEP = 0.12
RESULTS = "results.txt"

# core nets, as named in the core cell and labelled in its layout
CORE = "xdut.xcore"
SECTIONS = {"low": ("gatelp", "gateln"), "mid": ("gatemp", "gatemn"), "up": ("gateup", "gateun")}
TAIL_CURRENT = "i(l.xdut.xind.lhalfn) - i(l.xdut.xind.lhalfp)"

# model runs
MODEL_STOP = 12e-9
MODEL_WINDOW = (2e-9, 12e-9)
SPUR_STOP = 300e-9
SPUR_START = 100e-9
SPUR_STEP = 50e-12
STEP_AT = 20e-9

UNITS = {
    "inductance": "H", "vnominal": "V", "cbit0": "F", "cbit1": "F", "cbit2": "F", "cfixed": "F", "threshold": "V",
    "width": "V", "cclow": "F", "reflow": "V", "swinglow": "F", "couplinglow": "", "ccmid": "F", "refmid": "V",
    "swingmid": "F", "couplingmid": "", "ccup": "F", "refup": "V", "swingup": "F", "couplingup": "",
    "csupply": "F/V", "isupply": "1/V", "rglow": "Ohm", "cplow": "F", "cminlow": "F", "rgmid": "Ohm", "cpmid": "F",
    "cminmid": "F", "rgup": "Ohm", "cpup": "F", "cminup": "F", "rwell": "Ohm", "cwell": "F", "taudrain": "s",
    "gaindrain": "", "cdrain": "F/V", "itailbase": "A", "itail0": "A", "itail1": "A", "itail2": "A", "itail3": "A",
    "ifit": "A", "lofit": "V", "tankfit": "V", "exponent": "", "loexponent": "", "asupply": "1/V", "losupply": "1/V",
    "gtank": "S", "gbit0": "S", "gbit1": "S", "gbit2": "S", "clarge": "F", "tauswing": "s", "cswing": "F",
}


def code_alters(bus, width, code, vsup):
    return [f"alter v{bus}{bit} dc = {vsup * ((code >> bit) & 1):g}" for bit in range(width)]


def tank_probe(name, couplings=False):
    """AC at the probe frequency, printing the tank's differential admittance and, if asked, the
    share of the tank's swing on each section's gates."""
    lines = [
        f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
        "let z = v(xdut.tp) - v(xdut.tn)",
        f"let {name}_re = real(1 / z)",
        f"let {name}_im = imag(1 / z)",
        f"print {name}_re {name}_im >> {RESULTS}",
    ]
    if couplings:
        for section, (positive, negative) in SECTIONS.items():
            lines.append(f"let {name}_{section} = mag((v({CORE}.{positive}) - v({CORE}.{negative})) / z)")
        lines.append("print " + " ".join(f"{name}_{section}" for section in SECTIONS) + f" >> {RESULTS}")
    return lines


def supply_probe(name, nets):
    lines = [f"ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}"]
    for net, vector in nets.items():
        lines += [f"let {name}_{net}_re = real({vector})", f"let {name}_{net}_im = imag({vector})"]
        lines.append(f"print {name}_{net}_re {name}_{net}_im >> {RESULTS}")
    return lines


def gate_nets():
    nets = {}
    for section, (positive, negative) in SECTIONS.items():
        nets[section] = f"(v({CORE}.{positive}) + v({CORE}.{negative})) / 2"
    nets["well"] = f"v({CORE}.well)"
    nets["tank"] = "(v(xdut.tp) + v(xdut.tn)) / 2"
    return nets


def blocks_deck(env):
    """One deck of operating points and small AC runs of the whole circuit, cases set by alter."""
    vdd = env["vdd"]
    body = [
        f".param tune={TUNE_MID} idle=1 enable=1 seed=0 cap=0 tail={TAIL_NOMINAL}",
        f".include {harness.ROOT}/benches/rig.sp",
        f".include {harness.ROOT}/benches/codes.sp",
        "* differential probe current with its own source resistance",
        "iprobe xdut.tn xdut.tp dc 0 ac 1",
        f"rprobe xdut.tn xdut.tp {PROBE_OHM:g}",
        ".control",
        f"echo > {RESULTS}",
        "op",
    ]

    # gate references and tail current at the operating point
    for section, (positive, negative) in SECTIONS.items():
        body.append(f"let reference_{section} = (v({CORE}.{positive}) + v({CORE}.{negative})) / 2")
    body += [f"let tail_nominal = {TAIL_CURRENT}", "print " + " ".join(f"reference_{s}" for s in SECTIONS) + f" tail_nominal >> {RESULTS}"]

    # bank codes at mid-tune, each with its small-signal resonance
    for code in CODES:
        body += code_alters("cap", 3, code, vdd) + tank_probe(f"code{code}")
        body += [
            f"ac lin {SWEEP_HZ[2]} {SWEEP_HZ[0]:g} {SWEEP_HZ[1]:g}",
            "let susceptance = imag(1 / (v(xdut.tp) - v(xdut.tn)))",
            f"wrdata code{code}.txt susceptance",
        ]

    # varactor sweep at code 0
    body += code_alters("cap", 3, 0, vdd)
    for index, vtune in enumerate(VTUNE_SWEEP):
        body += [f"alter vtune dc = {vtune:g}"] + tank_probe(f"sweep{index}", couplings=True)
    body.append(f"alter vtune dc = {TUNE_MID:g}")

    # bank drains with their bias raised
    body.append(f"alter vbsw dc = {VBSW + VBSW_STEP:g}")
    for code in (0, 7):
        body += code_alters("cap", 3, code, vdd) + tank_probe(f"drain{code}")
    body += [f"alter vbsw dc = {VBSW:g}"] + code_alters("cap", 3, 0, vdd)

    # static supply step
    body += [f"alter vdd dc = {vdd + SUPPLY_STEP:g}", "op", f"let tail_raised = {TAIL_CURRENT}", f"print tail_raised >> {RESULTS}"]
    body += tank_probe("raised") + [f"alter vdd dc = {vdd:g}"]

    # ripple paths at both ends of the VTUNE source impedance, and the drains' bias current
    body += ["alter iprobe acmag = 0", "alter vdd acmag = 1"]
    nets = gate_nets()
    for source in SOURCES:
        body += [f"alter rtune = {source:g}"] + supply_probe(f"ripple{source:g}".replace(".", "p"), nets)
    for code in (0, 7):
        body += code_alters("cap", 3, code, vdd) + supply_probe(f"bias{code}", {"current": "i(vbsw)"})
    body += code_alters("cap", 3, 0, vdd)
    body += ["alter vdd acmag = 0", "alter iprobe acmag = 1"]

    # tail codes
    for code in range(16):
        body += code_alters("tail", 4, code, vdd) + ["op", f"let tail{code} = {TAIL_CURRENT}", f"print tail{code} >> {RESULTS}"]
    body += code_alters("tail", 4, TAIL_NOMINAL, vdd)

    # tank loss at every code with the pair off, less the probe's own resistor
    body.append("alter ven pulse = [ 0 0 0 100p 100p 1 2 ]")
    for code in CODES:
        body += code_alters("cap", 3, code, vdd) + [
            f"ac lin {SWEEP_HZ[2]} {SWEEP_HZ[0]:g} {SWEEP_HZ[1]:g}",
            f"let conductance = real(1 / (v(xdut.tp) - v(xdut.tn))) - {1 / PROBE_OHM:g}",
            f"wrdata loss{code}.txt conductance",
        ]

    body += [".endc"]
    return harness.deck("vco4488 model blocks", body, env)


def inductor_deck(env):
    body = [
        f".include {harness.ROOT}/cells/vco4488_ind.sp",
        "xind tp tn ct 0 vco4488_ind",
        "vct ct 0 {vdd}",
        "iprobe tn tp dc 0 ac 1",
        f"rprobe tn tp {PROBE_OHM:g}",
        ".control",
        f"echo > {RESULTS}",
    ]
    for index, frequency in enumerate(INDUCTOR_HZ):
        body += [
            f"ac lin 1 {frequency:g} {frequency:g}",
            f"let inductor{index}_re = real(1 / (v(tp) - v(tn)))",
            f"let inductor{index}_im = imag(1 / (v(tp) - v(tn)))",
            f"print inductor{index}_re inductor{index}_im >> {RESULTS}",
        ]
    body.append(".endc")
    return "\n".join(["vco4488 model inductor", f".include {env['header']}", *body, ".end", ""])


def well_deck(env, feed, back):
    """The core's drawn well feed and return alone, read at the corner: the feed's DC resistance and
    the return's capacitance at the ripple frequency."""
    body = ["vfeed feed 0 dc 1", "vback back 0 dc 0 ac 1"]
    body += [f"xfeed{index} feed 0 0 rppd {values}" for index, values in enumerate(feed)]
    body += [f"xback{index} back 0 cap_cmim {values}" for index, values in enumerate(back)]
    body += [
        ".control",
        f"echo > {RESULTS}",
        "op",
        "let rt_ohm = -1 / i(vfeed)",
        f"print rt_ohm >> {RESULTS}",
        f"ac lin 1 {RIPPLE_HZ:g} {RIPPLE_HZ:g}",
        f"let ct_f = -imag(i(vback)) / (2 * pi * {RIPPLE_HZ:g})",
        f"print ct_f >> {RESULTS}",
        ".endc",
    ]
    return "\n".join(["vco4488 model well network", f".include {env['header']}", *body, ".end", ""])


def results(folder):
    """The figures that a deck printed into its own file, because ngspice's messages can land inside its log's lines."""
    try:
        return (folder / RESULTS).read_text()
    except OSError as error:
        raise harness.SimulationError(f"no results from {folder.name}: {error}") from None


def complex_values(values, name):
    return complex(values[f"{name}_re"], values[f"{name}_im"])


def sweep(folder, name):
    frequencies, values = measure.read_wrdata(folder / f"{name}.txt", 1)
    if frequencies.size != SWEEP_HZ[2]:
        raise ValueError(f"the sweep {name} holds {frequencies.size} points, not {SWEEP_HZ[2]}")
    return frequencies, values


def resonances(folder):
    """Each code's small-signal resonance with the pair biased, and the tank's loss there with the pair off."""
    found = {}
    for code in CODES:
        frequency = model_fit.crossing(*sweep(folder, f"code{code}"))
        loss = float(np.interp(frequency, *sweep(folder, f"loss{code}")))
        found[code] = (frequency, model_fit.positive(f"tank loss at code {code}", loss))
    return found


def static_capacitance(parameters, code, current):
    """The model's tank capacitance at mid-tune and the corner's supply, as models/vco4488.va has it."""
    bits = [(code >> bit) & 1 for bit in range(3)]
    loss = parameters["gtank"] + sum(parameters[f"gbit{bit}"] * bits[bit] for bit in range(3))
    tank = parameters["tankfit"] * (current / parameters["ifit"]) ** parameters["exponent"] * parameters["gtank"] / loss
    varactors = 0.0
    for section in SECTIONS:
        peak = 0.5 * parameters[f"coupling{section}"] * tank
        load = parameters[f"cp{section}"] + parameters[f"cmin{section}"] + parameters[f"swing{section}"] * float(
            model_fit.swept(TUNE_MID - parameters[f"ref{section}"], parameters["threshold"], parameters["width"], peak))
        varactors += 0.5 * parameters[f"cc{section}"] * load / (parameters[f"cc{section}"] + load)
    return (parameters["cfixed"] + sum(parameters[f"cbit{bit}"] * bits[bit] for bit in range(3))
            + varactors + parameters["clarge"])


def fit(blocks, inductor, well, sweeps, transistor, vdd):
    """Model parameters from the block runs, with the large-signal terms set from the transistor transient.

    The frequency correction is fitted at code 0 only. The swing against supply and tail current comes
    from the steps at code 7, and the held swing from the supply step, after this fit."""
    inductor_names = [f"inductor{index}_{part}" for index in range(len(INDUCTOR_HZ)) for part in ("re", "im")]
    found = model_fit.printed(inductor, inductor_names)
    admittances = [complex_values(found, f"inductor{index}") - 1 / PROBE_OHM for index in range(len(INDUCTOR_HZ))]
    inductance, cinductor = model_fit.inductor(INDUCTOR_HZ, admittances)
    probe_inductor = admittances[INDUCTOR_HZ.index(PROBE_HZ)]

    tanks = [f"code{code}" for code in CODES] + [f"sweep{index}" for index in range(len(VTUNE_SWEEP))]
    tanks += ["drain0", "drain7", "raised"]
    ripple = [f"ripple{source:g}".replace(".", "p") for source in SOURCES]
    names = [f"{tank}_{part}" for tank in tanks for part in ("re", "im")]
    names += [f"reference_{section}" for section in SECTIONS]
    names += [f"sweep{index}_{section}" for index in range(len(VTUNE_SWEEP)) for section in SECTIONS]
    names += ["tail_nominal", "tail_raised"]
    names += [f"tail{code}" for code in range(16)]
    names += [f"{case}_{net}_{part}" for case in ripple for net in gate_nets() for part in ("re", "im")]
    names += [f"bias{code}_current_{part}" for code in (0, 7) for part in ("re", "im")]
    values = model_fit.printed(blocks, names)

    def tank_capacitance(tank):
        return model_fit.capacitance(complex_values(values, tank) - probe_inductor, PROBE_HZ)

    parameters = {"inductance": inductance, "vnominal": vdd}
    drawn = model_fit.printed(well, ["rt_ohm", "ct_f"])
    parameters["rwell"] = model_fit.positive("well feed resistance", drawn["rt_ohm"])
    parameters["cwell"] = model_fit.positive("well return capacitance", drawn["ct_f"])

    # bank, by bit weights over the eight codes, each at its own resonance with the inductor model
    tanks = {code: model_fit.tank_capacitance(inductance, frequency) for code, (frequency, _) in sweeps.items()}
    steps = np.array([tanks[code] - tanks[0] for code in CODES])
    basis = np.array([[(code >> bit) & 1 for bit in range(3)] for code in CODES], dtype=float)
    weights, *_ = np.linalg.lstsq(basis, steps, rcond=None)
    if np.any(weights <= 0):
        raise ValueError(f"a bank bit adds no capacitance ({weights!r})")
    parameters.update({f"cbit{bit}": float(weights[bit]) for bit in range(3)})

    # varactor sections and the fixed capacitance, from the sweep at code 0: the couplers from the
    # tank's C-V curve and each section's share of the swing, then each section's own C-V curve
    references = [values[f"reference_{section}"] for section in SECTIONS]
    curve = [tank_capacitance(f"sweep{index}") for index in range(len(VTUNE_SWEEP))]
    ratios = [[values[f"sweep{index}_{section}"] for index in range(len(VTUNE_SWEEP))] for section in SECTIONS]
    constant, couplers = model_fit.couplers(VTUNE_SWEEP, curve, ratios)
    loads = [coupler * (1 / np.asarray(ratio) - 1) for coupler, ratio in zip(couplers, ratios)]
    bases, swings, threshold, width, rms = model_fit.section_curves(VTUNE_SWEEP, loads, references)
    parameters["cfixed"] = constant + cinductor
    parameters["threshold"], parameters["width"] = threshold, width
    mid = int(np.argmin(np.abs(VTUNE_SWEEP - TUNE_MID)))
    for index, section in enumerate(SECTIONS):
        parameters[f"cc{section}"] = couplers[index]
        parameters[f"ref{section}"] = references[index]
        parameters[f"swing{section}"] = swings[index]
        parameters[f"coupling{section}"] = ratios[index][mid]

    # static supply paths
    parameters["csupply"] = (tank_capacitance("raised") - tank_capacitance("code0")) / SUPPLY_STEP
    tail_nominal = values["tail_nominal"]
    parameters["isupply"] = (values["tail_raised"] - tail_nominal) / SUPPLY_STEP / tail_nominal

    # gate bias and load to ground from each gate's ripple, then the well's feed and return
    high = ripple[1]
    varactors = []
    for index, section in enumerate(SECTIONS):
        parameters[f"rg{section}"], parameters[f"cp{section}"] = model_fit.gate(
            complex_values(values, f"{high}_{section}"), complex_values(values, f"{high}_tank"),
            complex_values(values, f"{high}_well"), couplers[index], loads[index][mid], RIPPLE_HZ)
        parameters[f"cmin{section}"] = bases[index] - parameters[f"cp{section}"]
        if parameters[f"cmin{section}"] < 0:
            raise ValueError(f"the {section} section's gate load to ground exceeds its constant capacitance")
        varactors.append(loads[index][mid] - parameters[f"cp{section}"])

    # the drawn well network against the well's own ripple, as a check
    well_error = 0.0
    for source, case in zip(SOURCES, ripple):
        measured = complex_values(values, f"{case}_well")
        predicted = model_fit.well_response(parameters["rwell"], parameters["cwell"], source, varactors,
                                            [complex_values(values, f"{case}_{section}") for section in SECTIONS],
                                            RIPPLE_HZ)
        well_error = max(well_error, abs(predicted - measured) / abs(measured))

    # bank off drains: their bias current gives the coupler and corner, the bias step their junctions
    couplers, parameters["taudrain"] = model_fit.series_rc(
        complex_values(values, "bias0_current") - complex_values(values, "bias7_current"), RIPPLE_HZ)
    unit_step = 2 * (tank_capacitance("code7") - tank_capacitance("code0")) / 7
    parameters["gaindrain"] = unit_step / (couplers / 14)
    parameters["cdrain"] = ((tank_capacitance("drain0") - tank_capacitance("code0"))
                            - (tank_capacitance("drain7") - tank_capacitance("code7"))) / VBSW_STEP

    # tail current and amplitude
    parameters["itailbase"], bits = model_fit.tail({code: values[f"tail{code}"] for code in range(16)})
    parameters.update({f"itail{bit}": bits[bit] for bit in range(4)})
    parameters["ifit"] = parameters["itailbase"] + sum(bits[bit] for bit in range(4) if (TAIL_NOMINAL >> bit) & 1)
    raised = parameters["itailbase"] + sum(bits[bit] for bit in range(4) if (TAIL_RAISED >> bit) & 1)
    parameters["lofit"] = model_fit.positive("LO swing at code 0", transistor["vppd"][0]) / 2
    parameters["tankfit"] = model_fit.positive("tank swing at code 0", transistor["tank"][0]) / 2
    parameters["exponent"] = (np.log(model_fit.positive("tank swing at TAIL 12", transistor["raised_tank"])
                                     / model_fit.positive("tank swing at the raised supply", transistor["supply_tank"]))
                              / np.log(raised / parameters["ifit"]))
    parameters["loexponent"] = (np.log(model_fit.positive("LO swing at TAIL 12", transistor["raised_vppd"])
                                       / model_fit.positive("LO swing at the raised supply", transistor["supply_vppd"]))
                                / np.log(raised / parameters["ifit"]))

    # swing against supply at TAIL 8, beyond what the tail current gives
    parameters["asupply"] = ((transistor["supply_tank"] / model_fit.positive("tank swing at code 7", transistor["tank"][7])
                              - 1) / SUPPLY_STEP - parameters["exponent"] * parameters["isupply"])
    parameters["losupply"] = ((transistor["supply_vppd"] / model_fit.positive("LO swing at code 7", transistor["vppd"][7])
                               - 1) / SUPPLY_STEP - parameters["loexponent"] * parameters["isupply"])

    # tank loss by bit weights, which scale the tank's swing against code 0
    losses = np.array([sweeps[code][1] for code in CODES])
    weights, *_ = np.linalg.lstsq(np.column_stack([np.ones(len(CODES)), basis]), losses, rcond=None)
    parameters["gtank"] = float(weights[0])
    parameters.update({f"gbit{bit}": float(weights[bit + 1]) for bit in range(3)})
    if parameters["gtank"] <= 0:
        raise ValueError(f"the tank's loss at code 0 is not positive ({weights!r})")

    # large-signal correction at code 0 only, beyond the varactors' own under the tank's swing
    parameters["clarge"] = 0.0
    parameters["clarge"] = (model_fit.tank_capacitance(inductance, transistor["mhz"][0] * 1e6)
                            - static_capacitance(parameters, 0, parameters["ifit"]))

    # the swing held outside the varactors starts at zero and relaxes as the low section's gates do
    parameters["tauswing"] = parameters["rglow"] * (parameters["cclow"] + loads[0][mid])
    parameters["cswing"] = 0.0
    details = {"rms": rms, "cinductor": cinductor, "curve": curve, "well_error": well_error, "shares": {
        source: max(abs(complex_values(values, f"{case}_{section}") - complex_values(values, f"{case}_well"))
                    for section in SECTIONS) for source, case in zip(SOURCES, ripple)}}
    return parameters, details


def model_card(name, parameters, **extra):
    values = {**parameters, **extra}
    return [f".model {name} vco4488"] + [f"+ {key}={value:.12g}" for key, value in values.items()]


def model_instance(name, model, code, tail=TAIL_NOMINAL, tune="vtune"):
    caps = " ".join("high" if (code >> bit) & 1 else "0" for bit in (2, 1, 0))
    tails = " ".join("high" if (tail >> bit) & 1 else "0" for bit in (3, 2, 1, 0))
    return f"n{name} vdd 0 {tune} {caps} {tails} lop{name} lon{name} {model}"


def model_deck(title, env, lines):
    return "\n".join([title, f".include {env['header']}", *lines, ".end", ""])


def supplies(vdd, ripple=False):
    sine = f" sin({vdd:g} {RIPPLE_V:g} {RIPPLE_HZ:g})" if ripple else ""
    # 1 mOhm in series, because with the supply ideal the codes deck at ff_cold stopped on its
    # first step ("timestep too small", vdd#branch) in one fit of the parameters
    return [f"vdd vdd_s 0 dc {vdd:g}{sine}", "rvdd vdd_s vdd 1m", f"vhigh high_s 0 {vdd:g}", "rhigh high_s high 100"]


def tuning_deck(env, parameters, vdd):
    """Static frequency over VTUNE for every code, at the corner's supply and at a raised one."""
    lines = supplies(vdd) + [f"vtune vtune 0 {TUNE_MID:g}", f"vraised raised 0 {vdd + PUSHING_STEP:g}"]
    lines += model_card("tank", parameters)
    for code in CODES:
        lines.append(model_instance(f"{code}", "tank", code))
        lines.append(model_instance(f"{code}r", "tank", code).replace(" vdd ", " raised ", 1))
    vectors = [f"n{code}#frequency" for code in CODES] + [f"n{code}r#frequency" for code in CODES]
    lines += [
        ".control",
        f"dc vtune {TUNING[0]:g} {TUNING[-1]:g} 0.05",
        "wrdata tuning.txt " + " ".join(vectors),
        ".endc",
    ]
    return model_deck("vco4488 model tuning", env, lines)


def codes_deck(env, parameters, vdd):
    # an ideal source straight on VTUNE stalled the start at ss_hot, so it is driven as in the rig
    lines = supplies(vdd) + [f"vtune vtune_s 0 {TUNE_MID:g}", "rtune vtune_s vtune 100"]
    lines += model_card("tank", parameters)
    for code in CODES:
        lines.append(model_instance(f"{code}", "tank", code))
    lines.append(model_instance("raised", "tank", 7, TAIL_RAISED))
    lines += harness.transient(MODEL_STOP, [f"v(lop{code},lon{code})" for code in CODES] + ["v(lopraised,lonraised)"])
    return model_deck("vco4488 model codes", env, lines)


def spur_deck(env, parameters, vdd, carriers):
    """Every code at every tuning voltage of the sweep and both VTUNE source ends, each instance
    behind its own source resistor, because VTUNE carries the well's ripple current."""
    lines = supplies(vdd, ripple=True)
    lines += [f"vtune{index} vtune{index} 0 {tune:g}" for index, tune in enumerate(SPUR_TUNES)]
    cases, vectors = [], []
    for index, tune in enumerate(SPUR_TUNES):
        for code in CODES:
            for end, source in enumerate(SOURCES):
                name = f"{code}t{index}s{end}"
                lines += model_card(f"tank{name}", parameters, fcarrier=carriers[code, tune])
                lines.append(f"r{name} vtune{index} tune{name} {source:g}")
                lines.append(model_instance(name, f"tank{name}", code, tune=f"tune{name}"))
                cases.append((code, tune, source))
                vectors += [f"n{name}#phase", f"n{name}#envelope"]
    lines += harness.transient(SPUR_STOP, vectors, step=SPUR_STEP)
    return model_deck("vco4488 model supply ripple", env, lines), cases


def worst_spur(spurs):
    """The case of the largest sideband in {case: (dbc, deviation)}."""
    if not spurs:
        raise ValueError("no spur was measured")
    return max(spurs, key=lambda case: spurs[case][0])


def stepped_deck(env, vdd):
    """The trim bench's stepped-code transient at TAIL 8, then a step of the supply and one of the tail
    at code 7, whose windows give the swing against supply and tail current."""
    caps = trim_bench.schedule(CODES, trim_bench.FIRST, trim_bench.CAP_STEP)
    edges = [time for time, _ in caps]
    edges += [edges[-1] + trim_bench.CAP_STEP, edges[-1] + 2 * trim_bench.CAP_STEP]
    tails = [(0.0, TAIL_NOMINAL), (edges[-1], TAIL_RAISED)]
    stop = edges[-1] + trim_bench.CAP_STEP
    body = harness.rig(TUNE_MID, caps, tails, vdd)
    body += harness.transient(stop + trim_bench.TAIL_SETTLE, ["v(lop,lon)", "v(xdut.tp,xdut.tn)"])
    step = f"alter @vdd[pulse] = [ {vdd:g} {vdd + SUPPLY_STEP:g} {edges[-2]:g} {harness.EDGE:g} {harness.EDGE:g} 1 2 ]"
    body.insert(body.index(".control") + 1, step)
    return harness.deck("vco4488 model transistor steps", body, env), edges, stop


def transistor_readings(folder, edges, stop):
    t, lo, tank = measure.read_wrdata(folder / "wave.txt", 2)
    spans = measure.windows(edges, trim_bench.CAP_SETTLE, stop)
    spans[0] = (trim_bench.FIRST - (trim_bench.CAP_STEP - trim_bench.CAP_SETTLE), trim_bench.FIRST)
    mhz = [measure.frequency(t, lo, *span) / 1e6 for span in spans]
    vppd = [measure.peak_to_peak(t, lo, *span) for span in spans]
    swing = [measure.peak_to_peak(t, tank, *span) for span in spans]
    return {"mhz": dict(zip(CODES, mhz)), "vppd": dict(zip(CODES, vppd)), "tank": dict(zip(CODES, swing)),
            "supply_mhz": mhz[-2], "supply_vppd": vppd[-2], "supply_tank": swing[-2],
            "raised_vppd": vppd[-1], "raised_tank": swing[-1]}


def step_deck(env, parameters, vdd):
    """The model at code 7 with the transistor transient's supply step."""
    lines = [f"vdd vdd_s 0 dc {vdd:g} pulse({vdd:g} {vdd + SUPPLY_STEP:g} {STEP_AT:g} {harness.EDGE:g} {harness.EDGE:g} 1 2)",
             "rvdd vdd_s vdd 1m",
             f"vhigh high_s 0 {vdd:g}", "rhigh high_s high 100", f"vtune vtune_s 0 {TUNE_MID:g}", "rtune vtune_s vtune 100"]
    lines += model_card("tank", parameters) + [model_instance("step", "tank", 7)]
    lines += harness.transient(STEP_AT + trim_bench.CAP_STEP, ["nstep#frequency"], step=SPUR_STEP)
    return model_deck("vco4488 model supply step", env, lines)


def step_response(folder):
    """The model's mean frequency in the transistor's window after the supply step, less that before it, in Hz."""
    t, frequency = measure.read_wrdata(folder / "wave.txt", 1)
    before = (t >= STEP_AT - (trim_bench.CAP_STEP - trim_bench.CAP_SETTLE)) & (t < STEP_AT)
    after = (t >= STEP_AT + trim_bench.CAP_SETTLE) & (t <= STEP_AT + trim_bench.CAP_STEP)
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
        raise ValueError("the model's supply step holds too few points in its windows")
    mean = [np.trapezoid(frequency[span], t[span]) / (t[span][-1] - t[span][0]) for span in (before, after)]
    return (mean[1] - mean[0]) * 1e9


def swing_capacitance(parameters, transistor, model_shift):
    """The capacitance per unit of held swing that makes the model's supply step match the transistors'.

    The held swing jumps with the step and decays with tauswing, so its mean over the window is known."""
    measured = (transistor["supply_mhz"] - transistor["mhz"][7]) * 1e6
    jump = ((1 + parameters["isupply"] * SUPPLY_STEP) ** parameters["exponent"]
            * (1 + parameters["asupply"] * SUPPLY_STEP) - 1)
    tau = parameters["tauswing"]
    start, stop = trim_bench.CAP_SETTLE, trim_bench.CAP_STEP
    held = tau * (np.exp(-start / tau) - np.exp(-stop / tau)) / (stop - start)
    frequency = transistor["mhz"][7] * 1e6
    capacitance = model_fit.tank_capacitance(parameters["inductance"], frequency)
    if abs(jump * held) < 1e-9:
        raise ValueError("the supply step does not move the tank's swing")
    return -2 * capacitance * (measured - model_shift) / (frequency * jump * held)


def spur(t, phase, amplitude):
    """Return (worse sideband in dBc, frequency deviation in Hz) of the ripple tone in the excess phase and amplitude."""
    keep = t >= SPUR_START
    t, phase, amplitude = t[keep], phase[keep], amplitude[keep]
    deviation = sideband.tone(t, phase, RIPPLE_HZ)
    modulation = sideband.tone(t, amplitude, RIPPLE_HZ) / np.mean(amplitude)
    upper, lower = sideband.sidebands_dbc(deviation, modulation)
    return max(upper, lower), abs(deviation) * RIPPLE_HZ


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def evaluate(env):
    """Fit the model at the corner, run it, and write the datasheet tables; return what main prints."""
    vdd = env["vdd"]
    folder = env["folder"]

    # block runs and the transistor transient
    transient, edges, stop = stepped_deck(env, vdd)
    feed, back = model_fit.core_well(env["netlist"].read_text())
    folders = harness.simulate_all({"transistor": transient, "blocks": blocks_deck(env), "inductor": inductor_deck(env),
                                    "well": well_deck(env, feed, back)}, env)
    readings = transistor_readings(folders["transistor"], edges, stop)
    transistor = readings["mhz"]

    # fit
    parameters, details = fit(results(folders["blocks"]), results(folders["inductor"]), results(folders["well"]),
                              resonances(folders["blocks"]), readings, vdd)

    # the swing's effect outside the varactors, from the supply step
    step = harness.simulate_all({"model_step": step_deck(env, parameters, vdd)}, env)["model_step"]
    model_shift = step_response(step)
    parameters["cswing"] = swing_capacitance(parameters, readings, model_shift)

    # model runs
    tuning = harness.simulate_all({"model_tuning": tuning_deck(env, parameters, vdd)}, env)["model_tuning"]
    vtunes, *frequencies = measure.read_wrdata(tuning / "tuning.txt", 2 * len(CODES))
    if not np.allclose(vtunes, TUNING, atol=1e-6):
        raise harness.SimulationError(f"the tuning sweep ran at {vtunes!r}")
    mid = int(np.argmin(np.abs(TUNING - TUNE_MID)))
    carriers = {(code, tune): float(np.interp(tune, TUNING, frequencies[code])) * 1e9
                for code in CODES for tune in SPUR_TUNES}
    pushing = max(abs(frequencies[len(CODES) + code][mid] - frequencies[code][mid]) * 1e3 / PUSHING_STEP for code in CODES)
    spur_text, cases = spur_deck(env, parameters, vdd, carriers)
    runs = harness.simulate_all({"model_codes": codes_deck(env, parameters, vdd), "model_spur": spur_text}, env)

    t, *los = measure.read_wrdata(runs["model_codes"] / "wave.txt", len(CODES) + 1)
    model = {code: measure.frequency(t, los[code], *MODEL_WINDOW) / 1e6 for code in CODES}
    model_vppd = [measure.peak_to_peak(t, lo, *MODEL_WINDOW) for lo in (los[0], los[-1])]

    t, *waves = measure.read_wrdata(runs["model_spur"] / "wave.txt", 2 * len(cases))
    spurs = {case: spur(t, waves[2 * index], waves[2 * index + 1]) for index, case in enumerate(cases)}
    worst_code, error = model_fit.worst_error_pct(model, transistor)
    worst = worst_spur(spurs)

    # datasheet tables
    write_csv(folder / "tuning.csv", ["code", "vtune_v", "model_mhz"],
              [[code, f"{vtune:.2f}", f"{frequencies[code][index] * 1e3:.3f}"]
               for code in CODES for index, vtune in enumerate(TUNING)])
    write_csv(folder / "codes.csv", ["code", "transistor_mhz", "model_mhz", "error_pct"],
              [[code, f"{transistor[code]:.3f}", f"{model[code]:.3f}",
                f"{100 * (model[code] - transistor[code]) / transistor[code]:.4f}"] for code in CODES])
    write_csv(folder / "spur.csv", ["code", "vtune_v", "source_ohm", "carrier_mhz", "spur_dbc", "fm_mhz_per_v"],
              [[code, f"{tune:.2f}", f"{source:g}", f"{carriers[code, tune] / 1e6:.3f}", f"{dbc:.3f}",
                f"{deviation / RIPPLE_V / 1e6:.3f}"] for (code, tune, source), (dbc, deviation) in spurs.items()])
    write_csv(folder / "parameters.csv", ["name", "value", "unit"],
              [[name, f"{value:.6g}", UNITS[name]] for name, value in parameters.items()])

    return {"transistor": transistor, "model": model, "model_vppd": model_vppd, "readings": readings,
            "parameters": parameters, "details": details, "spurs": spurs, "worst": worst, "worst_code": worst_code,
            "error": error, "pushing": pushing, "model_shift": model_shift}


def main():
    found = evaluate(harness.environment())
    transistor, model, model_vppd, readings, parameters, details, spurs, worst = (found[key] for key in (
        "transistor", "model", "model_vppd", "readings", "parameters", "details", "spurs", "worst"))
    worst_code, error, pushing, model_shift = (found[key] for key in ("worst_code", "error", "pushing", "model_shift"))

    # results
    for code in CODES:
        report(f"cap{code}_transistor_mhz", transistor[code])
        report(f"cap{code}_model_mhz", model[code])
    for tune in SPUR_TUNES:
        case = worst_spur({key: value for key, value in spurs.items() if key[1] == tune})
        report(f"spur_{tune:.1f}v_dbc".replace(".", "p"), spurs[case][0], 4)
    report("varactor_rms_af", details["rms"] * 1e18, 4)
    report("varactor_share", details["shares"][SOURCES[1]], 4)
    report("varactor_share_vtune0", details["shares"][SOURCES[0]], 4)
    report("well_rt_ohm", parameters["rwell"], 5)
    report("well_ct_pf", parameters["cwell"] * 1e12, 4)
    report("well_ripple_error_pct", 100 * details["well_error"], 3)
    report("ripple_mhz_per_v", spurs[worst][1] / RIPPLE_V / 1e6, 4)
    report("lo_vppd_transistor", readings["vppd"][0], 4)
    report("lo_vppd_model", model_vppd[0], 4)
    report("lo_vppd_tail12_transistor", readings["raised_vppd"], 4)
    report("lo_vppd_tail12_model", model_vppd[1], 4)
    report("tank_vppd_cap0", readings["tank"][0], 4)
    report("tank_vppd_cap7", readings["tank"][7], 4)
    loss7 = parameters["gtank"] + sum(parameters[f"gbit{bit}"] for bit in range(3))
    report("tank_vppd_cap7_model", 2 * parameters["tankfit"] * parameters["gtank"] / loss7, 4)
    report("tank_vppd_tail12", readings["raised_tank"], 4)
    report("tank_am_per_v", (readings["supply_tank"] / readings["tank"][7] - 1) / SUPPLY_STEP, 4)
    report("supply_step_transistor_mhz_per_v", (readings["supply_mhz"] - transistor[7]) / SUPPLY_STEP, 4)
    report("supply_step_varactors_mhz_per_v", model_shift / 1e6 / SUPPLY_STEP, 4)
    report("model_pushing_mhz_per_v", pushing, 4)
    report("spur_code", worst[0])
    report("spur_vtune_v", worst[1], 2)
    report("spur_source_ohm", round(worst[2]))
    report("worst_code", worst_code)
    report("freq_error_pct", error, 4)
    report("spur_dbc", spurs[worst][0], 4)


if __name__ == "__main__":
    harness.run("model", main)
