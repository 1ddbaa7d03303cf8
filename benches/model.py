"""Model bench: the Verilog-A op-amp fitted to the transistors at one corner, and the two compared."""

import csv
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
import model_fit

ROOT = Path.cwd()
OSDI = ROOT / "build/model/tical.osdi"
TOP = ROOT / "cells/tical.spice"
MODEL_TOP = ROOT / "model/tical_model.spice"
CORE = "tical_core"

SWEEP = "dec 20 100k 1g"
NOISE_SWEEP = "dec 20 100k 10meg"
COMPARED = (100e3, 20e6)
# the fit is made at code 0 and checked again in the code-3 feedback network
CHECKED_CODE = 3
BLOCKER = 200e-6
TONE = 1e6
# whole periods of 1, 20 and 39 MHz, as in the tran bench; the aggressor is held off in the
# transients, where it costs three quarters of the run time and moves the product by 0.3 dB at tt
START, STOP = 1e-6, 4e-6
# a trial white density well above the circuit's own, so that the noise gain stands out
UNIT_WHITE = 1e-14
# pair cubic of a square-law pair at 0.1 V overdrive, only a start for scaling
TRIAL_VOV = 0.1

ENVIRONMENT = """.include {root}/benches/supply.inc
.include {root}/benches/mixer.inc
"""

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set numdgt=10
"""


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: the model bench runs under signoff, which sets it")
    return value


def run(folder, deck, text):
    """Write deck into folder and run ngspice on it; any error of ngspice fails the bench."""
    path = folder / deck
    path.write_text(text)
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    bad = [line for line in text.split("\n") if line.lower().startswith(("error", "fatal"))
           or "simulation(s) aborted" in line.lower()]
    if status.returncode != 0 or bad:
        raise BenchError(f"{log}: ngspice failed (exit {status.returncode}){': ' + bad[0] if bad else ''}")


def subcircuit_body(path, name):
    """Ports and element lines of one subcircuit, as measure.spice_lines gives them."""
    path, lines = measure.spice_lines(path)
    body = ports = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt" and words[1:2] == [name]:
            body, ports = [], words[2:]
        elif body is not None and words[0] == ".ends":
            return ports, body
        elif body is not None:
            body.append(line)
    raise BenchError(f"{path}: no subcircuit {name}")


def sensed_top(mapping):
    """The whole circuit of cells/tical.spice at the top level, with 0 V sources on the core's signal pins.

    The core's currents and the voltages at its pins give the op-amp's gain and output impedance with
    exactly the loads that it sees in the circuit.
    """
    ports, body = subcircuit_body(TOP, "tical")
    nets = dict(zip(ports, (mapping.get(port, port) for port in ports)))
    lines, sensed = [], False
    for line in body:
        words = line.split()
        if words[0].startswith("x"):
            nodes, rest = words[1:-1], words[-1:]
        else:
            nodes, rest = words[1:3], words[3:]
        nodes = [nets.get(node, node) for node in nodes]
        if words[0].startswith("x") and rest[0] == CORE:
            for pin in range(4):
                lines.append(f"vsense_core{pin} {nodes[pin]} core{pin} 0")
                nodes[pin] = f"core{pin}"
            sensed = True
        lines.append(" ".join([words[0]] + nodes + rest))
    if not sensed:
        raise BenchError(f"{TOP}: no instance of {CORE} in tical")
    return "\n".join(lines)


def compensation(netlist_path):
    """Instance lines of the Miller capacitor and nulling resistor of the core's first output.

    The capacitor is the MIM capacitor on outp whose other plate meets a poly resistor.
    """
    cells, _ = measure.read_netlists([netlist_path])
    devices = measure.kit_devices(cells, CORE)
    resistors = [d for d in devices if d.model.startswith("res_")]
    for capacitor in (d for d in devices if d.model.startswith("cap_mim") and "outp" in d.nets[:2]):
        plate = capacitor.nets[1] if capacitor.nets[0] == "outp" else capacitor.nets[0]
        touching = [r for r in resistors if plate in r.nets[:2]]
        if len(touching) == 1:
            return capacitor, touching[0]
    raise BenchError(f"{netlist_path}: no MIM capacitor on outp in {CORE} whose other plate meets one poly resistor")


def deck_head(title, header, netlist, extra=""):
    return f"TICAL model bench: {title}\n.include {header}\n.include {netlist}\n{extra}" + \
        ENVIRONMENT.format(root=ROOT)


# transistor runs

def transistor_ac(folder, header, netlist, capacitor, resistor):
    mapping = {"vdd": "vdd_tia", "vss": "vss_chip"}
    text = deck_head("transistor op-amp loaded by the circuit", header, netlist) + f"""
{sensed_top(mapping)}

