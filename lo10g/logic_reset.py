# ------------------------------------------------------------------------------
# logic_reset.py  Reset test of lo_cal in Icarus
# ------------------------------------------------------------------------------
"""Run as `python3 -m lo10g.logic_reset [FOLDER]` (default $SIGNOFF_DIR); prints
`unknown_outputs = N` and exits non-zero when Icarus fails."""
import re
import subprocess
import sys
from pathlib import Path

from lo10g.lo_cal_run import work_folder

ROOT      = Path(__file__).resolve().parent.parent
SOURCES   = [ROOT / "benches" / "lo_cal_reset_tb.sv", ROOT / "rtl" / "lo_cal.sv"]
FIGURE    = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)
CHECKS    = re.compile(r"^checks = (\d+)$", re.MULTILINE)


class ResetError(Exception):
    pass


def run(folder):
    """Unknown output bits and the number of checks made."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "lo_cal_reset.vvp"
    image.unlink(missing_ok=True)

    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True)
    if build.returncode != 0 or not image.is_file():
        raise ResetError(f"iverilog failed:\n{build.stdout}{build.stderr}")

    simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "lo_cal_reset.log").write_text(simulation.stdout + simulation.stderr)
    figure, checks = FIGURE.search(simulation.stdout), CHECKS.search(simulation.stdout)
    if simulation.returncode != 0 or figure is None or checks is None:
        raise ResetError(f"vvp failed or printed no figure:\n{simulation.stdout}{simulation.stderr}")
    if int(checks.group(1)) == 0:
        raise ResetError("the testbench made no check")
    return int(figure.group(1)), int(checks.group(1))


def main(argv):
    folder = work_folder(argv)
    if folder is None:
        return 2
    try:
        unknown, checks = run(folder.resolve())
    except (OSError, ResetError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"checks made at {checks} times over 4 settings of en and cal_en")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
