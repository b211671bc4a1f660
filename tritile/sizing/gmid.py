"""gm/ID tables of the thick-oxide transistors"""

import argparse
import bisect
import math
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
PREFIX = "sky130_fd_pr__"

# process, temperature in C and passive corner, as in signoff/linear_amp.limits.toml
CORNERS = {
    "tt": ("tt", 27, None),
    "ss": ("ss", 85, "high"),
    "ff": ("ff", -40, "low"),
    "sf": ("sf", 27, None),
    "fs": ("fs", 27, None),
}
LENGTHS_UM = (0.5, 0.75, 1, 2, 4)
DRAIN_VOLTAGES = (1.0, 0.2)
WIDTH_UM = 10
GATE_FIRST, GATE_STEP, GATE_POINTS = 0.2, 0.025, 125
NOISE_HZ = 1e6
TABLES = Path(__file__).resolve().parent / "tables"

COLUMNS = ("device", "corner", "l_um", "vds", "vgs", "id_a_per_um", "gm_id", "gds_id", "cgg_f_per_um",
           "cgs_f_per_um", "cgd_f_per_um", "ft_hz", "vth", "vdsat", "sid_1mhz")
NUMBERS = COLUMNS[2:]
PARAMETERS = ("id", "gm", "gds", "cgg", "cgs", "cgd", "cgso", "cgdo", "vth", "vdsat")


class TableError(ValueError):
    pass


# Generator

def pdk_root():
    if not os.environ.get("PDK_ROOT"):
        raise TableError("PDK_ROOT is not set, so the kit's models cannot be found")
    return Path(os.environ["PDK_ROOT"])


def library_file():
    return pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"


def model_header(corner):
    """Model cards of one corner, written out as the sign-off tool does."""
    process, temperature, passive = CORNERS[corner]
    path = library_file()
    if not path.is_file():
        raise TableError(f"model library {path} is missing")
    found = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise TableError(f"{path} has no section {process}")
    lines = []
    for line in found[1].split("\n"):
        if line.startswith(".include "):
            name = line.split()[1].strip('"')
            lines.append(f".include {path.parent / name}")
        elif line.startswith("."):
            lines.append(line)
    text = "\n".join(lines)

    # Swap in the corner's passives, because every transistor section of the kit keeps them nominal.
    if passive:
        text = text.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        text = text.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
    return f"{text}\n.temp {temperature}\n"


def simulator():
    """Name and version of the ngspice on PATH."""
    try:
        result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise TableError("ngspice is not on PATH") from None
    found = re.search(r"ngspice-\S+", result.stdout)
    if not found:
        raise TableError(f"ngspice --version printed no version: {result.stdout!r}")
    return found[0]


def kit_files(corner):
    return [line.split()[1] for line in model_header(corner).split("\n") if line.startswith(".include ")]


def gate_voltages():
    return [round(GATE_FIRST + GATE_STEP * step, 4) for step in range(GATE_POINTS)]


def instance(device):
    return f"@m.xm.m{PREFIX}{device}"


