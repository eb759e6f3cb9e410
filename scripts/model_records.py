"""Corner parameters of the model runs and the heading of the long model records."""

import dataclasses
import datetime
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import adc  # noqa: E402
import model_bench  # noqa: E402
from sequence import ModelError  # noqa: E402

CORNERS = ("typical", "slow", "fast")
DEFAULT_PARAMETERS = "build/signoff/daptwostep/spec/model"

# files whose changes would alter a record
SOURCES = ("model", "benches/model_bench.py", "scripts")


def corner_samples(folder, corner):
    """The parameters of one corner's model run, one Parameters per comparator offset sample."""
    path = Path(folder) / corner / "parameters.json"
    if not path.is_file():
        raise ModelError(f"no {corner} parameters at {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path}: expected one JSON object of parameters")

    tables = data.pop("comparator_offset_mv", None)
    if not isinstance(tables, list) or not tables:
        raise ModelError(f"{path}: comparator_offset_mv must list the offset table of every mismatch sample")
    known = {f.name for f in dataclasses.fields(adc.Parameters)}
    unknown = sorted(set(data) - known)
    if unknown:
        raise ModelError(f"{path}: unknown parameter {', '.join(unknown)}")
    try:
        return [adc.Parameters(**data, comparator_offset_mv=table) for table in tables]
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def load(folder):
    """Every corner's samples, read before any conversion so that a bad file stops the run at once."""
    if not Path(folder).is_dir():
        raise ModelError(f"no parameter folder at {folder}")
    return {corner: corner_samples(folder, corner) for corner in CORNERS}


def paired(samples, seed):
    """The offset sample that the model bench pairs with a capacitor seed, and its number from 1."""
    index = model_bench.sample_of_seed(seed, len(samples))
    return samples[index], index + 1


def commit():
    def git(*words):
        result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    head = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no", "--", *SOURCES):
        head += " with uncommitted changes to the model or scripts"
    return head


def heading(title, generator, command, folder):
    return [
        f"# {title}",
        "",
        f"Written by {generator}, do not edit. Every figure here comes from the behavioural model "
        "(model/adc.py) with the parameters below, not from a transistor run.",
        "",
        "| Run | |",
        "|---|---|",
        f"| Command | `{command}` |",
        f"| Parameters | {folder}/{{{','.join(CORNERS)}}}/parameters.json |",
        f"| Date | {datetime.date.today().isoformat()} |",
        f"| Commit | {commit()} |",
        "",
    ]


def plotting():
    """The plot module, loaded before a long run so that a missing matplotlib fails at the start."""
    try:
        import plots
    except ImportError as error:
        raise ModelError(f"the plots need matplotlib: {error}") from None
    return plots