vsupply supply 0 dc {{vdd}} ac 0
venable enable 0 dc 1
imixer mixn mixp dc 0 ac 0
itest outn outp dc 0 ac 0

* Miller capacitor and nulling resistor alone, at this corner
vcc_probe cc_probe 0 dc 0 ac 1
xcc_probe cc_probe 0 sky130_fd_pr__{capacitor.model} {capacitor.parameters}
vrz_probe rz_probe 0 dc 0.1
xrz_probe rz_probe 0 0 sky130_fd_pr__{resistor.model} {resistor.parameters}

.control
set wr_vecnames
set wr_singlescale
op
print i(vrz_probe) > probe.txt
alter imixer acmag=1
ac {SWEEP}
wrdata t_mixer.dat v(inp,inn) v(outp,outn) vsense_core0#branch vsense_core1#branch vsense_core2#branch vsense_core3#branch vcc_probe#branch
alter imixer acmag=0
alter itest acmag=1
ac {SWEEP}
wrdata t_output.dat v(inp,inn) v(outp,outn) vsense_core0#branch vsense_core1#branch vsense_core2#branch vsense_core3#branch
alter itest acmag=0
alter vsupply acmag=1
ac {SWEEP}
wrdata t_supply.dat v(supply) v(outp,outn)
alterparam code={CHECKED_CODE}
reset
alter imixer acmag=1
ac {SWEEP}
wrdata t_code{CHECKED_CODE}.dat v(inp,inn) v(outp,outn)
.endc
.end
"""
    run(folder, "t_ac.sp", text)


def transistor_noise(folder, header, netlist):
    text = deck_head("transistor noise", header, netlist, f".include {TOP}\n") + f"""
* KLU breaks .noise, so this deck keeps the sparse solver
.option sparse

vsupply supply 0 dc {{vdd}}
venable enable 0 dc 1
imixer mixn mixp dc 0 ac 1
xdut inp inn outp outn vcm iref att0 att1 en vdd_tia vss_chip tical

.control
set wr_vecnames
set wr_singlescale
noise v(outp,outn) imixer {NOISE_SWEEP}
setplot previous
wrdata t_noise.dat inoise_spectrum onoise_spectrum
.endc
.end
"""
    run(folder, "t_noise.sp", text)


def two_tone_sources(level):
    return f"""imixer mixn mixp dc 0 ac 1 sin(0 {{tone}} {TONE:g})
iblocker_a mixn mixp dc 0 sin(0 {{blocker}} 20meg)
iblocker_b mixn mixp dc 0 sin(0 {{blocker}} 39meg)
.param tone=0
.param blocker={level:g}
"""


def transistor_tones(folder, header, netlist):
    text = deck_head("transistor two-tone", header, netlist, f".include {TOP}\n") + f"""
vsupply supply 0 dc {{vdd}}
venable enable 0 dc 1
{two_tone_sources(BLOCKER)}
xdut inp inn outp outn vcm iref att0 att1 en vdd_tia vss_chip tical

* gear, because trapezoidal integration rings point to point on the clock input and the package
.option method=gear

