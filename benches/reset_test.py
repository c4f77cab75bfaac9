#!/usr/bin/env python3
"""Reset test of rx_logic in Icarus: every output bit at every ck2 edge after reset is released."""

import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches" / "reset_tb.sv"
UNKNOWN = set("xXzZ")
KNOWN = set("01")


def count_unknowns(lines):
    """Unknown bits, checked bits and edges from the testbench's printout.

    The printout is a width line, one check line an edge with every output bit, and a done line
    with the edge count. Anything else, a short or long bit string, a skipped edge or a missing
    line raises ValueError, so a garbled run can never pass."""
    width = None
    done = None
    edges = unknown = checked = 0
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if len(words) == 2 and words[0] == "width" and width is None and words[1].isdigit():
            width = int(words[1])
            if width == 0:
                raise ValueError(f"line {number}: no output bits to check")
        elif len(words) == 3 and words[0] == "check" and width is not None and done is None:
            if words[1] != str(edges):
                raise ValueError(f"line {number}: edge {words[1]} where edge {edges} was due")
            bits = words[2]
            if len(bits) != width or not set(bits) <= UNKNOWN | KNOWN:
                raise ValueError(f"line {number}: {bits!r} is not {width} output bits")
            unknown += sum(bit in UNKNOWN for bit in bits)
            checked += width
            edges += 1
        elif len(words) == 2 and words[0] == "done" and done is None and words[1].isdigit():
            done = int(words[1])
            if done != edges:
                raise ValueError(f"line {number}: {done} edges announced, {edges} checked")
        else:
            raise ValueError(f"line {number} is not understood: {line!r}")
    if width is None or done is None or edges == 0:
        raise ValueError("the printout has no width line, no checked edge or no done line")
    return unknown, checked, edges


def run(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise RuntimeError("rtl/ holds no SystemVerilog")

    image = folder / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wno-sensitivity-entire-vector", "-s", "reset_tb",
                               "-o", str(image), str(TESTBENCH), *map(str, sources)],
                              capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        errors = [line for line in compiled.stderr.splitlines() if "error" in line.lower()]
        raise RuntimeError("iverilog failed, log in compile.log:\n" + "\n".join(errors[:20]))

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise RuntimeError(f"vvp failed with exit code {simulated.returncode}:\n{simulated.stderr}")
    if simulated.stderr.strip():
        raise RuntimeError(f"vvp wrote to stderr:\n{simulated.stderr}")
    return count_unknowns(simulated.stdout.splitlines())


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        unknown, checked, edges = run(folder)
    except (RuntimeError, ValueError) as problem:
        print(f"reset test failed: {problem}", file=sys.stderr)
        return 1
    print(f"reset test: {edges} ck2 edges after reset, {checked // edges} output bits at each")
    print(f"unknown_outputs = {unknown}")
    print(f"outputs_checked = {checked}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
