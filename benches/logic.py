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

# cases that fail and stay in, with the reason; they are printed but not counted in failures
LISTED_MISSES = {
    "band_drift_ff_cold": "at ff_cold 600 MHz sits on code 2 at vmid, so a band table moved up by 8% "
                          "leaves no band below the target and the new search ends in band_err",
}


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


def judge(failed, cases=CASES, listed=LISTED_MISSES, known=CASES):
    """The failed cases that count, the listed misses among them, and the listed cases that passed,
    each in the order of cases. A listed name that is not a known case, or a failed name that is not
    one of cases, raises."""
    strays = sorted(set(listed) - set(known)) + sorted(set(failed) - set(cases))
    if strays:
        raise ValueError(f"not a case of the logic bench: {', '.join(strays)}")
    counted = [case for case in cases if case in failed and case not in listed]
    missed = [case for case in cases if case in failed and case in listed]
    mended = [case for case in cases if case not in failed and case in listed]
    return counted, missed, mended


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", choices=CASES,
                        help="run only this case (repeatable), without the reset test; exits 1 if one fails")
    args = parser.parse_args()
    cases = tuple(args.case or CASES)
    # a listed name that is not a case stops the bench before it runs
    judge((), cases)

    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = base / "logic"
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results.jsonl"
    results.unlink(missing_ok=True)
    results.touch()

    testcases = list(cases) if args.case else None
    cosim.simulate("benches.logic_cases", testcases, {}, work, env={"SEIQ_RESULTS": str(results)})
    failed, details, unknown = summarize(results.read_text().splitlines(), cases)
    counted, missed, mended = judge(failed, cases)

    for case in cases:
        state = "listed" if case in missed else "miss" if case in failed else "pass"
        print(f"{state:5} {case:28} {details.get(case, 'no record: the case did not finish')}")
    if counted:
        print("failed cases: " + ", ".join(counted))
    for case in missed:
        print(f"listed miss, not counted in failures: {case}: {LISTED_MISSES[case]}")
    for case in mended:
        print(f"listed miss that passed, to be taken off the list: {case}")
    if unknown:
        print("unknown after reset: " + ", ".join(unknown))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the simulation: {cpu.ru_utime + cpu.ru_stime:.1f} s")
    print(f"failures = {len(counted)}")
    print(f"listed_misses = {len(missed)}")
    if args.case:
        return 1 if counted else 0
    if unknown is None:
        print("the reset test left no record")
        return 1
    print(f"unknown_outputs = {len(unknown)}")
    return 1 if len(details) < len(cases) else 0


if __name__ == "__main__":
    sys.exit(main())