.control
set wr_vecnames
set wr_singlescale
save v(outp) v(outn)
alterparam aggressor=0
reset
tran 1n 4u
wrdata t_tones.dat v(outp,outn)
.endc
.end
"""
    run(folder, "t_tones.sp", text)


# model runs

def model_card(params, overrides=()):
    values = dict(params)
    names = ("cin", "gm1", "gm3", "g3", "c3", "g1", "c1", "cc", "rz", "gm2", "g2", "c2", "kps", "vsupply", "white", "corner")
    lines = [".model tical_amp_fitted tical_amp"]
    for name in names:
        value = f"{{{name}}}" if name in overrides else f"{values[name]:.9g}"
        lines.append(f"+ {name}={value}")
    lines += [f".param {name}={values[name]:.9g}" for name in overrides]
    return "\n".join(lines)


def model_deck(folder, deck, title, header, netlist, params, overrides, control):
    init = folder / ".spiceinit"
    init.write_text(SPICEINIT + f"osdi {OSDI}\n")
    text = deck_head(title, header, netlist, f".include {MODEL_TOP}\n") + f"""
{model_card(params, overrides)}

* KLU breaks .noise, so this deck keeps the sparse solver
.option sparse
.option method=gear

vsupply supply 0 dc {{vdd}} ac 0
venable enable 0 dc 1
{two_tone_sources(0)}
itest outn outp dc 0 ac 0
xdut inp inn outp outn vcm iref att0 att1 en vdd_tia vss_chip tical_model

