"""Chain noise figure with the LO off; writes doc/chain_noise.md."""

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from crossings import (WORK, circuit_state, code_settings, command_of, commit_of, figures_in, finish,  # noqa: E402
                       generated_header, minutes, netlist_of, run_signoff, scratch_config, trim_figures)
from noise_post import F_RF, GAIN_TOLERANCE, SOURCE_OHM  # noqa: E402
from rfmeas import find_plot, read_raw  # noqa: E402
from rfmeas.noise import BOLTZMANN, noise_density_v2, noise_figure_db  # noqa: E402
from startup_post import (CAP_CELLS, MOS_CELLS, RESISTOR_CELLS, TOP_CELL, TOP_PATH, deck_params,  # noqa: E402
                          instance_nodes, read_subcircuits, spice_number)

LOCKED = ("tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_bcs")
# parallel ngspice runs
RUNS = 2
T0 = 290.0
F_IF = 700e6
F_IMAGE = F_RF - 2 * F_IF
SIDEBANDS = 2
EXTERNAL_OHM = 1000.0
# load resistor noise check
LOAD_NOISE_TOLERANCE = 0.05
GATES = ("v(xdut.xmix.gm_p)", "v(xdut.xmix.gm_n)")
TAILS = ("v(xdut.xmix.tail_p)", "v(xdut.xmix.tail_n)")
TANK = ("v(xdut.tank_p)", "v(xdut.tank_n)")
IF_NODES = ("v(if_p)", "v(if_n)")
LOADS = ("onoise_n.xdut.xload.xrl_p.nr1", "onoise_n.xdut.xload.xrl_n.nr1")
EXTERNAL = "onoise_rif"
# IF noise device totals
IF_SOURCES = ("onoise_n.xdut.xload.xms_p.nsg13_lv_pmos", "onoise_n.xdut.xload.xms_n.nsg13_lv_pmos")
LOAD_INSTANCE = "xload"
BIAS_INSTANCE = "xbias"


def loop_vectors(cells=None):
    """Noise vectors of the IF loop: every noisy device of the IF load but its resistors and sources
    to the IF, and the bias legs that drive the IF load's own pins."""
    cells = cells or read_subcircuits()
    top_ports, top = cells[TOP_CELL]
    instances = {words[0]: words for words in top}
    for name in (LOAD_INSTANCE, BIAS_INSTANCE):
        if name not in instances:
            raise ValueError(f"{TOP_CELL} has no instance {name}")
    load_nodes, load_cell = instance_nodes(instances[LOAD_INSTANCE])
    bias_nodes, bias_cell = instance_nodes(instances[BIAS_INSTANCE])
    bias_ports = dict(zip(cells[bias_cell][0], bias_nodes))
    shared = set(load_nodes) - set(top_ports)

    vectors = []
    for words in cells[load_cell][1]:
        nodes, child = instance_nodes(words)
        here = f"onoise_n.{TOP_PATH}.{LOAD_INSTANCE}.{words[0]}"
        if child in MOS_CELLS:
            vector = f"{here}.{MOS_CELLS[child]}"
        elif child in RESISTOR_CELLS:
            vector = f"{here}.nr1"
        elif child in CAP_CELLS:
            continue
        else:
            raise ValueError(f"{words[0]} of the IF load is a {child}, whose noise this script cannot read")
        if vector not in IF_SOURCES and vector not in LOADS:
            vectors.append(vector)
    for words in cells[bias_cell][1]:
        nodes, child = instance_nodes(words)
        drain = bias_ports.get(nodes[0])
        if child in MOS_CELLS and nodes[0] in bias_ports and drain in shared:
            vectors.append(f"onoise_n.{TOP_PATH}.{BIAS_INSTANCE}.{words[0]}.{MOS_CELLS[child]}")
    if not vectors:
        raise ValueError("the IF load holds no loop device")
    return tuple(vectors)


LOOP = loop_vectors()
PARTS_TOLERANCE = 0.01


# arithmetic

def source_density():
    """4kT0R of the 100 Ohm source, in V^2/Hz at the EMF."""
    return 4 * BOLTZMANN * T0 * SOURCE_OHM


