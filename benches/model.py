#!/usr/bin/env python3
#==============================================================================
# model.py  Block simulations, the real-number model and its check
#==============================================================================
"""Command benches of the real-number model.

Usage: python3 benches/model.py model|mc

Both run the block simulations at the sign-off corner (and sample), write the
model's parameter file and run model/cirf_model.sv in Icarus. The model bench
then simulates the whole circuit's .ac at the model's code and prints
fc_error_pct; the mc bench prints in_spec, 1 when the model's calibrated
cutoff lies within the cutoff row.
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.calibrate import BenchError, common_mode, environment, fill, held_ac, printed, simulate  # noqa: E402
from benches.measure import MeasureError, read_sweep  # noqa: E402
from benches.measure import cutoff, nodes  # noqa: E402

MODEL = ROOT / "benches" / "model"
SOURCES = [ROOT / "model" / "cirf_model.sv", ROOT / "model" / "cirf_blocks.sv", ROOT / "rtl" / "cal_sar.sv"]
INJECTED_A = 1e-9
VSTEP_V = 0.2
WINDOW_S = 400e-9
CUTOFF_MHZ = (0.95, 1.05)
POINTS = {"model": 4, "mc": 2}
SIGNALS = {"rep_rst": 1, "integ": 0, "idle": 0, "swap": 0, "strobe": 0}
EDGE_DELAY_NS = 0.2
EDGE_NS = 0.5
LEAD_NS = 100.0
# Runs of a failed table point: current factor, start for the replica's cell
# side, KLU. Convergence hangs on the start, so the later runs change it.
RETRIES = ((1.0, True, True), (1.0, False, True), (1.0, True, False), (1.04, False, True), (0.96, True, True))
POINT_FAILED = re.compile(r"solution failed|operating point failed|failed!|^\s*Error|timestep too small|"
                          r"no such vector", re.M | re.I)


#------------------------------------------------------------------------------
# Model image and the sequence of one bit
#------------------------------------------------------------------------------
def compile_model(folder):
    image = folder / "cirf_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()}")
    return image


def run_model(image, *arguments):
    done = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?m)^error:|FATAL", log):
        raise BenchError(f"the model failed: {log.strip()[-400:]}")
    return log


def sequence(image, vdd):
    """PWL strings of the replica controls over one bit, and the strobe time."""
    log = run_model(image, "+sequence")
    edges = [(name, float(time), int(value))
             for name, time, value in re.findall(r"(?m)^edge (\w+) ([-0-9.]+) ([01])$", log)]
    if not edges or {name for name, _, _ in edges} != set(SIGNALS):
        raise BenchError("the model printed no full sequence of one bit")
    shift = min(time for _, time, _ in edges) - LEAD_NS
    strobe = [time - shift for name, time, value in edges if name == "strobe" and value == 1]
    if len(strobe) != 1:
        raise BenchError("the sequence has no single strobe")

    sources = {}
    for name, level in SIGNALS.items():
        points = [(0.0, level)]
        for edge, time, value in edges:
            if edge == name:
                start = time - shift + EDGE_DELAY_NS
                points += [(start, points[-1][1]), (start + EDGE_NS, value)]
        sources[name.upper()] = " ".join(f"{t:.2f}n {vdd * v:g}" for t, v in points)
    return sources, strobe[0] + EDGE_DELAY_NS


#------------------------------------------------------------------------------
# Block simulations
#------------------------------------------------------------------------------
def dac(env, folder):
    vdd = float(env["SIGNOFF_VDD"])
    lines = []
    for code in range(64):
        for bit in range(6):
            lines.append(f"alter vcode{bit} dc = {vdd if code >> bit & 1 else 0}")
        lines += ["op", "let current = i(vmeter)", f'echo "dac {code} $&current"', "let vcm_v = v(vcm)",
                  f'echo "vcm {code} $&vcm_v"', "let itune_v = v(itune)", f'echo "itune {code} $&itune_v"',
                  "destroy all"]
    for bit in range(6):
        lines.append(f"alter vcode{bit} dc = 0")
    lines += [f"alter vhalf dc = {vdd}", "op", "let current = i(vmeter)", 'echo "half $&current"']
    values = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "POINTS": "\n".join(lines)}
    log = simulate("dac", fill("dac.sp", values, MODEL), folder)

    currents = [float(x) for x in re.findall(r"(?m)^dac \d+ ([-+0-9.eE]+)$", log)]
    commons = [float(x) for x in re.findall(r"(?m)^vcm \d+ ([-+0-9.eE]+)$", log)]
    if len(currents) != 64 or len(commons) != 64:
        raise BenchError(f"the DAC run printed {len(currents)} codes, not 64")
    lowest = re.search(r"(?m)^itune 0 ([-+0-9.eE]+)$", log)
    half = re.search(r"(?m)^half ([-+0-9.eE]+)$", log)
    if not lowest or not half:
        raise BenchError("the DAC run printed no itune voltage or half-LSB current")
    half = float(half.group(1)) - currents[0]
    if min(currents) <= 0 or half <= 0:
        raise BenchError("the DAC gives no current at some code")
    return currents, half, sum(commons) / len(commons), float(lowest.group(1))


def blocks(env, folder, currents, vcm, vitune, controls, strobe_ns, core):
    """Cell parameters and replica readings at each current of the table.

    A point whose operating point or analysis fails is run again with another
    start or solver, and then at a current a few percent away, since the table
    only needs points across the range.
    """
    netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text()
    if core:
        netlist_text += core.read_text() + (core.parent / "replica_int.sp").read_text()
    start = ".nodeset " + cell_side(netlist_text, vcm) + f" v(itune)={vitune:.6f}"
    values = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "VCM": f"{vcm:.6f}",
              "CURRENT0": f"{currents[0]:.6e}", "CORE": f".include {core}" if core else ""} | controls

    found, table = {}, dict(enumerate(currents))
    for attempt, (nudge, started, klu) in enumerate(RETRIES):
        todo = {point: current * nudge for point, current in table.items() if point not in found}
        run = {"CELL_SIDE": start if started else "* no start for the cell side", "SOLVER": "klu" if klu else ""}
        if not todo:
            break
        lines = []
        for point, current in todo.items():
            lines += [f'echo "point {point} start"',
                      f"alterparam itune = {current:.6e}", "alterparam enable = 1", "reset",
                      "save v(rep_p) v(rep_n) v(refp) v(refn)",
                      f"tran 0.5n {strobe_ns + 10:.1f}n 0 2n",
                      "let reading = v(rep_p) - v(rep_n)", "let reference = v(refp) - v(refn)",
                      f"meas tran reading_v find reading at={strobe_ns:.2f}n",
                      f"meas tran vref_v find reference at={strobe_ns:.2f}n",
                      f'echo "replica {point} $&reading_v $&vref_v"', "destroy all",
                      "alterparam enable = 0", "reset",
                      "save v(n1p) v(n1n) v(n2p) v(n2n) v(outp) v(outn)",
                      "ac dec 20 50k 5meg",
                      f"wrdata nodes_{point}.txt v(n1p)-v(n1n) v(n2p)-v(n2n) v(outp)-v(outn)",
                      "destroy all"]
        deck = fill("blocks.sp", values | run | {"POINTS": "\n".join(lines)}, MODEL)
        log = simulate(f"blocks_{attempt}", deck, folder, check=False)
        for point, segment in re.findall(r"(?ms)^point (\d+) start$(.*?)(?=^point \d+ start$|\Z)", log):
            point = int(point)
            reading = re.search(rf"(?m)^replica {point} ([-+0-9.eE]+) ([-+0-9.eE]+)$", segment)
            if POINT_FAILED.search(segment) or not reading or not (folder / f"nodes_{point}.txt").exists():
                (folder / f"nodes_{point}.txt").unlink(missing_ok=True)
                continue
            sweeps = [read_sweep(folder / f"nodes_{point}.txt", vector=k) for k in range(3)]
            cell = nodes.fit(sweeps[0].freq, *(s.value for s in sweeps), INJECTED_A) | {"current": todo[point]}
            found[point] = (cell, float(reading.group(1)), float(reading.group(2)))
            print(f"point {point}: {todo[point] * 1e6:.4f} uA, run {attempt + 1}")

    missing = sorted(set(table) - set(found))
    if missing:
        raise BenchError(f"no operating point at table points {missing} after {len(RETRIES)} runs each")
    ordered = [found[point] for point in sorted(found)]
    references = [reference for _, _, reference in ordered]
    return [cell for cell, _, _ in ordered], [reading for _, reading, _ in ordered], sum(references) / len(references)


def cell_side(text, vcm):
    """Nodesets of the replica's cell-side nodes, named as the netlist names them."""
    if re.search(r"\bxrep_cell_p\b", text):
        names = ("xcore.xrep_cell_p", "xcore.xrep_cell_n")
    elif re.search(r"\bcell_p\b", text):
        names = ("xcore.xrep.cell_p", "xcore.xrep.cell_n")
    else:
        raise BenchError("the netlist has no replica cell-side node cell_p")
    return " ".join(f"v({name})={vcm:.6f}" for name in names)


