# ------------------------------------------------------------------------------
# lo_cal_run.py  Builds lo_cal in Icarus and runs cocotb cases
# ------------------------------------------------------------------------------
import dataclasses
import json
import os
import sys
from pathlib import Path

ROOT       = Path(__file__).resolve().parent.parent
RTL        = ROOT / "rtl" / "lo_cal.sv"
BENCHES    = ROOT / "benches"
TOPLEVEL   = "lo_cal"
TEST       = "lo_cal_cocotb"
CASES_ENV  = "LO_CAL_CASES"
PIN_VCTRL  = 0.3


class RunError(Exception):
    pass


def _tail(path, lines=30):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return "(no log)"


def make_case(name, params, v_hold, seed, threshold_vpp, vctrl=PIN_VCTRL, **options):
    """One case for run_cases; options are cal_en, band_manual, stuck, gate_ns and disturb."""
    case = {"name": name, "params": dataclasses.asdict(params), "v_hold": float(v_hold),
            "vctrl": float(vctrl), "seed": int(seed), "threshold_vpp": threshold_vpp}
    case.update(options)
    return case


# ---------------------------------------------------------------- simulation
def run_cases(cases, work_dir):
    """Run the cases in one Icarus simulation; one result dict per case, in order."""
    from cocotb_tools.runner import get_runner

    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    job_path = work_dir / "lo_cal_cases.json"
    results_path = work_dir / "lo_cal_results.json"
    results_path.unlink(missing_ok=True)
    job_path.write_text(json.dumps({"cases": list(cases), "results": str(results_path)}, indent=1))

    runner = get_runner("icarus")
    build_dir = work_dir / "sim_build"
    build_log = work_dir / "lo_cal_build.log"
    try:
        runner.build(sources=[RTL], hdl_toplevel=TOPLEVEL, build_dir=build_dir, always=True,
                     build_args=["-g2012"], log_file=build_log)
    except (Exception, SystemExit) as error:
        raise RunError(f"Icarus could not build {RTL}: {error}\n{_tail(build_log)}") from None

    # The runner hands its own sys.path to the simulator's Python, which must
    # find both the test module and the lo10g package.
    for folder in (str(ROOT), str(BENCHES)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    sim_log = work_dir / "lo_cal_sim.log"
    try:
        runner.test(test_module=TEST, hdl_toplevel=TOPLEVEL, build_dir=build_dir, test_dir=work_dir,
                    extra_env={CASES_ENV: str(job_path)},
                    results_xml=str(work_dir / "lo_cal_results.xml"), log_file=sim_log)
    except (Exception, SystemExit) as error:
        raise RunError(f"the lo_cal simulation failed: {error}\n{_tail(sim_log)}") from None

    if not results_path.is_file():
        raise RunError(f"the lo_cal simulation wrote no {results_path.name}\n{_tail(sim_log)}")
    results = json.loads(results_path.read_text())
    if [result["name"] for result in results] != [case["name"] for case in cases]:
        raise RunError(f"{results_path.name} does not hold one result for every case")
    return results


def run_calibration(params, v_hold, seed, work_dir, threshold_vpp):
    """One calibration from en at the given hold voltage."""
    result = run_cases([make_case("calibration", params, v_hold, seed, threshold_vpp)], work_dir)[0]
    return {key: result[key] for key in ("band", "cal_done_us", "cal_error", "counts")}


def work_folder(argv):
    """The folder given on the command line, else $SIGNOFF_DIR, else None."""
    if len(argv) > 1:
        return Path(argv[1])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    print("error: give a folder or set SIGNOFF_DIR", file=sys.stderr)
    return None


if __name__ == "__main__":
    from lo10g import model

    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m lo10g.lo_cal_run PARAMS.json WORK_DIR")
    params = model.load(sys.argv[1])
    print(json.dumps(run_calibration(params, params.v_hold, 1, sys.argv[2], model.DIVIDER_INPUT_VPP)))

