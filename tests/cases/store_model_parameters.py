import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from gelid_quad.parameters import Parameters  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def commit():
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True, check=True)
    return head.stdout.strip(), bool(changed.stdout.strip())


def main(runs, command=None):
    runs = Path(runs)
    head, changed = commit()
    for corner in CORNERS:
        found = sorted(runs.glob(f"**/model/{corner}/parameters.json"))
        if len(found) != 1:
            sys.exit(f"expected one parameter set for {corner} under {runs}, found {len(found)}")
        parameters = Parameters.from_json(found[0])
        if parameters.unmeasured:
            sys.exit(f"{found[0]} leaves out {', '.join(parameters.unmeasured)}, so it is a loop bench's set, "
                     "not the model's")
        parameters.source = {
            "generator": "tests/cases/store_model_parameters.py, from the model bench by make model-params",
            "command": command or f"signoff sim signoff/gelid_quad.toml model --corner {corner}",
            "commit": head,
            "uncommitted_changes": changed,
            "corner": corner,
        }
        target = ROOT / "tests" / "cases" / f"model_parameters_{corner}.json"
        parameters.to_json(target)
        print(f"{target.relative_to(ROOT)}: {json.dumps(parameters.source)}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: store_model_parameters.py RUN_FOLDER [COMMAND]")
    main(*sys.argv[1:])
