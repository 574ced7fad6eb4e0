# ---------------------------------------------------------------------------
# test_logic.py    cocotb cases of the logic on the model front end
# ---------------------------------------------------------------------------
# Each test reads its settings from the JSON file named by ALNSTROBE_CASE
# and writes what it saw to the file named there as "out". Judging is left
# to the caller, so that every case reports its figures.

import json
import os
from pathlib import Path

import cocotb
import numpy as np

from alnstrobe import model, model_params, training
import harness
from harness import CODES, CONTROL, SELECT_CAL, SELECT_LOCK, TRIM, Harness
import window_reference


def configuration():
    return json.loads(Path(os.environ["ALNSTROBE_CASE"]).read_text())


def front_end(case, seed=None, **override):
    params = model_params.load(case["params"])
    options = dict(case.get("front_end", {}))
    options.update(override)
    return model.FrontEnd(params, case.get("seed", 1) if seed is None else seed, **options)


def write_result(case, result):
    Path(case["out"]).write_text(json.dumps(result, indent=1))


async def idle_cycle(bench, idle_words, traffic_words=32, after_words=96):
    """Traffic, idle entry, idle_words of idle, exit and traffic again.

    Returns the figures of this cycle: whether idle was reached, the wake
    time, and whether each of the last three words sent before entry was
    delivered.
    """
    begin = bench.word_clock
    await bench.words(traffic_words)
    await bench.write(CONTROL, harness.IDLE)
    entered = await bench.wait_states((harness.S_IDLE,), 200)
    before = [word for clock, word in bench.sent if clock > begin]
    await bench.words(idle_words)
    request = await bench.leave_idle()
    await bench.words(after_words)
    delivered = [bench.was_delivered(word, after=begin) for word in before[-3:]]
    compared, wrong, missing = bench.delivered_check(after=begin)
    return {"idle_words": idle_words, "entered": entered, "wake_words": bench.wake_words(request),
            "before_entry": len(before), "last_three_delivered": delivered,
            "compared": compared, "wrong": wrong, "missing": missing}


# ---------------------------------------------------------------------------
# Training, idle cycles and the window reference
# ---------------------------------------------------------------------------

async def run_training(dut, case):
    fe = front_end(case)
    bench = Harness(dut, fe, traffic_seed=case.get("seed", 1))
    await bench.start()
    await bench.program_wake()
    finished, length = await bench.train(limit=case.get("limit", 40000))
    result = await bench.result()
    result["finished"] = finished
    result["word_clocks"] = length
    result["trace"] = bench.trace
    result["training_largest_step"] = bench.largest_step
    result["latency_bits"] = training.latency_bits(result["word_latency"], result["slip"],
                                                  fe.params.divider.first_clk4_after_rise)
    result["model_latency_bits"] = fe.latency_bits(result["delay_code"])
    result["idle"] = []
    result["wake_words"] = None
    if finished and result["status"] == 0:
        for idle_words in case.get("idle_words", [16]):
            result["idle"].append(await idle_cycle(bench, idle_words))
        result["wake_words"] = result["idle"][0]["wake_words"]
    result["hazards"] = dict(fe.hazards)
    result["largest_step"] = bench.largest_step
    bench.stop()
    return result, fe


@cocotb.test()
async def training_and_wake(dut):
    case = configuration()
    result, _ = await run_training(dut, case)
    write_result(case, result)


@cocotb.test()
async def corner_training(dut):
    """Training as above, then the model's own window at the trained Vref."""
    case = configuration()
    result, fe = await run_training(dut, case)
    if result["status"] == 0:
        options = dict(case.get("front_end", {}))
        errors, hazards = window_reference.errors_per_code(
            fe.params, case.get("seed", 1) + 1000, result["vref_code"], result["trims"], **options)
        result["reference_errors"] = errors
        result["reference_hazards"] = hazards
    write_result(case, result)


# ---------------------------------------------------------------------------
# Calibration alone
# ---------------------------------------------------------------------------

@cocotb.test()
async def calibration(dut):
    """Calibration only, once for each seed in the case."""
    case = configuration()
    seeds = case.get("seeds", [case.get("seed", 1)])
    runs = []
    bench = None
    for seed in seeds:
        fe = front_end(case, seed=seed)
        if bench is None:
            bench = Harness(dut, fe, traffic_seed=seed)
            await bench.start()
        else:
            await bench.restart(fe)
        await bench.program_wake()
        finished, length = await bench.train(select=SELECT_CAL, limit=case.get("limit", 2000))
        result = await bench.result()
        runs.append({"seed": seed, "finished": finished, "word_clocks": length,
                     "status": result["status"], "status_name": result["status_name"],
                     "flags": result["flags"], "trims": result["trims"],
                     "offsets_mv": [round(1e3 * v, 3) for v in fe.offsets_v],
                     "hazards": dict(fe.hazards)})
    bench.stop()
    write_result(case, {"runs": runs})


# ---------------------------------------------------------------------------
# Word lock alone on loaded codes
# ---------------------------------------------------------------------------

@cocotb.test()
async def word_lock(dut):
    """Word lock at each extra data latency of the case, on loaded codes.

    Each run starts from reset with its own divider power-up state, loads
    the delay, Vref and trim codes, locks, then carries traffic.
    """
    case = configuration()
    runs = []
    bench = None
    rng = np.random.default_rng(case.get("seed", 1))
    for extra in case["extra_latency_bits"]:
        divider_start = int(rng.integers(4))
        fe = front_end(case, extra_latency_bits=extra, divider_start=divider_start)
        if bench is None:
            bench = Harness(dut, fe, traffic_seed=extra)
            await bench.start()
        else:
            await bench.restart(fe, traffic_seed=extra)
        await bench.program_wake()
        trims = case["trims"]
        await bench.write(CODES, case["delay_code"] | (case["vref_code"] << 8))
        for pin in range(harness.PINS):
            await bench.write(TRIM + pin, trims[2 * pin] | (trims[2 * pin + 1] << 8))
        await bench.words(70)
        bench.matches = []
        finished, length = await bench.train(select=SELECT_LOCK, limit=case.get("limit", 2000))
        result = await bench.result()
        begin = bench.word_clock
        await bench.words(80)
        compared, wrong, missing = bench.delivered_check(after=begin)
        runs.append({
            "extra_latency_bits": extra, "divider_start": divider_start, "finished": finished,
            "status": result["status"], "slip": result["slip"],
            "word_latency": result["word_latency"], "delay_code": result["delay_code"],
            "latency_bits": training.latency_bits(result["word_latency"], result["slip"],
                                                 fe.params.divider.first_clk4_after_rise),
            "model_latency_bits": fe.latency_bits(result["delay_code"]),
            "matches": bench.matches, "compared": compared, "wrong": wrong, "missing": missing,
            "hazards": dict(fe.hazards), "largest_step": bench.largest_step})
    bench.stop()
    write_result(case, {"runs": runs})
