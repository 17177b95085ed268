import shutil
import subprocess
from pathlib import Path


def check_inputs(paths, error):
    """Raise error unless iverilog and vvp are on PATH and every source is there."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise error(f"{tool} is not on PATH")
    for path in paths:
        if not Path(path).is_file():
            raise error(f"missing {path}")


def run(command, folder, error, log=None):
    """Standard output of one tool run in folder; error with the output's tail if it fails."""
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    if log is not None:
        Path(log).write_text(output)
    if done.returncode != 0:
        raise error(f"{command[0]} failed ({done.returncode}) in {folder}:\n{output.strip()[-2000:]}")
    return done.stdout
