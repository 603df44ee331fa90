"""gm/ID tables of the SKY130 devices."""

import argparse
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from singlespike.measure import MeasurementError, read_wrdata

DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
CORNERS = ("tt", "ss", "ff")

# pfet_01v8_lvt has no bin below 0.35 um nor above 20 um, so every device spans 0.5 to 20 um
LENGTHS_UM = (0.5, 1.0, 2.0, 4.0, 6.0, 8.0, 12.0, 16.0, 18.0, 20.0)

WIDTH_UM = 10.0
DIFFUSION_UM = 0.29
VDS = 0.9
VGS_MAX = 1.8
VGS_STEPS = 180
FLICKER_HZ = 100.0
TEMPERATURE = 27
PARALLEL_RUNS = 2
RUN_TIMEOUT_S = 900

COLUMNS = (
    "length_um", "width_um", "vgs_v", "vds_v", "id_a", "id_w_a_per_um", "gm_s", "gds_s", "cgg_f",
    "vth_v", "gm_id_per_v", "gm_gds", "ft_hz", "flicker_v2_um2_per_hz",
)

# Summary point
SUMMARY_CURRENT_A = 1e-6
SUMMARY_WIDTH_UM = 10.0
SUMMARY_RATIO_LENGTH_UM = 1.0
SUMMARY_LENGTH_UM = 4.0
SUMMARY_GM_ID = 10.0


class TableError(ValueError):
    pass


def library_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    return path


def instance_name(device):
    return f"m.xm1.msky130_fd_pr__{device}"


def gate_voltages():
    return [VGS_MAX * step / VGS_STEPS for step in range(VGS_STEPS + 1)]