def checked(value, what):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{what} is {value}")
    if value < 0:
        raise ValueError(f"{what} is negative ({value:.4g})")
    return value


def referred(output_v2, gain):
    """An output noise density referred to the source EMF through the gain from it."""
    gain = abs(complex(gain))
    if not (math.isfinite(gain) and gain > 0):
        raise ValueError(f"gain from the EMF is {gain}")
    return checked(output_v2, "output noise density") / gain ** 2


def share(density_v2):
    """Added noise factor of an EMF-referred density."""
    return checked(density_v2, "noise density") / source_density()


def mixer_density(tail_input_v2, gate_input_v2, sidebands=SIDEBANDS):
    """What the mixer adds at the tails, referred to the EMF and counted once per sideband."""
    added = checked(tail_input_v2, "noise at the tails") - checked(gate_input_v2, "noise at the gates")
    if added < 0:
        raise ValueError("the tails hold less EMF-referred noise than the gates")
    return sidebands * added


def kelvin(temp_c):
    temp = float(temp_c) + 273.15
    if not (math.isfinite(temp) and temp > 0):
        raise ValueError(f"temperature of {temp_c} C")
    return temp


def load_density_at_if(side_ohm, if_ohm, temp_c):
    """Differential IF noise of a resistor from each IF node to AC ground.

    Each side's 4kT/R current is half differential, and if_ohm is the IF voltage over a
    current pushed into if_p and drawn from if_n.
    """
    if not side_ohm > 0:
        raise ValueError(f"load resistance of {side_ohm} Ohm")
    current_v2 = 4 * BOLTZMANN * kelvin(temp_c) / side_ohm
    return 2 * (current_v2 / 4) * checked(if_ohm, "IF impedance") ** 2


def external_density_at_if(ohm, if_ohm, temp_c):
    """Differential IF noise of a resistor across the IF."""
    if not ohm > 0:
        raise ValueError(f"external resistance of {ohm} Ohm")
    return 4 * BOLTZMANN * kelvin(temp_c) / ohm * checked(if_ohm, "IF impedance") ** 2


def emf_conversion_gain(gain_db):
    """Linear gain from the whole EMF to the IF; the chain figure is over half the EMF."""
    gain_db = float(gain_db)
    if not math.isfinite(gain_db):
        raise ValueError(f"conversion gain of {gain_db} dB")
    return 0.5 * 10 ** (gain_db / 20)


def chain_nf_db(densities_v2):
    """NF of a chain whose EMF-referred densities add, against the 290 K source."""
    total = sum(checked(density, "noise density") for density in densities_v2)
    return float(noise_figure_db(total, SOURCE_OHM, T0))


# post of one run

def spectrum(folder, name, freq):
    plot = find_plot(read_raw(folder / f"{name}.raw"), "Noise Spectral")
    if len(plot.scale) != 1 or abs(plot.scale[0] - freq) > 1.0:
        raise ValueError(f"{name}.raw is not the single point at {freq:g} Hz")
    return plot


def density(plot, name):
    return checked(noise_density_v2(plot, name)[0], f"{name} of {plot.source}")


def device_density(plot, device):
    """A device's total output density, checked against the sum of its listed parts.

    The parts carry the total's unit, but their type names the noise source (thermal, 1/f), so
    they are squared by the total's type.
    """
    total = density(plot, device)
    squared = plot.vector_type(device).lower() == "voltage-density"
    parts = [name for name in plot.variables if name.lower().startswith(f"{device.lower()}_")]
    if parts:
        values = [float(np.real(plot.vector(name))[0]) for name in parts]
        summed = sum(value ** 2 if squared else checked(value, f"{device} part") for value in values)
        if not abs(summed - total) <= PARTS_TOLERANCE * total:
            raise ValueError(f"{plot.source}: the parts of {device} add up to {summed:.4g} V^2/Hz, "
                             f"its total is {total:.4g}")
    return total


def devices_density(plot, devices):
    return sum(device_density(plot, device) for device in devices)


