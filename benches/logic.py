#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py    logic bench on the model and the reset test
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tb"))

from alnstrobe import bench, training   # noqa: E402
import window_reference                 # noqa: E402

CASES = ROOT / "tests" / "cases"
HANDMADE = CASES / "model_params_handmade.json"
CORNERS = ("typical", "slow", "fast")
IDLE_WORDS = {"typical": [1, 7, 50, 300], "slow": [16, 120], "fast": [16]}
HEALTHY_CALIBRATIONS = 100
SLICER_UNREACHABLE = 5
SLICER_REVERSED = 9
WAKE_LIMIT = 32


class Cases:
    """Pass or fail of every case, printed as the run goes."""

    def __init__(self):
        self.results = []

    def add(self, name, passed, detail=""):
        self.results.append((name, bool(passed), detail))
        print(f"case {name:28s} {'pass' if passed else 'MISS'}  {detail}", flush=True)

    @property
    def failures(self):
        return [name for name, passed, _ in self.results if not passed]


def parameter_file(corner):
    path = CASES / f"model_params_{corner}.json"
    if path.is_file():
        return path, ""
    return HANDMADE, f"no {path.name}, the hand-made set stands in"


def sweeps(trace):
    """Split a training trace into sweeps: (phase, vref, up, {code: errors})."""
    found = []
    for _, phase, code, vref, errors in trace:
        if found and found[-1][0] == phase and found[-1][1] == vref:
            found[-1][3][code] = errors
        else:
            found.append([phase, vref, None, {code: errors}])
    for sweep in found:
        codes = list(sweep[3])
        sweep[2] = len(codes) < 2 or codes[1] > codes[0]
    return found


# ---------------------------------------------------------------------------
# Training at each corner
# ---------------------------------------------------------------------------

def training_cases(runner, workdir, cases):
    typical = None
    for corner in CORNERS:
        params, note = parameter_file(corner)
        if note:
            print(f"note: {corner}: {note}")
        seed = 1 + CORNERS.index(corner)
        result = training.run_case(runner, workdir, "corner_training", {
            "name": f"train_{corner}", "params": str(params), "seed": seed,
            "idle_words": IDLE_WORDS[corner]})
        trained = result["finished"] and result["status"] == 0
        cases.add(f"train_{corner}", trained and not any(result["hazards"].values()),
                  f"status {result['status_name']}, delay {result['delay_code']}, "
                  f"vref {result['vref_code']}, {result['word_clocks']} word clocks, "
                  f"hazards {result['hazards']}")
        cases.add(f"code_step_{corner}", result["largest_step"] <= 1,
                  f"largest delay code step {result['largest_step']} in one word clock")
        cases.add(f"latency_{corner}", trained and result["latency_bits"] == result["model_latency_bits"],
                  f"logic {result['latency_bits']} bits, model {result['model_latency_bits']} bits")
        for cycle in result["idle"]:
            good = (cycle["entered"] and cycle["wake_words"] is not None
                    and cycle["wake_words"] <= WAKE_LIMIT and all(cycle["last_three_delivered"])
                    and cycle["wrong"] == 0 and cycle["missing"] == 0)
            cases.add(f"idle_{corner}_{cycle['idle_words']}", good,
                      f"wake {cycle['wake_words']} word clocks, last three before entry delivered "
                      f"{cycle['last_three_delivered']}, {cycle['compared']} words compared, "
                      f"{cycle['wrong']} wrong, {cycle['missing']} missing")
        if not result["idle"]:
            cases.add(f"idle_{corner}", False, "no idle cycle, training did not finish")
        centre_cases(corner, result, cases)
        if corner == "typical":
            typical = result
    return typical


def centre_cases(corner, result, cases):
    """Chosen centre and each sweep at the chosen Vref against the model's window."""
    if "reference_errors" not in result:
        cases.add(f"centre_{corner}", False, "no reference window, training did not finish")
        return
    reference = [errors == 0 for errors in result["reference_errors"]]
    centre, width = window_reference.window_centre(reference)
    if centre is None:
        cases.add(f"centre_{corner}", False, "the model shows no bounded window")
        return

    # Where the span holds two windows of about one width, one UI apart,
    # either is a right choice, and the centre is judged against the nearer.
    centres = window_reference.near_widest(reference)
    centre = min(centres, key=lambda candidate: abs(candidate - result["delay_code"]))
    others = [other for other in centres if other != centre]
    also = f", also {', '.join(map(str, others))} within a code of its width" if others else ""
    cases.add(f"centre_{corner}", abs(result["delay_code"] - centre) <= 1,
              f"chosen {result['delay_code']}, model window centre {centre} "
              f"({width} codes wide at the widest{also})")
    seen = set()
    for phase, vref, up, errors in sweeps(result["trace"]):
        if vref != result["vref_code"] or len(errors) != 64:
            continue
        passing = [errors[code] == 0 for code in range(64)]
        found, found_width = window_reference.window_centre(passing, up=up)
        direction = "up" if up else "down"
        seen.add(direction)
        cases.add(f"centre_{corner}_{direction}_p{phase}",
                  found is not None and abs(found - centre) <= 1,
                  f"sweep {direction} at vref {vref}: centre {found} ({found_width} codes), "
                  f"model {centre}")
    for direction in ("up", "down"):
        if direction not in seen:
            print(f"note: centre_{corner}: no whole sweep {direction} at the chosen Vref")


# ---------------------------------------------------------------------------
# Calibration
# ---------------------------------------------------------------------------

