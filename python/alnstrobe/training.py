# ---------------------------------------------------------------------------
# training.py    training of the logic on the model, under cocotb
# ---------------------------------------------------------------------------
"""Trains the SystemVerilog logic on the model front end in Icarus.

train(params_path, workdir, seed=1) builds the logic and its cocotb harness
in workdir, trains on the model from params_path, runs traffic through an
idle entry and exit, and returns the training result:

    status          0 when trained, else the sequencer's status code
    status_name     name of that code
    delay_code      trained strobe delay code
    vref_code       trained Vref code
    trims           16 trim codes, slicer 2 pin + 0 rise and + 1 fall
    slip            bit slip of the receive words, 0 to 15
    word_latency    word clocks from a word's launch to its delivery
    latency_bits    receive bit j carries transmitted serial bit 8 P + m + j
    word_clocks     length of training
    wake_words      word clocks from the idle exit request to error-free words
    trace           [word_clock, phase, delay_code, vref_code, errors] rows
"""

import argparse
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
RTL = ROOT / "rtl"
TB = ROOT / "tb"
TOP = "logic_harness"

RTL_FILES = ["alnstrobe_pkg.sv", "prbs7_generator.sv", "prbs7_checker.sv", "tx_serializer.sv",
             "rx_word_fifo.sv", "register_block.sv", "slicer_calibration.sv",
             "delay_vref_search.sv", "word_lock.sv", "training_sequencer.sv", "alnstrobe_logic.sv"]

RESULT_KEYS = {
    "status": int, "status_name": str, "delay_code": int, "vref_code": int, "trims": list,
    "slip": int, "word_latency": int, "latency_bits": int, "word_clocks": int,
    "wake_words": (int, type(None)), "trace": list,
}


# FIFO read delay of the logic (READ_DELAY of alnstrobe_logic), word clocks
READ_DELAY = 4


class TrainingError(RuntimeError):
    """A training run that did not produce a usable result."""


def latency_bits(word_latency, slip, first_clk4_after_rise):
    """Transmit-to-receive bit latency m from the logic's word lock.

    The first strobe word is loaded at word clock e and its low byte is
    transmit word P = 2e + 1. FIFO entry r is read at e + READ_DELAY + r.
    The first clk4 after the divider is cleared comes at clk rise f and
    holds the rise decisions of rises f - 4 to f - 1, so bit 0 of entry 0
    is receive bit 2f - 10. The seed word is loaded at word clock s, leaves
    in transmit word 2s + 1, and is matched at s + word_latency with the
    slipped word that starts at bit slip of entry r - 1. Solving for m gives
    16 (READ_DELAY + 1 - word_latency) - slip - 2f + 10.
    """
    return 16 * (READ_DELAY + 1 - word_latency) - slip - 2 * first_clk4_after_rise + 10


def sources(rtl=RTL):
    return [Path(rtl) / name for name in RTL_FILES] + [TB / "logic_harness.sv"]