def differential(folder, name, freq, nodes):
    plot = find_plot(read_raw(folder / f"{name}.raw"), "AC")
    if len(plot.scale) != 1 or abs(plot.scale[0] - freq) > 1.0:
        raise ValueError(f"{name}.raw is not the single point at {freq:g} Hz")
    return complex(plot.vector(nodes[0])[0] - plot.vector(nodes[1])[0])


def output_and_input(folder, name, freq, gain):
    """Output and EMF-referred densities, once the noise run's own gain agrees with the AC run's."""
    plot = spectrum(folder, name, freq)
    output, inside = density(plot, "onoise_spectrum"), density(plot, "inoise_spectrum")
    if not inside > 0:
        raise ValueError(f"{name}: input-referred noise is zero")
    error = abs(math.sqrt(output / inside) / abs(gain) - 1)
    if not error <= GAIN_TOLERANCE:
        raise ValueError(f"{name}: gain from the EMF differs by {error:.2%} between the noise and AC runs")
    return output, inside


def post(folder):
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    params = deck_params(folder / "run.sp")
    code = sum(int(spice_number(params[f"c{bit}"])) << bit for bit in range(4))
    logged = figures_in(folder)
    sides = [logged.get(name) for name in ("load_p_ohm", "load_n_ohm")]
    if None in sides:
        raise ValueError("run.log holds no load resistance")
    load_ohm = 0.5 * sum(checked(side, "load resistance") for side in sides)

    # signal band
    tank_gain = differential(folder, "chain_noise_ac", F_RF, TANK)
    gate_gain = differential(folder, "chain_noise_ac", F_RF, GATES)
    tail_gain = differential(folder, "chain_noise_ac", F_RF, TAILS)
    _, tank_input = output_and_input(folder, "chain_noise_tank", F_RF, tank_gain)
    _, gate_input = output_and_input(folder, "chain_noise_gate", F_RF, gate_gain)
    _, tail_input = output_and_input(folder, "chain_noise_tail", F_RF, tail_gain)

    # image band
    # The image band is referred to the EMF through the signal band's gain to the tails.
    gate_image_gain = differential(folder, "chain_noise_ac_image", F_IMAGE, GATES)
    tail_image_gain = differential(folder, "chain_noise_ac_image", F_IMAGE, TAILS)
    gate_image, _ = output_and_input(folder, "chain_noise_gate_image", F_IMAGE, gate_image_gain)
    tail_image, _ = output_and_input(folder, "chain_noise_tail_image", F_IMAGE, tail_image_gain)
    through = abs(tail_image_gain / gate_image_gain) ** 2
    upstream_image = referred((gate_image + source_density() * abs(gate_image_gain) ** 2) * through, tail_gain)
    mixer_image = referred(tail_image - gate_image * through, tail_gain)

    # IF
    if_ohm = abs(differential(folder, "chain_noise_if_ac", F_IF, IF_NODES))
    plot = spectrum(folder, "chain_noise_if", F_IF)
    if_total = density(plot, "onoise_spectrum")
    loads_simulated = sum(density(plot, name) for name in LOADS)
    external_simulated = density(plot, EXTERNAL)
    sources_simulated = devices_density(plot, IF_SOURCES)
    loop_simulated = devices_density(plot, LOOP)
    load_if = load_density_at_if(load_ohm, if_ohm, temp_c)

    print(f"code = {code}")
    print(f"lna_nf_db = {float(noise_figure_db(tank_input, SOURCE_OHM, T0)):.4f}")
    print(f"gate_nf_db = {float(noise_figure_db(gate_input, SOURCE_OHM, T0)):.4f}")
    print(f"gate_input_v2 = {gate_input:.6e}")
    print(f"tail_input_v2 = {tail_input:.6e}")
    print(f"mixer_image_v2 = {mixer_image:.6e}")
    print(f"upstream_image_v2 = {upstream_image:.6e}")
    print(f"load_ohm = {load_ohm:.3f}")
    print(f"if_ohm = {if_ohm:.3f}")
    print(f"load_if_v2 = {load_if:.6e}")
    print(f"external_if_v2 = {external_density_at_if(EXTERNAL_OHM, if_ohm, temp_c):.6e}")
    print(f"load_noise_ratio = {loads_simulated / load_if:.4f}")
    print(f"sources_if_v2 = {sources_simulated:.6e}")
    print(f"loop_if_v2 = {loop_simulated:.6e}")
    rest = if_total - loads_simulated - external_simulated - sources_simulated - loop_simulated
    print(f"if_rest_v2 = {rest:.6e}")


