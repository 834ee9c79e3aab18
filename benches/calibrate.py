#!/usr/bin/env python3
#==============================================================================
# calibrate.py  Command benches that calibrate the whole circuit first
#==============================================================================
"""Calibrate at the sign-off corner, then measure the circuit at the code found.

Usage: python3 benches/calibrate.py calibrated|short

calibrated runs the whole circuit from the supply ramp through reset, the
search and two tones, then holds the code found for the .ac, .noise and a
200 kHz tone. short stops the calibration once done is high and runs the
same held analyses. The sign-off command sets SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD. Every figure is printed as
'name = number'; any failed simulation or missing result ends the run with a
non-zero exit code.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.measure import MeasureError, read_sweep, read_transient  # noqa: E402
from benches.measure import common, cutoff, tone  # noqa: E402

HELD = ROOT / "benches" / "held"
COSIM = "$ROOT/build/rtl/cal_sar_cosim.vvp"
NOISE = """noise v(outp,outn) vdiff dec 40 10k 1meg
setplot noise2
let noise_uvrms = inoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
"""
# tones start at 13.5 us, after done at about 12.9 us; one 100 kHz period
TONE_V = 0.04
TONE_WINDOW = (15.5e-6, 25.5e-6)
FULL_STOP = "25.5u"
SHORT_STOP = "16u"
TONES = """meas tran idd_avg AVG i(vsup) FROM=15.5u TO=25.5u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
wrdata calibration_tones.txt v(outp)-v(outn) v(tone)
"""
# nets of cirf_analog that the held tone starts from
START_NETS = ("vcm", "outp", "outn", "xanalog.n1p", "xanalog.n1n", "xanalog.n2p", "xanalog.n2n",
              "xanalog.mid", "xanalog.rep_p", "xanalog.rep_n", "xanalog.itune", "xanalog.vbp",
              "xanalog.ra_p", "xanalog.ra_n", "xanalog.rb_p", "xanalog.rb_n")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open|no such vector|failed!", re.M)


class BenchError(RuntimeError):
    pass


#------------------------------------------------------------------------------
# Deck handling
#------------------------------------------------------------------------------
def environment(extra=()):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", *extra)
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (run through the sign-off command)")
    return {name: os.environ[name] for name in names}


def fill(template, values, folder=HELD):
    text = (folder / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if left := re.findall(r"@[A-Z0-9_]+@", text):
        raise BenchError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


def simulate(name, text, folder, check=True):
    """One ngspice run. With check off, only a non-zero exit fails, and the
    caller reads failures of single analyses from the log."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or (check and ERROR.search(log)):
        found = ERROR.search(log) if check else None
        raise BenchError(f"ngspice failed in {name}: {found.group(0) if found else 'exit ' + str(done.returncode)}")
    return log


def printed(log, name):
    match = re.search(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise BenchError(f"no value of {name} in the log")
    return float(match.group(1))


def cosim_top(folder):
    """The co-simulation top with the logic's image linked here, since ngspice lowers the case of sim_args."""
    image = ROOT / "build" / "rtl" / "cal_sar_cosim.vvp"
    if not image.exists():
        raise BenchError(f"{image} is missing: run make rtl")
    link = folder / "cal_sar_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    text = (ROOT / "netlist" / "cirf.sp").read_text()
    if COSIM not in text:
        raise BenchError(f"netlist/cirf.sp does not name {COSIM}")
    top = folder / "cirf_top.sp"
    top.write_text(text.replace(COSIM, "./cal_sar_cosim.vvp"))
    return top


#------------------------------------------------------------------------------
# Calibration
#------------------------------------------------------------------------------
def calibrate(env, folder, short=False):
    """The calibration transient; returns the code found and the log."""
    vdd = float(env["SIGNOFF_VDD"])
    values = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"],
              "COSIM_TOP": cosim_top(folder), "ROOT": ROOT, "HALF_VDD": f"{vdd / 2:.4f}", "TONE_V": TONE_V,
              "STOP": f"stop when v(done_late) > {vdd / 2:.4f}" if short else "",
              "TSTOP": SHORT_STOP if short else FULL_STOP, "TONES": "" if short else TONES}
    log = simulate("calibrate", fill("calibrate.sp", values), folder)
    released, done = printed(log, "t_release"), printed(log, "t_done")
    code = 0
    for bit in range(6):
        level = printed(log, f"code{bit}_v")
        if 0.2 * vdd < level < 0.8 * vdd:
            raise BenchError(f"code{bit} sits at {level:.3f} V, neither low nor high")
        code |= (level > 0.5 * vdd) << bit
    print(f"cal_cycles = {(done - released) / 100e-9:.3f}")
    print(f"code = {code}")
    for name in ("rep_cm_error_mv", "rep_cm_window_mv", "mid_vcm_mv"):
        print(f"{name} = {printed(log, name):.3f}")
    return code, log