def build(workdir, rtl=RTL):
    """Compile the logic and its harness in workdir/sim_build."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        runner.build(sources=sources(rtl), hdl_toplevel=TOP, build_dir=workdir / "sim_build",
                     timescale=("1ns", "1ps"), always=True, log_file=workdir / "build.log")
    except (Exception, SystemExit) as error:
        raise TrainingError(f"the logic does not build, see {workdir / 'build.log'} ({error})") from error
    return runner


def run_case(runner, workdir, testcase, case):
    """Run one cocotb test of tb/test_logic.py with its case settings.

    Returns the case's result table; a case that wrote none, or a garbled
    one, raises TrainingError.
    """
    workdir = Path(workdir).resolve()
    name = case.get("name", testcase)
    case = dict(case, out=str(workdir / f"{name}.json"))
    Path(case["out"]).unlink(missing_ok=True)
    case_path = workdir / f"{name}.case.json"
    case_path.write_text(json.dumps(case, indent=1))
    # The runner passes this interpreter's sys.path to the simulator's Python
    for folder in (str(TB), str(ROOT / "python")):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    try:
        runner.test(test_module="test_logic", hdl_toplevel=TOP, testcase=testcase,
                    build_dir=workdir / "sim_build", test_dir=workdir,
                    results_xml=str(workdir / f"{name}.xml"), log_file=workdir / f"{name}.log",
                    extra_env={"ALNSTROBE_CASE": str(case_path)})
    except (Exception, SystemExit) as error:
        raise TrainingError(f"{name} did not run, see {workdir / (name + '.log')} ({error})") from error
    return read_result(case["out"], keys={})


def read_result(path, keys=RESULT_KEYS):
    """Read a result file; a missing, empty or garbled one raises TrainingError."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TrainingError(f"{path}: no result ({error.strerror})") from error
    try:
        result = json.loads(text)
    except json.JSONDecodeError as error:
        raise TrainingError(f"{path}: result is not JSON ({error})") from error
    if not isinstance(result, dict):
        raise TrainingError(f"{path}: result is not a table")
    return check_result(result, keys, str(path))


def check_result(result, keys=RESULT_KEYS, where="result"):
    """Check the fields of a training result and their ranges."""
    for key, kind in keys.items():
        if key not in result:
            raise TrainingError(f"{where}: {key} is missing")
        value = result[key]
        if isinstance(value, bool) or not isinstance(value, kind):
            raise TrainingError(f"{where}: {key} has the wrong type ({value!r})")
        if isinstance(value, float) and not math.isfinite(value):
            raise TrainingError(f"{where}: {key} is not finite")
    if not keys:
        return result
    for key in ("delay_code", "vref_code"):
        if not 0 <= result[key] <= 63:
            raise TrainingError(f"{where}: {key} {result[key]} is outside 0 to 63")
    trims = result["trims"]
    if len(trims) != 16 or any(isinstance(t, bool) or not isinstance(t, int) or not 0 <= t <= 63
                               for t in trims):
        raise TrainingError(f"{where}: trims must be 16 codes of 0 to 63")
    if not 0 <= result["slip"] <= 15:
        raise TrainingError(f"{where}: slip {result['slip']} is outside 0 to 15")
    if result["word_clocks"] <= 0:
        raise TrainingError(f"{where}: word_clocks must be positive")
    for row in result["trace"]:
        if not isinstance(row, list) or len(row) != 5 or \
                any(isinstance(v, bool) or not isinstance(v, int) for v in row):
            raise TrainingError(f"{where}: trace rows must be five integers, got {row!r}")
    return result


def train(params_path, workdir, seed=1, idle_words=16):
    """Train the logic on the model from params_path; returns the result."""
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise TrainingError(f"{params_path}: no parameter file")
    runner = build(workdir)
    case = {"name": "training", "params": str(params_path), "seed": seed, "idle_words": [idle_words]}
    raw = run_case(runner, workdir, "training_and_wake", case)
    result = {key: raw.get(key) for key in RESULT_KEYS}
    check_result(result, where=str(Path(workdir) / "training.json"))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", required=True, help="model parameter file (JSON)")
    parser.add_argument("--out", required=True, help="result file to write (JSON)")
    parser.add_argument("--workdir", default=None, help="build and run folder")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    workdir = Path(args.workdir) if args.workdir else Path(args.out).resolve().parent / "training"
    try:
        result = train(args.params, workdir, seed=args.seed)
    except TrainingError as error:
        sys.exit(f"training: {error}")
    Path(args.out).write_text(json.dumps(result, indent=1))
    print(f"training: status {result['status']} ({result['status_name']}), delay {result['delay_code']}, "
          f"vref {result['vref_code']}, slip {result['slip']}, latency {result['latency_bits']} bits, "
          f"wake {result['wake_words']} word clocks")


if __name__ == "__main__":
    main()