def loop_names():
    return ", ".join(name.split(".")[3] for name in LOOP if name.split(".")[2] == BIAS_INSTANCE)


# driver

def noise_run(config, case, code, step, schematic):
    at = code_settings(code, step)
    out = WORK / "chain_noise" / case
    printout, _ = run_signoff(config, ["chain_noise"], out, corners=[case], at=at, jobs=1, quiet=True,
                              schematic=schematic)
    folders = sorted((out / "spec" / "chain_noise").glob(f"{case}*"))
    if len(folders) != 1:
        return {}, printout
    return figures_in(folders[0]), printout


POST_FIGURES = ("code", "lna_nf_db", "gate_nf_db", "gate_input_v2", "tail_input_v2", "mixer_image_v2",
                "upstream_image_v2", "load_ohm", "if_ohm", "load_if_v2", "external_if_v2",
                "load_noise_ratio", "sources_if_v2", "loop_if_v2", "if_rest_v2")


def estimate(case, trim, figures):
    """Shares and noise figures of one corner, or the reason they are missing."""
    result = {"case": case, "notes": []}
    if "code" not in trim or "gain_db" not in trim:
        result["notes"].append("the trim bench gave no code or gain")
        return result
    result.update(code=int(trim["code"]), gain=trim["gain_db"])
    missing = [name for name in POST_FIGURES if name not in figures]
    if missing:
        result["notes"].append(f"the noise run gave no {', '.join(missing)}")
        return result
    if int(figures["code"]) != result["code"]:
        result["notes"].append(f"the noise run used code {int(figures['code'])}")
        return result

    try:
        conversion = emf_conversion_gain(trim["gain_db"])
        gates = figures["gate_input_v2"]
        mixer = mixer_density(figures["tail_input_v2"], gates)
        load = referred(figures["load_if_v2"], conversion)
        sources = referred(figures["sources_if_v2"], conversion)
        loop = referred(figures["loop_if_v2"], conversion)
        image = checked(figures["upstream_image_v2"], "image band noise")
        result.update(
            lna_nf=figures["lna_nf_db"], gate_nf=figures["gate_nf_db"],
            mixer=share(mixer), load=share(load), sources=share(sources), loop=share(loop), image=share(image),
            chain_nf=chain_nf_db([gates, mixer, load, sources, loop]),
            chain_image_nf=chain_nf_db([gates, mixer, load, sources, loop, image]),
            mixer_signal=share(mixer / SIDEBANDS), mixer_image=share(figures["mixer_image_v2"]),
            external=share(referred(figures["external_if_v2"], conversion)),
            if_rest=share(referred(figures["if_rest_v2"], conversion)),
            load_ohm=figures["load_ohm"], ratio=figures["load_noise_ratio"])
    except ValueError as error:
        result["notes"].append(str(error))
        return result
    if abs(result["ratio"] - 1) > LOAD_NOISE_TOLERANCE:
        result["notes"].append(f"the load's noise in .noise is {result['ratio']:.3f} of 4kT/R")
    return result


def cell(result, key, form):
    return form.format(result[key]) if key in result else "not measured"


def table(header, rows):
    return "| " + " | ".join(header) + " |\n|" + "---|" * len(header) + "\n" + "\n".join(rows) + "\n"