def deck(device, corner, length_um):
    """A DC sweep of the gate and a noise run at every gate voltage, for each drain voltage."""
    sign = -1 if device.startswith("pfet") else 1
    probe = instance(device)
    vectors = " ".join(f"{probe}[{name}]" for name in PARAMETERS)
    first, last = sign * GATE_FIRST, sign * gate_voltages()[-1]
    lines = [
        f"* gm/ID sweep of {PREFIX}{device}, W = {WIDTH_UM} um, L = {length_um} um, corner {corner}",
        model_header(corner).rstrip(),
        f"Xm d g 0 0 {PREFIX}{device} W={WIDTH_UM} L={length_um} nf=1 m=1 mult=1",
        f"Vd d 0 dc {sign * DRAIN_VOLTAGES[0]}",
        f"Vg g 0 dc {first} ac 1",
        "Hsense out 0 Vd 1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        f"save all {vectors}",
    ]
    for drain in DRAIN_VOLTAGES:
        lines += [
            f"alter vd dc = {sign * drain}",
            f"dc Vg {first} {last} {sign * GATE_STEP}",
            f"wrdata dc_{drain} {vectors}",
            "destroy all",
            f"foreach vgate {' '.join(f'{sign * gate:.4f}' for gate in gate_voltages())}",
            "  alter vg dc = $vgate",
            f"  noise v(out) vg lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
            f"  echo noise_at {drain} $vgate",
            "  print onoise_spectrum",
            "  destroy all",
            "end",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(text, folder):
    """Run one deck in its own folder and return the standard output."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "deck.spice").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=environment,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise TableError("ngspice is not on PATH") from None
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    errors = [line.strip() for line in (result.stdout + result.stderr).split("\n") if re.search(r"error\b", line, re.I)]
    if result.returncode or errors:
        raise TableError(f"ngspice failed in {folder} (exit {result.returncode}): {'; '.join(errors[:3])}")
    return result.stdout


def read_wrdata(path, count):
    """Columns of a wrdata file with one scale, checked for the expected row count."""
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    if len(rows) != count or any(len(row) != len(names) for row in rows):
        raise TableError(f"{path} holds {len(rows)} rows of {len(names)} columns, expected {count} rows")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def read_noise(stdout, drain, count):
    values = {}
    gate = None
    for line in stdout.split("\n"):
        words = line.split()
        if words[:1] == ["noise_at"]:
            gate = (float(words[1]), float(words[2]))
        elif words[:2] == ["onoise_spectrum", "="] and gate is not None:
            values[gate] = float(words[2])
            gate = None
    found = {abs(vgs): value for (vds, vgs), value in values.items() if vds == drain}
    if len(found) != count:
        raise TableError(f"noise run at vds = {drain} V gave {len(found)} points, expected {count}")
    return found


def sweep(device, corner, length_um, folder):
    """Table rows of one device, corner and length."""
    stdout = run_ngspice(deck(device, corner, length_um), folder)
    probe = instance(device)
    gates = gate_voltages()
    rows = []
    for drain in DRAIN_VOLTAGES:
        data = read_wrdata(folder / f"dc_{drain}", len(gates))
        noise = read_noise(stdout, drain, len(gates))
        for index, gate in enumerate(gates):
            swept = abs(data["v-sweep"][index])
            if abs(swept - gate) > 1e-6:
                raise TableError(f"{folder}: sweep point {index} is at {swept} V, expected {gate} V")
            value = {name: data[f"{probe}[{name}]"][index] for name in PARAMETERS}
            current = abs(value["id"])
            gm = abs(value["gm"])
            cgg = value["cgg"] + value["cgso"] + value["cgdo"]
            rows.append({
                "device": device, "corner": corner, "l_um": length_um, "vds": drain, "vgs": gate,
                "id_a_per_um": current / WIDTH_UM,
                "gm_id": gm / current,
                "gds_id": abs(value["gds"]) / current,
                "cgg_f_per_um": cgg / WIDTH_UM,
                "cgs_f_per_um": (value["cgso"] - value["cgs"]) / WIDTH_UM,
                "cgd_f_per_um": (value["cgdo"] - value["cgd"]) / WIDTH_UM,
                "ft_hz": gm / (2 * math.pi * cgg),
                "vth": abs(value["vth"]),
                "vdsat": abs(value["vdsat"]),
                "sid_1mhz": noise[gate] if math.isfinite(noise[gate]) and noise[gate] > 0 else None,
            })
    return rows


def missing_noise(rows):
    """Where the noise column is empty, as one phrase a length and drain voltage."""
    gaps = {}
    for row in rows:
        if row["sid_1mhz"] is None:
            gaps.setdefault((row["l_um"], row["vds"]), []).append(row["vgs"])
    return [f"L = {length:g} um, vds = {drain:g} V, vgs = {min(gates):g} to {max(gates):g} V ({len(gates)} points)"
            for (length, drain), gates in sorted(gaps.items())]


def table_header(device, corner, rows):
    """Comment lines at the top of a table file."""
    process, temperature, _ = CORNERS[corner]
    if device.startswith("pfet"):
        bias = "Source and bulk are at 0 V, the gate at -vgs and the drain at -vds."
    else:
        bias = "Source and bulk are at 0 V, the gate at vgs and the drain at vds."
    lines = [
        f"{PREFIX}{device} at corner {corner} ({process}, {temperature} C).",
        "Generated file, do not edit by hand. Regenerate it with:",
        "  python3 -m tritile.sizing.gmid --out tritile/sizing/tables --jobs N",
        "Models (under $PDK_ROOT):",
        *(f"  {Path(path).relative_to(pdk_root())}" for path in kit_files(corner)),
        f"Simulator: {simulator()}, with set ngbehavior=hsa and one thread a run.",
        f"Bias: W = {WIDTH_UM} um in one finger, L = {', '.join(f'{length:g}' for length in LENGTHS_UM)} um,"
        f" vds = {' and '.join(f'{drain:g}' for drain in DRAIN_VOLTAGES)} V,"
        f" vgs = {GATE_FIRST:g} to {gate_voltages()[-1]:g} V in {GATE_STEP * 1000:g} mV steps.",
        bias,
        "vgs, vds, vth and vdsat are magnitudes, in V. vth and vdsat are the model's values at the bias.",
        "id_a_per_um is the channel current over W (A/um). gm_id and gds_id are in 1/V.",
        "cgg is the whole gate capacitance and cgs and cgd its parts to source and drain, overlaps included (F/um).",
        "ft_hz is gm / (2 pi cgg).",
        f"sid_1mhz is the drain current noise of the {WIDTH_UM} um device at {NOISE_HZ / 1e6:g} MHz"
        " (A/sqrt(Hz)), from .noise at every point.",
    ]
    gaps = missing_noise(rows)
    if gaps:
        lines.append("sid_1mhz is left empty where the kit's noise model returns no real value (NaN) in deep triode:")
        lines += [f"  {gap}" for gap in gaps]
    return "".join(f"# {line}\n" for line in lines)


def format_row(row):
    words = [row["device"], row["corner"], f"{row['l_um']:g}", f"{row['vds']:g}", f"{row['vgs']:g}"]
    words += ["" if row[name] is None else f"{row[name]:.5g}" for name in NUMBERS[3:]]
    return ",".join(words) + "\n"


def write_table(path, device, corner, rows):
    rows = sorted(rows, key=lambda row: (row["l_um"], -row["vds"], row["vgs"]))
    text = table_header(device, corner, rows) + ",".join(COLUMNS) + "\n" + "".join(map(format_row, rows))
    partial = path.with_suffix(".part")
    partial.write_text(text)
    partial.replace(path)


def generate(out, jobs):
    out.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    tasks = [(device, corner, length) for device in DEVICES for corner in CORNERS for length in LENGTHS_UM]
    results = {}
    with tempfile.TemporaryDirectory(prefix="gmid_") as scratch:

        def work(task):
            device, corner, length = task
            print(f"sweeping {device.split('_')[0]} L={length:g} at {corner}", flush=True)
            folder = Path(scratch, f"{device}_{corner}_l{length:g}")
            return task, sweep(device, corner, length, folder)

        # stop the queued sweeps on the first failure
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = [pool.submit(work, task) for task in tasks]
            try:
                for future in futures:
                    task, rows = future.result()
                    results[task] = rows
            except BaseException:
                pool.shutdown(cancel_futures=True)
                raise

    # write one file a device and corner
    for device in DEVICES:
        for corner in CORNERS:
            rows = [row for length in LENGTHS_UM for row in results[device, corner, length]]
            path = out / f"{device}_{corner}.csv"
            write_table(path, device, corner, rows)
            print(f"wrote {path} ({len(rows)} rows)", flush=True)
    print(f"generated {len(tasks)} sweeps in {time.monotonic() - started:.1f} s with {jobs} jobs", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tritile.sizing.gmid", description="Generate the gm/ID tables.")
    parser.add_argument("--out", type=Path, default=TABLES, help="folder of the tables")
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    try:
        generate(arguments.out, arguments.jobs)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


# Reader

@dataclass
class Sweep:
    """One gate sweep of one device, corner, length and drain voltage, in rising vgs."""
    device: str
    corner: str
    length_um: float
    vds: float
    path: Path
    rows: list

    def column(self, name):
        return [row[name] for row in self.rows]


def device_name(device):
    """Table name of a device, given as nfet, nfet_g5v0d10v5 or the full kit name."""
    name = str(device).removeprefix(PREFIX)
    name = {"nfet": DEVICES[0], "pfet": DEVICES[1]}.get(name, name)
    if name not in DEVICES:
        raise TableError(f"no table for device {device!r}: the tables hold {', '.join(DEVICES)}")
    return name


def read_table(path):
    """Rows of one table file, every value checked."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table file {path} is missing")
    rows = []
    header = None
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(",")
        if header is None:
            if tuple(words) != COLUMNS:
                raise TableError(f"{path}:{number}: column names {line!r} differ from {','.join(COLUMNS)}")
            header = words
            continue
        if len(words) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(words)} fields, expected {len(COLUMNS)}: {line!r}")
        row = dict(zip(COLUMNS[:2], words[:2]))
        for name, word in zip(NUMBERS, words[2:]):
            if name == "sid_1mhz" and not word:
                row[name] = None
                continue
            try:
                value = float(word)
            except ValueError:
                raise TableError(f"{path}:{number}: {name} = {word!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: {name} = {word!r} is not finite")
            row[name] = value
        rows.append(row)
    if header is None or not rows:
        raise TableError(f"{path} holds no table")
    return rows


