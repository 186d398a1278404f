"""Logic bench: the cocotb cases around the plant and the reset test, in one Icarus run."""
import argparse
import json
import os
import resource
import sys
from pathlib import Path

from seiq import cosim

ROOT = Path(__file__).resolve().parents[1]
CASES = ("cold_start_tt", "cold_start_ss_hot", "cold_start_ff_cold", "band_step_sweep_tt",
         "band_step_sweep_ss_hot", "band_step_sweep_ff_cold", "band_code_0", "band_code_31",
         "unreachable_reference", "lock_timeout", "calibration_out_of_range", "reference_stop_search",
         "reference_stop_cal", "reference_stop_locked", "reference_absent_at_reset", "ring_restart",
         "ring_never_starts", "enable_cycle",
         "band_drift_tt", "band_drift_ss_hot", "band_drift_ff_cold", "temperature_ramp_tt",
         "temperature_ramp_ss_hot", "temperature_ramp_ff_cold", "count_top_rate_ff_cold", "comparator_offset",
         "lockdet_handshake", "registers", "standby_holds_codes")


def summarize(lines, cases=CASES):
    """Failed cases (a case with no record counts as failed) and the unknown outputs after reset
    (None when the reset test left no record)."""
    passed, details, unknown = set(), {}, None
    for line in lines:
        if not line.strip():
            continue
        entry = json.loads(line)
        if "reset" in entry:
            unknown = list(entry["reset"])
        elif entry["case"] in cases:
            details[entry["case"]] = entry["detail"]
            if entry["pass"]:
                passed.add(entry["case"])
        else:
            raise ValueError(f"unknown case {entry['case']}")
    failed = [case for case in cases if case not in passed]
    return failed, details, unknown


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", choices=CASES,
                        help="run only this case (repeatable), without the reset test; exits 1 if one fails")
    args = parser.parse_args()
    cases = tuple(args.case or CASES)

    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = base / "logic"
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results.jsonl"
    results.unlink(missing_ok=True)
    results.touch()

    testcases = list(cases) if args.case else None
    cosim.simulate("benches.logic_cases", testcases, {}, work, env={"SEIQ_RESULTS": str(results)})
    failed, details, unknown = summarize(results.read_text().splitlines(), cases)

    for case in cases:
        state = "miss" if case in failed else "pass"
        print(f"{state:5} {case:28} {details.get(case, 'no record: the case did not finish')}")
    if failed:
        print("failed cases: " + ", ".join(failed))
    if unknown:
        print("unknown after reset: " + ", ".join(unknown))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the simulation: {cpu.ru_utime + cpu.ru_stime:.1f} s")
    print(f"failures = {len(failed)}")
    if args.case:
        return 1 if failed else 0
    if unknown is None:
        print("the reset test left no record")
        return 1
    print(f"unknown_outputs = {len(unknown)}")
    return 1 if len(details) < len(cases) else 0


if __name__ == "__main__":
    sys.exit(main())