def main():
    if sys.argv[1:2] == ["--post"]:
        try:
            post(Path(os.environ["SIGNOFF_DIR"]))
        except (KeyError, ValueError, OSError) as error:
            sys.exit(f"chain_noise post failed: {error}")
        return

    work = WORK / "chain_noise"
    state, commit = circuit_state(), commit_of()
    config = scratch_config(work / "chain_noise.toml", bench="chain_noise")
    schematic = "--schematic" in sys.argv[1:]
    trims, netlist, trim_seconds = trim_figures(config, WORK / "chain_noise" / "trim", LOCKED,
                                                schematic=schematic, jobs=RUNS, quiet=True)

    start = time.monotonic()
    cases = [case for case in LOCKED if "code" in trims[case] and "trim" in trims[case]]
    with ThreadPoolExecutor(RUNS) as pool:
        futures = {case: pool.submit(noise_run, config, case, int(trims[case]["code"]),
                                     int(trims[case]["trim"]), schematic)
                   for case in cases}
    runs = {case: future.result() for case, future in futures.items()}
    noise_seconds = time.monotonic() - start
    for case, (_, printout) in runs.items():
        if netlist_of(printout) != netlist:
            raise RuntimeError(f"the noise run at {case} simulated {netlist_of(printout)}, the trim runs {netlist}")

    results = [estimate(case, trims[case], runs.get(case, ({}, ""))[0]) for case in LOCKED]
    main_rows, check_rows = [], []
    for result in results:
        main_rows.append("| " + " | ".join([
            result["case"], cell(result, "code", "{}"), cell(result, "gain", "{:.2f}"),
            cell(result, "lna_nf", "{:.2f}"), cell(result, "gate_nf", "{:.2f}"), cell(result, "mixer", "{:.3f}"),
            cell(result, "load", "{:.3f}"), cell(result, "sources", "{:.3f}"), cell(result, "loop", "{:.4f}"),
            cell(result, "chain_nf", "{:.2f}"), cell(result, "image", "{:.3f}"),
            cell(result, "chain_image_nf", "{:.2f}"), "; ".join(result["notes"]) or "none"]) + " |")
        check_rows.append("| " + " | ".join([
            result["case"], cell(result, "mixer_signal", "{:.3f}"), cell(result, "mixer_image", "{:.3f}"),
            cell(result, "external", "{:.3f}"), cell(result, "if_rest", "{:.3f}"), cell(result, "load_ohm", "{:.1f}"),
            cell(result, "ratio", "{:.3f}")]) + " |")
        print(main_rows[-1])
        if "sources" in result:
            print(f"{result['case']}: IF sources {result['sources']:.4f}, IF loop {result['loop']:.4f} "
                  f"of added noise factor")

    text = generated_header("Chain noise figure, estimated with the LO off", command_of("make chain-noise"),
                            netlist, commit)
    text += (
        f"\nngspice has no periodic noise analysis, so the single-sideband noise figure of the whole chain, "
        f"from the 100 Ohm source to the IF, is estimated here from .noise runs with the LO port terminated "
        f"and no tone, so the quad sits at its DC bias. It is an estimate and not a simulation of the switching "
        f"mixer. The deck sweeps/chain_noise.sp ran at each locked corner with the tank code and trim step that the trim "
        f"bench picked there. The trim runs took {minutes(trim_seconds)} and the noise runs "
        f"{minutes(noise_seconds)}, with {RUNS} ngspice runs at a time.\n\n"
        f"We refer every noise density to the source EMF at {F_RF / 1e9:g} GHz and add them, as Friis does, "
        f"against 4kT0R of the source at T0 = {T0:g} K. The source resistors are noiseless in the deck, as in "
        f"the noise bench, and every figure is referred to the same 290 K source. The terms are these:\n\n"
        f"- Ahead of the gates. The input-referred noise of the run with its output across the transconductor "
        f"gates (v(xdut.xmix.gm_p) - v(xdut.xmix.gm_n)), which holds the LNA, tank, buffer, coupling and gate "
        f"bias. It gives the NF to the gates.\n"
        f"- Mixer RF side. The input-referred noise across the tails (v(xdut.xmix.tail_p) - "
        f"v(xdut.xmix.tail_n)) less that at the gates, which is what the transconductor, the bleed sources "
        f"and the quad add at the tails. We double it on the assumption that this broadband noise reaches the "
        f"IF from the image band at {F_IMAGE / 1e9:g} GHz (LO - IF) as it does from the signal band. Folding "
        f"from the LO harmonics is left out.\n"
        f"- IF load. A 4kT/R current per side at the corner's temperature, with R the resistance of each rsil "
        f"load at the operating point (its voltage over its current), into the differential impedance at the "
        f"IF. That impedance comes from an AC run with a test current across the IF, with the 1 kOhm || 200 fF "
        f"load and the quad in place. It is referred to the source through the conversion gain that the trim "
        f"bench measured with the LO on at the same corner and code (the Gain column, over half the EMF as "
        f"in the chain bench).\n"
        f"- IF sources and IF loop. The IF load's PMOS sources (xload.xms_p and xms_n) and the common-mode "
        f"loop (every other device of the IF load, that is the error amplifier, the sense resistors and the "
        f"reference resistor, and the bias legs that drive the IF load's pins, {loop_names()}) are read from the "
        f"contribution of each device to the differential IF noise in the same .noise run, referred to the "
        f"source through the same conversion gain. These are IF-side densities at {F_IF / 1e6:g} MHz with "
        f"the LO off. Both sit at the IF nodes or drive them through the sources' gate, so the quad's "
        f"switching should leave them nearly as they are.\n\n"
        f"The shares are added noise factors, so the chain's noise factor is 1 plus the share ahead of the "
        f"gates plus the other four. LNA NF is the noise bench's figure (input-referred noise at the tank), "
        f"here at the trimmed code.\n\n")
    text += table(["Corner", "Code", "Gain (dB)", "LNA NF (dB)", "NF to the gates (dB)",
                   "Mixer RF side, both sidebands", "IF load", "IF sources", "IF loop", "Chain NF (dB)",
                   "Image band ahead of the tails", "Chain NF with the image band (dB)", "Notes"], main_rows)
    text += (
        f"\nThe image band ahead of the tails is the noise of the source, the LNA and the buffer at "
        f"{F_IMAGE / 1e9:g} GHz that the tank lets through to the tails, referred to the EMF through the "
        f"{F_RF / 1e9:g} GHz gain to the tails. It assumes that the quad converts tail voltage from both "
        f"sidebands alike, and a single-sideband figure must count it. The last NF column adds it.\n\n"
        f"The second table holds the checks and the terms outside the sum. The two mixer columns compare its "
        f"RF-side share in the signal band with the one measured at {F_IMAGE / 1e9:g} GHz in the same way as "
        f"the image band, which tests the doubling. The 1 kOhm external load stands for the next stage's "
        f"input, and its noise belongs to that stage's noise figure rather than to this one. The rest of the IF "
        f"noise is the differential noise at {F_IF / 1e6:g} MHz from everything other than the loads, the IF "
        f"sources and the loop, with "
        f"the LO off. At tt all of it comes from the mixer core's devices, and with the pairs balanced that "
        f"is the quad's own noise. The LO passes the balanced state only briefly, so the term with the LO on "
        f"should be smaller. Load R is the IF "
        f"load at the operating point, and the last column is the loads' noise in .noise over 4kT/R, which "
        f"must lie within {LOAD_NOISE_TOLERANCE:.0%} of 1 because the rppd resistors ahead of the gates use the same resistor "
        f"model (r3_cmc) as these rsil loads.\n\n")
    text += table(["Corner", "Mixer RF side, signal band", "Mixer RF side, image band", "1 kOhm load",
                   "Rest of the IF noise, LO off", "Load R (Ohm)", "Load noise over 4kT/R"], check_rows)
    text += (
        "\nThe estimate leaves out the switching itself: the quad's noise at the IF while it commutates, "
        "noise folded from the LO harmonics, the LO path's own noise and the flicker noise at the IF. Each "
        "noise run's gain from the EMF agrees with the AC run within "
        f"{GAIN_TOLERANCE:.0%}, or the corner is not measured.\n")
    unmeasured = any("not measured" in row for row in main_rows + check_rows)
    flagged = any(result["notes"] for result in results)
    finish("chain_noise", text, state, "some corners could not be estimated" if unmeasured or flagged else None)


if __name__ == "__main__":
    main()