def load(device, corner, length_um, vds=1.0, folder=None):
    """The gate sweep of one device, corner, length and drain voltage."""
    device = device_name(device)
    path = Path(folder or TABLES) / f"{device}_{corner}.csv"
    if corner not in CORNERS and not path.is_file():
        raise TableError(f"no table for corner {corner!r}: the corners are {', '.join(CORNERS)}")
    rows = read_table(path)

    # check the file against its own name
    for row in rows:
        if (row["device"], row["corner"]) != (device, corner):
            raise TableError(f"{path} holds a row of {row['device']} at {row['corner']}")
    lengths = sorted({row["l_um"] for row in rows})
    if not any(math.isclose(length, length_um, rel_tol=1e-9) for length in lengths):
        raise TableError(f"{path} has no length {length_um} um (it has {', '.join(f'{x:g}' for x in lengths)} um)")
    rows = [row for row in rows if math.isclose(row["l_um"], length_um, rel_tol=1e-9)]
    drains = sorted({row["vds"] for row in rows})
    if not any(math.isclose(drain, vds, rel_tol=1e-9) for drain in drains):
        raise TableError(f"{path} has no vds = {vds} V at L = {length_um} um (it has {drains})")
    rows = sorted((row for row in rows if math.isclose(row["vds"], vds, rel_tol=1e-9)), key=lambda row: row["vgs"])
    gates = [row["vgs"] for row in rows]
    if len(rows) < 2 or any(b <= a for a, b in zip(gates, gates[1:])):
        raise TableError(f"{path}: the sweep at L = {length_um} um, vds = {vds} V has repeated or too few vgs points")
    return Sweep(device, corner, length_um, vds, path, rows)


