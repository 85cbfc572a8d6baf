"""Preamplifier headroom over the input range at ss_cold, ss_hot and ff_hot."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "preamp_headroom.sp"
PREAMP = ROOT / "circuits" / "preamp.sp"
WORK = ROOT / "build" / "headroom"

# name: (process, vdd, temperature, resistor and capacitor corner), as the locked corners
CORNERS = {
    "ss_cold": ("ss", 1.62, -40, "high"),
    "ss_hot": ("ss", 1.62, 125, "high"),
    "ff_hot": ("ff", 1.98, 125, "low"),
}
MODEL_FILES = (
    "continuous/parameters_fet_{process}.spice", "continuous/parameters_res_{passive}.spice",
    "continuous/parameters_cap_{passive}.spice", "continuous/models_global.spice",
    "continuous/models_fet.spice", "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice", "corners/{process}.spice",
    "rescap/res_{passive}__cap_{passive}.spice", "rescap/res_{passive}__cap_{passive}__lin.spice",
)

# 50 mV keeps every device out of the knee, where output conductance rises and
# the gain starts to fold, with room for a few mV of mismatch and layout.
MARGIN = 0.050
# The tail needs more at ss_cold, where its current would otherwise sag with the
# input level and move the gain and delay of the top comparators.
TAIL = "xtail"
TAIL_MARGIN = {"ss_cold": 0.100}

SWEEP_START = 0.100
SWEEP_STOP = 0.612
SWEEP_STEP = 0.004
SWEEPS = {"headroom_0.txt": 0.0, "headroom_p10.txt": 0.010, "headroom_m10.txt": -0.010}

INSTANCE = "x_preamp"


class HeadroomError(Exception):
    pass


def preamp_devices(netlist):
    """(instance, model, polarity) for every MOSFET inside .subckt preamp."""
    devices = []
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "preamp"
            continue
        if keyword.startswith(".ends"):
            inside = False
            continue
        if inside and keyword.startswith("x"):
            models = [w for w in words if w.lower().startswith("sky130_fd_pr__")]
            if models and re.search(r"[np]fet", models[0]):
                model = models[0].lower()
                polarity = "p" if "pfet" in model else "n"
                devices.append((keyword, model, polarity))
    if not devices:
        raise HeadroomError("no MOSFETs found in .subckt preamp")
    return devices


def device_path(instance, model):
    return f"m.{INSTANCE}.{instance}.m{model}"


def vector_name(instance):
    return f"h_{instance}"


def render(template, corner, devices):
    process, vdd, temp, passive = CORNERS[corner]
    models = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined"
    includes = [f".include {models / name.format(process=process, passive=passive)}" for name in MODEL_FILES]
    saves = []
    margins = []
    for instance, model, _ in devices:
        path = device_path(instance, model)
        saves.append(f".save @{path}[vds] @{path}[vdsat]")
        margins.append(f"let {vector_name(instance)} = abs(@{path}[vds]) - abs(@{path}[vdsat])")
    fields = {
        "models": "\n".join(includes),
        "preamp": str(PREAMP),
        "temp": str(temp),
        "vdd": f"{vdd:g}",
        "saves": "\n".join(saves),
        "margins": "\n".join(margins),
        "vectors": " ".join(vector_name(instance) for instance, _, _ in devices),
    }
    deck = template
    for key, value in fields.items():
        deck = deck.replace("{{" + key + "}}", value)
    if "{{" in deck:
        raise HeadroomError("unfilled field in the bench template")
    return deck


def parse_sweep(text, devices):
    """Smallest margin and its input level for each device, from one wrdata file.

    The file holds a header with the vector names and one row per sweep point.
    Anything short, garbled or missing raises HeadroomError.
    """
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise HeadroomError("empty sweep output")
    header = lines[0].split()
    wanted = [vector_name(instance) for instance, _, _ in devices]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise HeadroomError("missing from the sweep output: " + ", ".join(missing))
    columns = [header.index(name) for name in wanted]

    points = round((SWEEP_STOP - SWEEP_START) / SWEEP_STEP) + 1
    rows = []
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(header):
            raise HeadroomError(f"malformed sweep row: {line.strip()!r}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise HeadroomError(f"malformed sweep row: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise HeadroomError(f"non-finite value in sweep row: {line.strip()!r}")
        rows.append(values)
    if len(rows) != points:
        raise HeadroomError(f"sweep has {len(rows)} points, expected {points}")
    levels = [row[0] for row in rows]
    if abs(levels[0] - SWEEP_START) > 1e-6 or abs(levels[-1] - SWEEP_STOP) > 1e-6:
        raise HeadroomError("sweep does not cover 0.100 to 0.612 V")

    result = {}
    for (instance, _, _), column in zip(devices, columns):
        margin, level = min((row[column], row[0]) for row in rows)
        result[instance] = (margin, level)
    return result


def run_corner(corner, devices, template):
    folder = WORK / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / "preamp_headroom.sp"
    deck.write_text(render(template, corner, devices))

    env = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                         capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(log)
    if run.returncode != 0 or "headroom sweeps done" not in log:
        raise HeadroomError(f"ngspice failed at {corner}, see {folder / 'ngspice.log'}")
    for line in log.splitlines():
        if re.match(r"\s*error", line, re.IGNORECASE):
            raise HeadroomError(f"ngspice error at {corner}: {line.strip()}")

    # worst case over the three differential levels
    worst = {}
    for name, offset in SWEEPS.items():
        path = folder / name
        if not path.exists():
            raise HeadroomError(f"{corner}: {name} was not written")
        for instance, (margin, level) in parse_sweep(path.read_text(), devices).items():
            if instance not in worst or margin < worst[instance][0]:
                worst[instance] = (margin, level, offset)
    return worst


def required(corner, instance):
    return TAIL_MARGIN.get(corner, MARGIN) if instance == TAIL else MARGIN


def table(devices, results):
    corners = list(CORNERS)
    lines = ["Smallest V_DS - V_DSAT over 0.100 to 0.612 V, mV (input level, differential)", ""]
    lines.append(f"{'device':10s} {'model':28s} " + " ".join(f"{c:>22s}" for c in corners))
    for instance, model, _ in devices:
        cells = []
        for corner in corners:
            margin, level, offset = results[corner][instance]
            cells.append(f"{margin * 1e3:7.0f} ({level:.3f}, {offset * 1e3:+.0f})")
        lines.append(f"{instance:10s} {model:28s} " + " ".join(f"{cell:>22s}" for cell in cells))
    return "\n".join(lines)


def main():
    if not os.environ.get("PDK_ROOT"):
        print("headroom: PDK_ROOT is not set", file=sys.stderr)
        return 2
    try:
        devices = preamp_devices(PREAMP.read_text())
        template = TEMPLATE.read_text()
        results = {corner: run_corner(corner, devices, template) for corner in CORNERS}
    except (HeadroomError, OSError, subprocess.SubprocessError) as error:
        print(f"headroom: FAIL: {error}", file=sys.stderr)
        return 1

    print(table(devices, results))
    failures = [(corner, instance, margin, required(corner, instance))
                for corner, worst in results.items()
                for instance, (margin, _, _) in worst.items()
                if margin < required(corner, instance)]
    missing = [(corner, instance) for corner in CORNERS for instance, _, _ in devices
               if instance not in results.get(corner, {})]
    print()
    for corner, instance in missing:
        print(f"missing: {instance} at {corner}")
    for corner, instance, margin, limit in failures:
        print(f"below {limit * 1e3:.0f} mV: {instance} at {corner} ({margin * 1e3:.0f} mV)")
    if failures or missing:
        print("headroom: FAIL")
        return 1
    print(f"headroom: PASS (margin {MARGIN * 1e3:.0f} mV, tail {TAIL_MARGIN['ss_cold'] * 1e3:.0f} mV at ss_cold)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