.control
set wr_vecnames
set wr_singlescale
alterparam aggressor=0
reset
{control}
.endc
.end
"""
    run(folder, deck, text)


MODEL_AC = f"""ac {SWEEP}
wrdata {{prefix}}_mixer.dat v(inp,inn) v(outp,outn)
alter imixer acmag=0
alter itest acmag=1
ac {SWEEP}
wrdata {{prefix}}_output.dat v(inp,inn) v(outp,outn)
alter itest acmag=0
alter vsupply acmag=1
ac {SWEEP}
wrdata {{prefix}}_supply.dat v(supply) v(outp,outn)
alter vsupply acmag=0
alter imixer acmag=1
"""

MODEL_NOISE = f"""noise v(outp,outn) imixer {NOISE_SWEEP}
setplot previous
wrdata {{name}}.dat inoise_spectrum onoise_spectrum
"""

MODEL_TRAN = """tran 0.5n 4u
wrdata {name}.dat v(outp,outn)
"""

MODEL_CODE = f"""alterparam code={CHECKED_CODE}
reset
ac {SWEEP}
wrdata {{name}}.dat v(inp,inn) v(outp,outn)
"""


def read_transistor(folder):
    names = ["frequency", "v(inp,inn)", "v(outp,outn)"] + [f"vsense_core{pin}#branch" for pin in range(4)]
    runs = {}
    for excitation in ("mixer", "output"):
        path = folder / f"t_{excitation}.dat"
        columns = measure.read_table(path, names + (["vcc_probe#branch"] if excitation == "mixer" else []))
        runs[excitation] = columns
        if excitation == "output":
            measure.same_sweep(path, runs["mixer"][0], columns[0])
    return runs


def half_circuit(columns):
    """Half-circuit input, output, delivered output current and input current of one excitation.

    Each sense source runs from the circuit's net to the core's pin, so its current flows into the core.
    """
    freq, vin, vout, in_p, in_n, out_p, out_n = columns[:7]
    return vin / 2, vout / 2, -(out_p - out_n) / 2, (in_p - in_n) / 2


def fundamental(path, frequency):
    time, output = measure.read_table(path, ["time", "v(outp,outn)"])
    return abs(measure.fundamental(time, output, frequency, START, STOP))


def supply_gain(path, freq):
    """Differential output over supply at 1 MHz, from a supply sweep on the frequencies freq."""
    sweep, supply, output = measure.read_table(path, ["frequency", "v(supply)", "v(outp,outn)"])
    measure.same_sweep(path, freq, sweep)
    return measure.at_frequency(sweep, output / supply, 1e6)


def zt_error(freq, transistor, model, band=COMPARED):
    """Largest |Zt| error in dB, of either sign, of the model against the transistors over band."""
    freq = np.asarray(freq, float)
    inside = (freq >= band[0]) & (freq <= band[1])
    if not inside.any():
        raise BenchError(f"no frequency of the sweep lies in {band[0]:g} to {band[1]:g} Hz")
    ratio = np.abs(np.asarray(model)[inside]) / np.abs(np.asarray(transistor)[inside])
    if not np.all(np.isfinite(ratio)) or np.any(ratio <= 0):
        raise BenchError("a transimpedance of the model or the transistors is zero, nan or inf in the compared band")
    return float(np.max(np.abs(20 * np.log10(ratio))))


def response(path, freq):
    """v(outp,outn) of one mixer sweep, on the frequencies freq."""
    sweep, _, output = measure.read_table(path, ["frequency", "v(inp,inn)", "v(outp,outn)"])
    measure.same_sweep(path, freq, sweep)
    return output


def noise_table(path):
    freq, current, output = measure.read_table(path, ["frequency", "inoise_spectrum", "onoise_spectrum"])
    return freq, np.abs(current), np.abs(output)


def compute(folder, header, netlist, vdd):
    capacitor, resistor = compensation(netlist)
    transistor_ac(folder, header, netlist, capacitor, resistor)
    transistor_noise(folder, header, netlist)
    transistor_tones(folder, header, netlist)

    # held values at this corner
    runs = read_transistor(folder)
    freq = runs["mixer"][0]
    cc = abs(measure.at_frequency(freq, runs["mixer"][7], 1e6)) / (2 * math.pi * 1e6)
    rz = 0.1 / abs(measure.read_values(folder / "probe.txt", ["i(vrz_probe)"])[0])

    # open-loop gain and output impedance in the circuit's own loads
    first, second = half_circuit(runs["mixer"]), half_circuit(runs["output"])
    gain, impedance = model_fit.two_port(first[:3], second[:3])
    params, rms = model_fit.fit(freq, gain, impedance, {"cc": cc, "rz": rz})
    measure.note(f"open-loop fit: rms log error {rms:.4f}, cc {cc * 1e12:.3f} pF, rz {rz:.1f} ohm")

    # input admittance, with the small reverse term through the core taken out
    admittance, _ = model_fit.two_port_input((first[0], first[1], first[3]), (second[0], second[1], second[3]))
    band = (freq >= 10e6) & (freq <= 100e6)
    params["cin"] = float(np.median(admittance[band].imag / (2 * math.pi * freq[band])))
    if not params["cin"] > 0:
        raise BenchError(f"input capacitance {params['cin']:g} F from the core's input current is not positive")

    # trial model: unit supply coupling, noise gain and a trial cubic
    params.update(kps=1.0, vsupply=vdd, white=0.0, corner=0.0, gm3=params["gm1"] / (8 * TRIAL_VOV ** 2))
    control = MODEL_AC.format(prefix="trial") + MODEL_NOISE.format(name="trial_quiet") + \
        f"alterparam white={UNIT_WHITE:g}\nreset\n" + MODEL_NOISE.format(name="trial_noisy") + \
        f"alterparam white=0\nalterparam blocker={BLOCKER:g}\nreset\n" + MODEL_TRAN.format(name="trial_tones")
    model_deck(folder, "m_trial.sp", "trial model", header, netlist, params, ("white",), control)

    # supply coupling, as the ratio of the transistors' supply response to the model's at unit coupling
    t_supply = supply_gain(folder / "t_supply.dat", freq)
    trial_supply = supply_gain(folder / "trial_supply.dat", freq)
    params["kps"] = model_fit.scaled_coefficient(1.0, abs(trial_supply), abs(t_supply))

    # input-referred voltage noise, through the model's own noise gain
    t_freq, t_current, t_output = noise_table(folder / "t_noise.dat")
    _, _, quiet = noise_table(folder / "trial_quiet.dat")
    _, _, noisy = noise_table(folder / "trial_noisy.dat")
    gain_squared = (noisy ** 2 - quiet ** 2) / UNIT_WHITE
    amplifier = t_output ** 2 - quiet ** 2
    if np.any(amplifier <= 0):
        raise BenchError("the transistors' output noise is not above that of the feedback network alone at every frequency")
    params["white"], params["corner"] = model_fit.white_and_corner(t_freq, amplifier / gain_squared)

    # cubic, scaled so that the model's two-tone product meets the transistors'
    t_product = fundamental(folder / "t_tones.dat", TONE)
    trial_product = fundamental(folder / "trial_tones.dat", TONE)
    params["gm3"] = model_fit.scaled_coefficient(params["gm3"], trial_product, t_product)

    # fitted model, every figure from its own runs
    control = MODEL_AC.format(prefix="model") + MODEL_NOISE.format(name="model_noise") + \
        f"alterparam blocker={BLOCKER:g}\nreset\n" + MODEL_TRAN.format(name="model_tones") + \
        f"alterparam blocker=0\nalterparam tone={BLOCKER:g}\nreset\n" + MODEL_TRAN.format(name="model_tone") + \
        MODEL_CODE.format(name=f"model_code{CHECKED_CODE}")
    model_deck(folder, "m_fitted.sp", "fitted model", header, netlist, params, (), control)

    t_zt = runs["mixer"][2]
    m_zt = response(folder / "model_mixer.dat", freq)
    t_code = response(folder / f"t_code{CHECKED_CODE}.dat", freq)
    m_code = response(folder / f"model_code{CHECKED_CODE}.dat", freq)

    m_supply = supply_gain(folder / "model_supply.dat", freq)
    m_noise_freq, m_current, _ = noise_table(folder / "model_noise.dat")
    model_tone = fundamental(folder / "model_tone.dat", TONE)
    model_product = fundamental(folder / "model_tones.dat", TONE)
    t_reference = abs(measure.at_frequency(freq, t_zt, TONE)) * BLOCKER

    with open(folder / "zt_compare.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["frequency_hz", "transistor_db", "model_db"])
        for f, t, m in zip(freq, t_zt, m_zt):
            writer.writerow([f"{f:.6g}", f"{measure.db(t):.4f}", f"{measure.db(m):.4f}"])

    model_gain, model_impedance = model_fit.responses(params, freq)
    with open(folder / "open_loop.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["frequency_hz", "transistor_gain_db", "transistor_phase_deg", "model_gain_db", "model_phase_deg",
                         "transistor_zo_ohm", "model_zo_ohm"])
        for row in zip(freq, gain, model_gain, impedance, model_impedance):
            f, tg, mg, tz, mz = row
            writer.writerow([f"{f:.6g}", f"{measure.db(tg):.4f}", f"{math.degrees(np.angle(tg)):.3f}",
                             f"{measure.db(mg):.4f}", f"{math.degrees(np.angle(mg)):.3f}", f"{abs(tz):.5g}", f"{abs(mz):.5g}"])

    poles = model_fit.poles(params)
    figures = {
        "zt_error_db": zt_error(freq, t_zt, m_zt),
        f"zt_error_code{CHECKED_CODE}_db": zt_error(freq, t_code, m_code),
        "im3_dbc": measure.db(model_product / model_tone),
        "im3_transistor_dbc": measure.db(t_product / t_reference),
        "gm1_ms": params["gm1"] * 1e3,
        "gbw_mhz": params["gm1"] / (2 * math.pi * cc) / 1e6,
        "gm3_ma_v3": params["gm3"] * 1e3,
        "gm2_ms": params["gm2"] * 1e3,
        "dc_gain_db": measure.db(gain[0]),
        "pole1_khz": poles[0] / 1e3,
        "pole2_mhz": poles[1] / 1e6,
        "pole3_mhz": poles[2] / 1e6 if len(poles) > 2 else 0.0,
        "noise_model_pa": abs(measure.at_frequency(m_noise_freq, m_current, 1e6)) * 1e12,
        "noise_transistor_pa": abs(measure.at_frequency(t_freq, t_current, 1e6)) * 1e12,
        "psrr_model_db": -measure.db(m_supply),
        "psrr_transistor_db": -measure.db(t_supply),
    }
    (folder / "fit.json").write_text(json.dumps({
        "corner": os.environ.get("SIGNOFF_CORNER"),
        "parameters": params,
        "gm1_s": params["gm1"], "gm3": params["gm3"], "gbw_hz": figures["gbw_mhz"] * 1e6,
        "poles_hz": poles, "open_loop_rms_log_error": rms,
        "figures": figures,
    }, indent=1) + "\n")
    return figures


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        if not OSDI.is_file():
            raise BenchError(f"{OSDI} is missing: make model compiles it")
        (folder / ".spiceinit").write_text(SPICEINIT)
        figures = compute(folder, header, netlist, vdd)
    except (BenchError, measure.MeasureError, model_fit.FitError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