def held(env, code):
    vdd = env["SIGNOFF_VDD"]
    values = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"], "ROOT": ROOT,
              "REP_EN": 0, "INTEG": 0, "REF_HALF": 0.2, "REF_AC": ""}
    values |= {f"CODE{bit}": vdd if code >> bit & 1 else 0 for bit in range(6)}
    return values


def held_ac(env, folder, code, noise=""):
    """The .ac (and .noise, if given) at a held code; returns the deck values and the log.

    The operating point is printed first, for the common-mode check and as
    the start of later held runs.
    """
    values = held(env, code) | {"NOISE": noise}
    (folder / "controls.sp").write_text(fill("controls.sp", values))
    values["CONTROLS"] = folder / "controls.sp"
    levels = [common.deck_lines()]
    for number, net in enumerate(START_NETS):
        levels += [f"let level{number} = v({net})", f'echo "level {net} $&level{number}"']
    log = simulate("held_ac", fill("ac.sp", values | {"LEVELS": "\n".join(levels)}), folder)
    return values, log


def start_from(log):
    """.nodeset lines from the levels that held_ac printed."""
    levels = dict(re.findall(r"(?m)^level (\S+) ([-+0-9.eE]+)$", log))
    missing = [net for net in START_NETS if net not in levels]
    if missing:
        raise BenchError(f"no operating level of {', '.join(missing)} in the held .ac log")
    return "\n".join(f".nodeset v({net})={float(levels[net]):.6f}" for net in START_NETS)


def common_mode(log, where):
    """Prints each loop's common-mode error and returns the worst one."""
    errors = common.errors(log)
    for loop, error in errors.items():
        print(f"cm_{loop}_{where}_mv = {error:.3f}")
    return common.worst(errors)[1]


#------------------------------------------------------------------------------
# Benches
#------------------------------------------------------------------------------
def held_figures(env, folder, code):
    """Cutoff, integrator phase, noise and HD3 at the held code."""
    values, log = held_ac(env, folder, code, NOISE)
    record = folder / "held_ac.txt"
    sweep = read_sweep(record)
    print(f"fc_mhz = {cutoff.cutoff_hz(sweep) / 1e6:.5f}")
    print(f"dc_gain_db = {cutoff.dc_gain_db(sweep):.4f}")
    transfer = cutoff.node2_integrator(*(read_sweep(record, vector=k) for k in range(3)))
    print(f"integrator_phase_deg = {cutoff.phase_deg_at(transfer, 1e6):.3f}")
    print(f"noise_uvrms = {printed(log, 'noise_uvrms'):.3f}")
    worst = common_mode(log, "ac")

    values |= {"NODESET": start_from(log), "LEVELS": common.deck_lines(index=0)}
    tone_log = simulate("held_tone", fill("tone.sp", values), folder)
    record = read_transient(folder / "held_tone.txt")
    print(f"hd3_dbc = {tone.hd_dbc(record, 200e3, harmonic=3, window=(5e-6, 15e-6)):.3f}")
    worst = max(worst, common_mode(tone_log, "tone"))
    print(f"cm_error_mv = {worst:.3f}")


def bench_calibrated(env, folder):
    code, log = calibrate(env, folder)
    print(f"idd_ua = {printed(log, 'idd_ua'):.3f}")
    record = folder / "calibration_tones.txt"
    gain = tone.relative_gain_db(read_transient(record, vector=0), read_transient(record, vector=1),
                                 1e5, 1e6, window=TONE_WINDOW)
    print(f"gain_1mhz_db = {gain:.4f}")
    held_figures(env, folder, code)


def bench_short(env, folder):
    code, _ = calibrate(env, folder, short=True)
    held_figures(env, folder, code)


BENCHES = {"calibrated": bench_calibrated, "short": bench_short}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: {argv[0]} {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        env = environment()
        BENCHES[argv[1]](env, Path(env["SIGNOFF_DIR"]))
    except (BenchError, MeasureError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
