# ------------------------------------------------------------------------------
# run_all.py : the study of the comparison's misses, end to end
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
import time

import study

STEPS = ("predict.py", "steady.py", "startup.py", "small_signal.py", "driven.py", "shares.py")


def main():
    arguments = study.options("The study of the comparison's misses, every step in order.")
    if not study.RUNS.is_dir():
        study.fail(f"no run folders in {study.RUNS}, so `make compare-sim KIT={study.KIT}` must run first")
    study.WORK.mkdir(parents=True, exist_ok=True)
    here = os.path.dirname(os.path.abspath(__file__))
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    began = time.monotonic()

    with open(study.WORK / "output.txt", "w") as output:
        def emit(line):
            sys.stdout.write(line)
            output.write(line)
            output.flush()

        for step in STEPS:
            emit(f"# ---- {step}\n")
            started = time.monotonic()
            command = [sys.executable, "-B", os.path.join(here, step), "--kit", arguments.kit,
                       "--jobs", str(arguments.jobs)]
            process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                       env=environment)
            for line in process.stdout:
                emit(line)
            if process.wait() != 0:
                emit(f"# {step} failed, exit status {process.returncode}\n")
                raise SystemExit(1)
            emit(f"# {step} took {time.monotonic() - started:.1f} s\n")
        emit(f"# study took {time.monotonic() - began:.1f} s\n")


if __name__ == "__main__":
    main()