def sweep_deck(device, corner, library, lengths=LENGTHS_UM):
    if device not in DEVICES:
        raise TableError(f"unknown device {device}")
    sign = -1 if device.startswith("pfet") else 1
    instance = instance_name(device)
    probes = " ".join(f"@{instance}[{name}]" for name in ("id", "gm", "gds", "cgg", "vth"))
    area = WIDTH_UM * DIFFUSION_UM
    perimeter = 2 * (WIDTH_UM + DIFFUSION_UM)
    gates = " ".join(f"{sign * vgs:.4f}" for vgs in gate_voltages())

    lines = [
        f"* gm/ID sweep of sky130_fd_pr__{device} at {corner}",
        f".lib {library} {corner}",
        f".temp {TEMPERATURE}",
        f".param length={lengths[0]}",
        f"xm1 d g 0 0 sky130_fd_pr__{device} w={WIDTH_UM} l={{length}} "
        f"ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}",
        f"vd d 0 {sign * VDS}",
        "vg g 0 dc 0 ac 1",
        "hsense sense 0 vd 1",
        ".control",
        "set num_threads=1",
        "set sqrnoise",
        "set wr_singlescale",
    ]
    for index, length in enumerate(lengths):
        lines += [
            f"alterparam length={length}",
            "reset",
            f"echo table_length {length}",
            "set wr_vecnames",
            "unset appendwrite",
            f"save {probes}",
            f"dc vg 0 {sign * VGS_MAX} {sign * VGS_MAX / VGS_STEPS:.6f}",
            f"wrdata dc_{index}.txt {probes}",
            "destroy",
            "delete all",
            "unset wr_vecnames",
            "set appendwrite",
            f"foreach vgate {gates}",
            "  alter vg dc = $vgate",
            f"  noise v(sense) vg lin 1 {FLICKER_HZ} {FLICKER_HZ} 1",
            "  let gate = $vgate",
            f"  wrdata noise_{index}.txt gate inoise_spectrum onoise_spectrum onoise.{instance}.1overf",
            "  destroy",
            "end",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _log_errors(log):
    return [line for line in log.splitlines() if line.lstrip().lower().startswith("error") or "aborted" in line]


def _read_noise_rows(path, count):
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 5:
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected 5")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TableError(f"{path}:{number}: garbled number") from None
    if len(rows) != count:
        raise TableError(f"{path}: {len(rows)} noise points, expected {count}")
    return np.array(rows)


def _table_rows(folder, device, lengths):
    instance = instance_name(device)
    gates = np.array(gate_voltages())
    blocks = []
    for index, length in enumerate(lengths):
        try:
            sweep = read_wrdata(folder / f"dc_{index}.txt")
            probe = {name: np.abs(sweep.vector(f"@{instance}[{name}]")) for name in ("id", "gm", "gds", "cgg", "vth")}
        except MeasurementError as error:
            raise TableError(str(error)) from None
        vgs = np.abs(sweep.scale)
        if vgs.size != gates.size or np.max(np.abs(vgs - gates)) > 1e-6:
            raise TableError(f"dc sweep at L = {length} um does not match the gate grid")

        # Refer the flicker part of the drain noise to the gate
        noise = _read_noise_rows(folder / f"noise_{index}.txt", gates.size)
        if np.max(np.abs(np.abs(noise[:, 1]) - gates)) > 1e-6:
            raise TableError(f"noise points at L = {length} um do not match the gate grid")
        input_total, output_total, output_flicker = noise[:, 2], noise[:, 3], noise[:, 4]
        if np.any(output_total <= 0):
            raise TableError(f"zero output noise at L = {length} um")
        flicker = input_total * output_flicker / output_total

        block = np.column_stack([
            np.full_like(vgs, length),
            np.full_like(vgs, WIDTH_UM),
            vgs,
            np.full_like(vgs, VDS),
            probe["id"],
            probe["id"] / WIDTH_UM,
            probe["gm"],
            probe["gds"],
            probe["cgg"],
            probe["vth"],
            probe["gm"] / probe["id"],
            probe["gm"] / probe["gds"],
            probe["gm"] / (2 * math.pi * probe["cgg"]),
            flicker * WIDTH_UM * length,
        ])
        if not np.all(np.isfinite(block)):
            raise TableError(f"value that is not finite at L = {length} um")
        blocks.append(block)
    return np.vstack(blocks)


def run_sweep(device, corner, folder, lengths=LENGTHS_UM, timeout=RUN_TIMEOUT_S):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in list(folder.glob("dc_*.txt")) + list(folder.glob("noise_*.txt")):
        stale.unlink()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "sweep.sp").write_text(sweep_deck(device, corner, library_path(), lengths))

    # Run ngspice
    try:
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise TableError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise TableError(f"{device} {corner}: ngspice ran past {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / "sweep.log").write_text(log)
    errors = _log_errors(log)
    if result.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit code {result.returncode}"
        raise TableError(f"{device} {corner}: ngspice failed ({shown}), see {folder / 'sweep.log'}")
    return _table_rows(folder, device, lengths)


def write_table(path, rows):
    path = Path(path)
    with path.open("w") as stream:
        stream.write(",".join(COLUMNS) + "\n")
        for row in rows:
            stream.write(",".join(f"{value:.6e}" for value in row) + "\n")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise TableError(f"{path}: no data")
    names = [name.strip() for name in lines[0].split(",")]
    missing = [name for name in ("length_um", "gm_id_per_v", "id_w_a_per_um") if name not in names]
    if missing:
        raise TableError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(names):
            raise TableError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: garbled number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: value that is not finite")
        rows.append(values)
    data = np.array(rows)
    device, _, corner = path.stem.rpartition("_")
    return Table({name: data[:, index] for index, name in enumerate(names)}, device, corner)


def load(folder, device, corner):
    return read_table(Path(folder) / f"{device}_{corner}.csv")


def _interpolate(x, xs, ys):
    if np.all(ys > 0):
        return float(np.exp(np.interp(x, xs, np.log(ys))))
    return float(np.interp(x, xs, ys))


class Table:
    def __init__(self, columns, device="", corner=""):
        self.columns = columns
        self.device = device
        self.corner = corner
        self.lengths = np.unique(columns["length_um"])

    def _curve(self, length):
        rows = np.nonzero(np.isclose(self.columns["length_um"], length, rtol=1e-9, atol=0))[0]
        if "vgs_v" in self.columns:
            rows = rows[np.argsort(self.columns["vgs_v"][rows])]

        # Keep the branch above the gm/ID peak where gm/ID falls monotonically
        gm_id = self.columns["gm_id_per_v"][rows]
        rows = rows[int(np.argmax(gm_id)):]
        kept = [rows[0]]
        for row in rows[1:]:
            if self.columns["gm_id_per_v"][row] < self.columns["gm_id_per_v"][kept[-1]]:
                kept.append(row)
        if len(kept) < 2:
            raise TableError(f"L = {length} um has fewer than two points")
        return np.array(kept)

    def _on_length(self, name, gm_id, length):
        if name not in self.columns:
            raise TableError(f"no column {name}")
        rows = self._curve(length)[::-1]
        gm_ids = self.columns["gm_id_per_v"][rows]
        if not gm_ids[0] <= gm_id <= gm_ids[-1]:
            raise TableError(f"gm/ID = {gm_id:g} is outside {gm_ids[0]:.3g} to {gm_ids[-1]:.3g} at L = {length} um")
        return _interpolate(gm_id, gm_ids, self.columns[name][rows])

    def _across_lengths(self, value_at, length):
        exact = self.lengths[np.isclose(self.lengths, length, rtol=1e-9, atol=0)]
        if exact.size:
            return value_at(exact[0])
        if not self.lengths[0] < length < self.lengths[-1]:
            raise TableError(f"L = {length} um is outside the table's {self.lengths[0]:g} to {self.lengths[-1]:g} um")

        # Interpolate between the two nearest lengths in log L
        upper = int(np.searchsorted(self.lengths, length))
        short, long = self.lengths[upper - 1], self.lengths[upper]
        values = np.array([value_at(short), value_at(long)])
        return _interpolate(math.log(length), np.log([short, long]), values)

    def at(self, name, gm_id, length):
        return self._across_lengths(lambda table_length: self._on_length(name, gm_id, table_length), length)

    def current_density(self, gm_id, length):
        return self.at("id_w_a_per_um", gm_id, length)

    def width(self, current, gm_id, length):
        return current / self.current_density(gm_id, length)

    def intrinsic_gain(self, gm_id, length):
        return self.at("gm_gds", gm_id, length)

    def flicker(self, gm_id, length):
        return self.at("flicker_v2_um2_per_hz", gm_id, length)

    def gm_id(self, current_density, length):
        def on_length(table_length):
            rows = self._curve(table_length)
            densities = self.columns["id_w_a_per_um"][rows]
            if not densities[0] <= current_density <= densities[-1]:
                raise TableError(
                    f"ID/W = {current_density:g} A/um is outside {densities[0]:.3g} to {densities[-1]:.3g} at L = {table_length} um")
            return _interpolate(math.log(current_density), np.log(densities), self.columns["gm_id_per_v"][rows])
        return self._across_lengths(on_length, length)


def summary(table):
    return {
        "gm_id": table.gm_id(SUMMARY_CURRENT_A / SUMMARY_WIDTH_UM, SUMMARY_RATIO_LENGTH_UM),
        "gain": table.intrinsic_gain(SUMMARY_GM_ID, SUMMARY_LENGTH_UM),
        "ft_hz": table.at("ft_hz", SUMMARY_GM_ID, SUMMARY_LENGTH_UM),
        "flicker": table.flicker(SUMMARY_GM_ID, SUMMARY_LENGTH_UM),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m singlespike.tables", description="Sweep the devices into gm/ID tables.")
    parser.add_argument("--out", default="build/tables", help="output folder (default build/tables)")
    parser.add_argument("--devices", nargs="+", default=DEVICES, choices=DEVICES)
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(device, corner) for device in arguments.devices for corner in arguments.corners]
    print(f"sweeping {len(jobs)} device corners, {PARALLEL_RUNS} ngspice runs at a time, into {out}", flush=True)

    # Sweep every device and corner
    failures = []
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {pool.submit(run_sweep, device, corner, out / "runs" / f"{device}_{corner}"): (device, corner) for device, corner in jobs}
        for future in as_completed(futures):
            device, corner = futures[future]
            try:
                rows = future.result()
            except TableError as error:
                failures.append(f"{device} {corner}: {error}")
                print(f"  {device} {corner}: FAILED: {error}", flush=True)
                continue
            write_table(out / f"{device}_{corner}.csv", rows)
            print(f"  {device} {corner}: {len(rows)} points, {time.monotonic() - start:.0f} s", flush=True)

    # Summarise the tables
    print()
    print(f"{'device':<16}{'corner':<8}{'gm/ID at 1 uA':>15}{'gm/gds':>10}{'fT':>10}{'flicker x area':>16}")
    print(f"{'':<16}{'':<8}{'W/L = 10/1':>15}{'L = 4 um, gm/ID = 10 S/A':>36}")
    print(f"{'':<16}{'':<8}{'S/A':>15}{'':>10}{'MHz':>10}{'V^2 um^2/Hz':>16}")
    for device, corner in jobs:
        path = out / f"{device}_{corner}.csv"
        if not path.is_file():
            continue
        try:
            figures = summary(read_table(path))
        except TableError as error:
            failures.append(f"{device} {corner}: {error}")
            print(f"{device:<16}{corner:<8}  {error}")
            continue
        print(f"{device:<16}{corner:<8}{figures['gm_id']:>15.2f}{figures['gain']:>10.1f}"
              f"{figures['ft_hz'] / 1e6:>10.1f}{figures['flicker']:>16.3e}")

    if failures:
        print(f"\n{len(failures)} of {len(jobs)} sweeps failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
