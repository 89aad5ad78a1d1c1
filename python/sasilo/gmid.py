import argparse
import concurrent.futures
import csv
import os
import subprocess
import tempfile
from pathlib import Path

CORNERS = {
    "tt": ("tt", 27),
    "ss_cold": ("ss", -40),
    "ss_hot": ("ss", 85),
    "ff_hot": ("ff", 85),
}
DEVICES = {"nfet_01v8": 1, "pfet_01v8": -1}
LENGTHS = (0.15, 0.25, 0.5, 1.0)
WIDTH = 10.0
QUANTITIES = ("id", "gm", "gds", "cgg")


def deck(device, corner, length, vds, library):
    process, temp = CORNERS[corner]
    sign = DEVICES[device]
    name = f"@m.xm1.msky130_fd_pr__{device}"
    probes = " ".join(f"{name}[{quantity}]" for quantity in QUANTITIES)
    diffusion = 0.29 * WIDTH
    return f"""* gm/ID sweep {device} {corner} L={length}
.lib {library} {process}
.temp {temp}
vd d 0 {sign * vds}
vg g 0 0
xm1 d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} nf=1 ad={diffusion} as={diffusion} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}
.control
set num_threads=1
save {probes}
dc vg 0 {sign * 1.8} {sign * 0.01}
set wr_singlescale
set wr_vecnames
wrdata table.txt {probes}
.endc
.end
"""


def sweep(device, corner, length, vds, library):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder)
        (path / "sweep.sp").write_text(deck(device, corner, length, vds, library))
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=path, capture_output=True, text=True)
        table = path / "table.txt"
        if done.returncode != 0 or not table.exists():
            raise RuntimeError(f"ngspice failed on {device} {corner} L={length}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        rows = [line.split() for line in table.read_text().splitlines()[1:] if line.strip()]
    result = []
    for row in rows:
        vgs, current, gm, gds, cgg = (abs(float(value)) for value in row)
        if current <= 0 or gm <= 0:
            continue
        result.append({
            "vgs": vgs,
            "id_per_um": current / WIDTH,
            "gm_id": gm / current,
            "gm_gds": gm / gds if gds > 0 else float("inf"),
            "ft_ghz": gm / (2 * 3.141592653589793 * cgg) / 1e9 if cgg > 0 else float("nan"),
        })
    if len(result) < 50:
        raise RuntimeError(f"the sweep of {device} {corner} L={length} gave {len(result)} usable points")
    return result


def main():
    parser = argparse.ArgumentParser(description="Writes gm/ID tables of the kit's 1.8 V devices, swept in ngspice at the sign-off corners.")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--vds", type=float, default=0.9)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.exists():
        raise SystemExit(f"no model library at {library}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(device, corner, length) for device in DEVICES for corner in CORNERS for length in LENGTHS]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        tables = pool.map(lambda job: sweep(*job, args.vds, library), jobs)
        for (device, corner, length), rows in zip(jobs, tables):
            path = out / f"{device}_{corner}_l{length:g}.csv"
            with path.open("w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
                writer.writeheader()
                writer.writerows(rows)
            print(f"wrote {path}")


if __name__ == "__main__":
    main()