# columns interpolated on a log scale
LOGARITHMIC = ("id_a_per_um", "sid_1mhz", "ft_hz")


def row_at(table, index, fraction):
    """A row between points index and index + 1 of a sweep."""
    low, high = table.rows[index], table.rows[index + 1]
    row = {"device": table.device, "corner": table.corner}
    for name in NUMBERS:
        if low[name] is None or high[name] is None:
            row[name] = None
        elif name in LOGARITHMIC and low[name] > 0 and high[name] > 0:
            row[name] = math.exp(math.log(low[name]) + fraction * (math.log(high[name]) - math.log(low[name])))
        else:
            row[name] = low[name] + fraction * (high[name] - low[name])
    return row


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"{what} = {value!r} is not a finite number")
    return float(value)


def strong_branch(table):
    """Index of the gm/ID peak, from which gm/ID falls without a break toward strong inversion.

    Below this peak the kit's models wander: gm/ID dips and rises again in deep weak inversion, and
    the plateau carries wiggles in its fifth digit. Those points are not used for sizing.
    """
    values = table.column("gm_id")
    peak = len(values) - 1
    while peak > 0 and values[peak - 1] > values[peak]:
        peak -= 1
    if peak == len(values) - 1:
        raise TableError(f"{table.path}: gm/ID does not fall toward strong inversion "
                         f"(L = {table.length_um:g} um, vds = {table.vds:g} V)")
    return peak