def comparator(env, folder):
    body = (ROOT / "benches" / "comparator.sp").read_text().split("\n", 1)[1]
    text = (f"CIRF comparator offset for the model\n.include {env['SIGNOFF_HEADER']}\n"
            f".include {env['SIGNOFF_NETLIST']}\n{body}")
    log = simulate("comparator", text, folder)
    return -printed(log, "offset_mv") * 1e-3


#------------------------------------------------------------------------------
# Parameter file
#------------------------------------------------------------------------------
def parameters(env, folder, points, core=None):
    image = compile_model(folder)
    vdd = float(env["SIGNOFF_VDD"])
    controls, strobe_ns = sequence(image, vdd)

    dac_currents, half, vcm, vitune = dac(env, folder)
    low, high = min(dac_currents) * 0.97, (max(dac_currents) + half) * 1.03
    currents = [low * (high / low) ** (k / (points - 1)) for k in range(points)]
    cells, readings, vref = blocks(env, folder, currents, vcm, vitune, controls, strobe_ns, core)
    offset = comparator(env, folder)

    lines = [f"# CIRF model parameters, written by benches/model.py from block simulations",
             f"corner {env['SIGNOFF_CORNER']}", f"vref {vref:.6e}", f"vstep {VSTEP_V:.6e}",
             f"window {WINDOW_S:.6e}", f"comparator_offset {offset:.6e}",
             "# the chopped reading already holds what is left of the replica's offset",
             "replica_offset 0", f"half {half:.6e}"]
    lines += [f"dac {code} {current:.6e}" for code, current in enumerate(dac_currents)]
    lines.append("# cell itune_a gm_s pole_hz c1_f c2_f c3_f g1_s g2_s g3_s")
    lines += [f"cell {c['current']:.6e} {c['gm']:.6e} {c['pole_hz']:.6e} {c['c1']:.6e} {c['c2']:.6e} "
              f"{c['c3']:.6e} {c['g1']:.6e} {c['g2']:.6e} {c['g3']:.6e}" for c in cells]
    lines.append("# replica itune_a reading_v")
    lines += [f"replica {current:.6e} {reading:.6e}" for current, reading in zip(currents, readings)]
    path = folder / "model_parameters.txt"
    path.write_text("\n".join(lines) + "\n")

    for c in cells:
        print(f"cell at {c['current'] * 1e6:.3f} uA: gm {c['gm'] * 1e6:.3f} uS, pole {c['pole_hz'] / 1e6:.1f} MHz, "
              f"C {c['c1'] * 1e12:.3f} {c['c2'] * 1e12:.3f} {c['c3'] * 1e12:.3f} pF, "
              f"G {c['g1'] * 1e6:.3f} {c['g2'] * 1e6:.3f} {c['g3'] * 1e6:.3f} uS")
    return image, path


