import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CASES = ROOT / "tests" / "cases"


# KNOWN-ANSWER DECKS
# A case deck runs under plain ngspice in its own folder, included by a short deck whose .param lines
# come after it, because the last .param wins. ngspice resolves the case's own includes from its folder.
def run_deck(deck, folder, **params):
    """The log of `ngspice -b` on a case deck, one thread, with the parameters changed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    lines = [f"* {Path(deck).stem}", f".include {Path(deck).resolve()}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    (folder / "run.sp").write_text("\n".join(lines + [".end"]) + "\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=120)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    return log


def errors(log):
    return [line for line in log.split("\n") if re.match(r"\s*Error\b", line) or "checkvalid" in line]


def figure(log, name):
    """The last value printed as 'name = number'. A deck that printed none, or any ngspice error, fails."""
    assert not errors(log), errors(log)[0]
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
    assert found, f"{name} was not printed"
    return float(found[-1])
