import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TIME_LIMIT = 600


class BenchError(Exception):
    pass


def build_folder():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "sinc3"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def call(command, folder, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is not installed: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} did not finish in {TIME_LIMIT} s") from error
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} ended with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def simulate(top, folder, arguments=()):
    image = folder / f"{top}.vvp"
    sources = [RTL / "sinc3.sv", RTL / f"{top}.sv"]
    call(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image), *map(str, sources)], folder, f"{top}_compile.log")
    return call(["vvp", "-n", str(image), *arguments], folder, f"{top}.log")