def at_gm_id(table, gm_id):
    """The row at a gm/ID, on the branch from the gm/ID peak toward strong inversion."""
    gm_id = finite(gm_id, "gm/ID")
    peak = strong_branch(table)
    values = table.column("gm_id")
    where = f"{table.device} at {table.corner}, L = {table.length_um:g} um, vds = {table.vds:g} V"
    if gm_id > values[peak]:
        raise TableError(f"gm/ID = {gm_id:g} 1/V is above the table maximum {values[peak]:g} 1/V, "
                         f"at vgs = {table.rows[peak]['vgs']:g} V ({where})")
    if gm_id < values[-1]:
        raise TableError(f"gm/ID = {gm_id:g} 1/V is below the table minimum {values[-1]:g} 1/V ({where})")

    # search the falling branch in rising order
    falling = [-value for value in values[peak:]]
    index = peak + max(0, min(bisect.bisect_left(falling, -gm_id) - 1, len(falling) - 2))
    low, high = values[index], values[index + 1]
    return row_at(table, index, (low - gm_id) / (low - high))


def at_current_density(table, id_per_um):
    """The row at a drain current per um of width."""
    id_per_um = finite(id_per_um, "current density")
    currents = table.column("id_a_per_um")
    where = f"{table.device} at {table.corner}, L = {table.length_um:g} um, vds = {table.vds:g} V"
    for index in range(len(currents) - 1):
        if not 0 < currents[index] < currents[index + 1]:
            raise TableError(f"{table.path}: current density does not rise at vgs = {table.rows[index + 1]['vgs']} V")
    if not currents[0] <= id_per_um <= currents[-1]:
        raise TableError(f"current density {id_per_um:g} A/um is outside the table, "
                         f"{currents[0]:g} to {currents[-1]:g} A/um ({where})")
    index = max(0, min(bisect.bisect_left(currents, id_per_um) - 1, len(currents) - 2))
    low, high = math.log(currents[index]), math.log(currents[index + 1])
    return row_at(table, index, (math.log(id_per_um) - low) / (high - low))


def width_for(table, gm_id, current):
    """Width in um that carries a drain current (A) at a gm/ID."""
    current = finite(current, "drain current")
    if current <= 0:
        raise TableError(f"drain current = {current!r} A must be positive")
    return current / at_gm_id(table, gm_id)["id_a_per_um"]


def drain_noise(table, id_per_um, width_um):
    """Drain current noise (A/sqrt(Hz)) at 1 MHz of a device of a given width at a current density.

    At a fixed current density a wider device acts as parallel copies of the table device with
    independent noise, so the power density of both the thermal and the flicker term grows with W
    and the amplitude with sqrt(W). The 1/W law of flicker noise holds for the gate-referred density
    S_id / gm**2, not for S_id. Against fresh .noise runs of a 40/2 um nfet at 50 uA at tt, in one
    finger and in four fingers of 10 um, the scaled value was within 0.1 %.
    """
    width_um = finite(width_um, "width")
    if width_um <= 0:
        raise TableError(f"width = {width_um!r} um must be positive")
    row = at_current_density(table, id_per_um)
    if row["sid_1mhz"] is None:
        raise TableError(f"{table.path} has no noise at {id_per_um:g} A/um (vgs = {row['vgs']:.3f} V, "
                         f"L = {table.length_um:g} um, vds = {table.vds:g} V)")
    return row["sid_1mhz"] * math.sqrt(width_um / WIDTH_UM)


if __name__ == "__main__":
    sys.exit(main())
