"""Stage-by-stage delays of a chain, OpenSTA against ngspice, for the rising clock edge at VDD.

.venv/bin/python tools/stage_delays.py build/chain/hd_clkinv_4
Reads chain.json, chain.sp and the VDD arrivals of sta.json, runs chain.sp with ngspice in batch mode
and prints each stage's delay from its input 50% crossing to its output 50% crossing.
"""

import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path


def main():
    folder = Path(sys.argv[1])
    chain = json.loads((folder / "chain.json").read_text())
    sta = json.loads((folder / "sta.json").read_text())
    vdd = chain["vdd"]
    nets = ["clk_in"] + [f"n{index}" for index in range(1, chain["stages"])] + ["clk_out"]
    inverting = chain["inverting"]

    # cumulative arrivals of the rising clk_in edge, from OpenSTA
    sta_times = [0.0]
    for row in sta["arrivals_vdd"]:
        output_rises = (row["stage"] % 2 == 0) if inverting else True
        key = "rise" if output_rises else "fall"
        sta_times.append((row[f"{key}_arrival_ns"] - row[f"{key}_launch_ns"]) * 1e3)

    # the same crossings from ngspice
    half = vdd / 2
    lines = [line for line in (folder / "chain.sp").read_text().splitlines() if line.strip().lower() != ".end"]
    lines.append(f".tran 1p {2 * chain['period_ns'] / 2 + 3 * sta_times[-1] / 1e3:.4f}n 0 1p")
    for index, net in enumerate(nets[1:], start=1):
        sense = "FALL" if inverting and index % 2 == 1 else "RISE"
        lines.append(f".meas tran d{index} TRIG v(clk_in) VAL={half} RISE=1 TARG v({net}) VAL={half} {sense}=1")
    lines += [".control", "set num_threads=1", ".endc", ".end", ""]
    with tempfile.TemporaryDirectory() as run:
        deck = Path(run) / "stages.sp"
        deck.write_text("\n".join(lines))
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=600,
                              env={**os.environ, "OMP_NUM_THREADS": "1"})
    if done.returncode != 0:
        print(done.stdout[-2000:] + done.stderr[-2000:], file=sys.stderr)
        return 1
    spice_times = [0.0]
    for index in range(1, len(nets)):
        found = [line for line in done.stdout.splitlines() if line.split() and line.split()[0] == f"d{index}"]
        if len(found) != 1 or "failed" in found[0]:
            print(f"no measurement d{index} in the ngspice output", file=sys.stderr)
            return 1
        spice_times.append(float(found[0].split("=")[1].split()[0]) * 1e12)

    print(f"{folder.name} at {vdd} V, rising clk_in: stage delays in ps")
    print("  stage  net       OpenSTA  ngspice  difference")
    for index in range(1, len(nets)):
        sta_delay = sta_times[index] - sta_times[index - 1]
        spice_delay = spice_times[index] - spice_times[index - 1]
        print(f"  {index:5d}  {nets[index]:8s} {sta_delay:8.2f} {spice_delay:8.2f} {sta_delay - spice_delay:+9.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
