"""Runs of the real-number model, and the out-of-grid counts that it reports."""

import re
import subprocess
from pathlib import Path

from measure.bench import SimulationError

ROOT = Path(__file__).resolve().parent.parent
BINARIES = {"verilator": ROOT / "build" / "model" / "tansy_mixer_model",
            "icarus": ROOT / "build" / "model" / "tansy_mixer_model.vvp"}
TABLES = ("gm", "switch_ap", "switch_an", "switch_bp", "switch_bn", "load")
CLAMPED = re.compile(r"^clamped (\S+) (\d+)\s*$", re.MULTILINE)


def command(simulator):
    """The command line that starts the built model in the given simulator."""
    if simulator not in BINARIES:
        raise SimulationError(f"no model build for simulator {simulator!r}; choose verilator or icarus")
    binary = BINARIES[simulator]
    if not binary.is_file():
        raise SimulationError(f"{binary} is not built; run make model-bin")
    return [str(binary)] if simulator == "verilator" else ["vvp", "-n", str(binary)]


def _number(value):
    return format(float(value), ".17g")


def run(folder, tables, gates_a, gates_b, name, vrf1, vrf2, f1, f2, stop, steps=256, every=8, simulator="verilator",
        timeout=600):
    """Runs the model in folder and returns the path of its output, folder/NAME.out. Its stdout and stderr go to
    folder/NAME.log. A failed run, a time-out, a missing build or a missing output raises SimulationError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out, log = folder / f"{name}.out", folder / f"{name}.log"
    # a stale output must not pass for this run's
    out.unlink(missing_ok=True)
    arguments = command(simulator) + [
        f"+tables={Path(tables).resolve()}", f"+gates_a={Path(gates_a).resolve()}", f"+gates_b={Path(gates_b).resolve()}",
        f"+out={out.resolve()}", f"+vrf1={_number(vrf1)}", f"+vrf2={_number(vrf2)}", f"+f1={_number(f1)}",
        f"+f2={_number(f2)}", f"+stop={_number(stop)}", f"+steps={int(steps)}", f"+every={int(every)}"]
    try:
        result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"the model ran past {timeout} s in {folder}") from None
    except OSError as error:
        raise SimulationError(f"the model did not start: {error}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"the model failed with exit status {result.returncode}; see {log}")
    if not out.is_file():
        raise SimulationError(f"the model ended without writing {out}; see {log}")
    return out


def clamped(log_path):
    """{table: evaluations with an input off its grid} from a model log. A count that is missing raises
    SimulationError."""
    counts = {name: int(count) for name, count in CLAMPED.findall(Path(log_path).read_text())}
    missing = [name for name in TABLES if name not in counts]
    if missing:
        raise SimulationError(f"{log_path} reports no out-of-grid count for {', '.join(missing)}")
    return {name: counts[name] for name in TABLES}