def calibration_cases(runner, workdir, cases):
    params, _ = parameter_file("typical")
    offsets = [0.0] * 16
    offsets[SLICER_UNREACHABLE] = 0.3
    unreachable = training.run_case(runner, workdir, "calibration", {
        "name": "cal_unreachable", "params": str(params), "seed": 11,
        "front_end": {"slicer_offsets_v": offsets}})["runs"][0]
    flagged = (unreachable["finished"] and unreachable["status"] not in (0, 1)
               and bool(unreachable["flags"] >> SLICER_UNREACHABLE & 1))
    cases.add("cal_unreachable", flagged,
              f"slicer {SLICER_UNREACHABLE} offset +300 mV: status {unreachable['status_name']}, "
              f"flags {unreachable['flags']:#06x}")

    signs = [1] * 16
    signs[SLICER_REVERSED] = -1
    reversed_trim = training.run_case(runner, workdir, "calibration", {
        "name": "cal_reversed", "params": str(params), "seed": 12,
        "front_end": {"trim_sign": signs}})["runs"][0]
    cases.add("cal_reversed", reversed_trim["finished"] and reversed_trim["status"] not in (0, 1)
              and bool(reversed_trim["flags"] >> SLICER_REVERSED & 1),
              f"slicer {SLICER_REVERSED} trim reversed: status {reversed_trim['status_name']}, "
              f"flags {reversed_trim['flags']:#06x}")

    healthy = training.run_case(runner, workdir, "calibration", {
        "name": "cal_healthy", "params": str(params),
        "seeds": list(range(100, 100 + HEALTHY_CALIBRATIONS)),
        "front_end": {"noise_v_rms": 1e-3}})["runs"]
    flags = sum(bin(run["flags"]).count("1") for run in healthy)
    stopped = sum(1 for run in healthy if run["status"] != 0 or not run["finished"])
    cases.add("cal_healthy", len(healthy) == HEALTHY_CALIBRATIONS and flags == 0 and stopped == 0,
              f"{len(healthy)} calibrations of 16 slicers at 1 mV rms: {flags} slicers flagged, "
              f"{stopped} calibrations stopped")
    return int(flagged), flags


# ---------------------------------------------------------------------------
# Word lock at 16 data latencies
# ---------------------------------------------------------------------------

def lock_cases(runner, workdir, cases, typical):
    params, _ = parameter_file("typical")
    if typical is None or typical["status"] != 0:
        cases.add("slip_all", False, "no trained codes from the typical corner")
        return
    runs = training.run_case(runner, workdir, "word_lock", {
        "name": "word_lock", "params": str(params), "seed": 21,
        "extra_latency_bits": list(range(16)), "delay_code": typical["delay_code"],
        "vref_code": typical["vref_code"], "trims": typical["trims"]})["runs"]
    slips = set()
    for run in runs:
        good = (run["finished"] and run["status"] == 0
                and run["latency_bits"] == run["model_latency_bits"]
                and run["compared"] >= 48 and run["wrong"] == 0 and run["missing"] == 0
                and not any(run["hazards"].values()))
        slips.add(run["slip"])
        cases.add(f"slip_extra_{run['extra_latency_bits']}", good,
                  f"divider start {run['divider_start']}: slip {run['slip']}, "
                  f"latency logic {run['latency_bits']} model {run['model_latency_bits']} bits, "
                  f"{run['compared']} words compared, {run['wrong']} wrong, {run['missing']} missing")
    cases.add("slip_all_sixteen", slips == set(range(16)), f"slips found {sorted(slips)}")

    one_bit = [run for run in runs if run["extra_latency_bits"] in (0, 1)]
    early = [run for run in runs if run["status"] == 0 and run["slip"] >= 1
             and any(slip == run["slip"] - 1 for _, slip in run["matches"])]
    shift = (len(one_bit) == 2 and
             one_bit[0]["latency_bits"] - one_bit[1]["latency_bits"] == 1)
    cases.add("slip_one_bit", shift and len(early) > 0,
              f"one bit of extra data latency moves the latency by "
              f"{one_bit[0]['latency_bits'] - one_bit[1]['latency_bits'] if len(one_bit) == 2 else '?'} "
              f"bit; {len(early)} runs saw the seed word one bit early, outside the window, "
              f"and rejected it")


# ---------------------------------------------------------------------------
# Reset test
# ---------------------------------------------------------------------------

def reset_test(workdir):
    program = workdir / "reset_test.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(program)]
                              + [str(path) for path in training.sources()]
                              + [str(ROOT / "tb" / "reset_test.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.exit(f"logic: the reset test does not compile\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    for line in run.stdout.splitlines():
        if line.startswith("reset_unknowns = "):
            return int(line.split("=")[1])
    sys.exit(f"logic: the reset test printed no count\n{run.stdout}{run.stderr}")


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")) / "logic"
    workdir.mkdir(parents=True, exist_ok=True)
    cases = Cases()
    try:
        runner = training.build(workdir)
        typical = training_cases(runner, workdir, cases)
        flagged, healthy_flags = calibration_cases(runner, workdir, cases)
        lock_cases(runner, workdir, cases, typical)
    except training.TrainingError as error:
        sys.exit(f"logic: a simulation did not run: {error}")
    unknowns = reset_test(workdir)

    for name in cases.failures:
        print(f"miss: {name}")
    print(f"failures = {len(cases.failures)}")
    print(f"cases = {len(cases.results)}")
    print(f"calibration_failure_flagged = {flagged}")
    print(f"calibration_flags_healthy = {healthy_flags}")
    print(f"reset_unknowns = {unknowns}")
    if typical is not None:
        print(f"training_word_clocks = {typical['word_clocks']}")
        wakes = [cycle["wake_words"] for cycle in typical["idle"] if cycle["wake_words"] is not None]
        if wakes:
            print(f"wake_words_max = {max(wakes)}")
    print(f"cpu_min = {bench.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