def model_run(image, params, folder):
    log = run_model(image, f"+params={params}", f"+sweep={folder / 'model_sweep.txt'}")
    results = {name: printed(log, name) for name in
               ("code", "cal_cycles", "itune_ua", "fc_mhz", "fc_reset_mhz", "fc_lowest_mhz", "fc_highest_mhz")}
    code = results["code"]
    if code != int(code) or not 0 <= code <= 63:
        raise BenchError(f"the model ends at code {code}")
    return results


#------------------------------------------------------------------------------
# Benches
#------------------------------------------------------------------------------
def bench_model(env, folder):
    image, params = parameters(env, folder, POINTS["model"])
    results = model_run(image, params, folder)
    code = int(results["code"])

    _, log = held_ac(env, folder, code)
    transistors = cutoff.cutoff_hz(read_sweep(folder / "held_ac.txt")) / 1e6
    print(f"cm_error_mv = {common_mode(log, 'ac'):.3f}")

    for name in ("fc_reset_mhz", "fc_lowest_mhz", "fc_highest_mhz", "cal_cycles", "itune_ua"):
        print(f"{name} = {results[name]:.5f}")
    print(f"code = {code}")
    print(f"fc_mhz = {results['fc_mhz']:.5f}")
    print(f"fc_transistors_mhz = {transistors:.5f}")
    print(f"fc_error_pct = {100 * (results['fc_mhz'] / transistors - 1):.4f}")


def bench_mc(env, folder):
    # The yield row is judged on the schematic blocks, so the core is taken
    # from its schematic here while every other bench simulates it extracted.
    image, params = parameters(env, folder, POINTS["mc"], core=ROOT / "netlist" / "cirf_core.sp")
    results = model_run(image, params, folder)
    inside = CUTOFF_MHZ[0] <= results["fc_mhz"] <= CUTOFF_MHZ[1]
    print(f"code = {int(results['code'])}")
    print(f"fc_mhz = {results['fc_mhz']:.5f}")
    print(f"in_spec = {int(inside)}")


BENCHES = {"model": bench_model, "mc": bench_mc}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: {argv[0]} {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        env = environment(extra=("SIGNOFF_CORNER",))
        BENCHES[argv[1]](env, Path(env["SIGNOFF_DIR"]))
    except (BenchError, MeasureError, ValueError, OSError, AttributeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
