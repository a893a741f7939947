#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# charge_match.py : the packet bench's charge against the pixel's charge per count
# ------------------------------------------------------------------------------
"""DR-7: the packet bench (ideal trigger on the one-shot's COMP input) against the
free-running pixel, both at code 27 on this corner's netlist.

The pixel's charge per count is the inverse slope of rate against current between
0.5 and 2 nA, (I_2n - I_0.5n) / (rate_2n - rate_0.5n), which the count deck prints
as q_per_count_fc. The packet is the packet deck's q_fc (half the charge into IN
over one chopper cycle), run at the count deck's code. Both decks run unchanged,
each after this corner's header ($SIGNOFF_HEADER) and cells ($SIGNOFF_NETLIST);
their own includes of cells that the netlist already holds are dropped, as
signoff drops them for a deck. Prints q_packet_fc, q_count_fc and
charge_match_pct = |q_packet / q_count - 1| in %. Exits non-zero when either
simulation fails or a figure is missing.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

CODE = os.environ.get("SIGNOFF_CODE", "27")
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.M | re.I)


def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def inline(path, listed, root):
    """The deck with its .include lines expanded, less files whose subcircuits are all listed."""
    out = []
    for line in Path(root, path).read_text().splitlines():
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        if not match:
            out.append(line)
            continue
        target = match.group(1).strip("'\"")
        text = Path(root, target).read_text()
        held = subcircuits(text)
        if held and held <= listed:
            out.append(f"* {target}: taken from this corner's netlist")
        else:
            out.append(f"* ----- {target}")
            out.extend(inline(target, listed, root).splitlines())
    return "\n".join(out)


def run(name, deck, folder):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout)
    (folder / f"{name}.err").write_text(done.stderr)
    if done.returncode != 0 or re.search(r"(?i)error:.*(timestep too small|could not|failed)", done.stdout):
        sys.exit(f"charge_match: the {name} deck failed; see {name}.log")
    return {key.lower(): float(value) for key, value in FIGURE.findall(done.stdout)}


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    listed = subcircuits(Path(netlist).read_text())
    decks = {}
    for name, path in (("packet", "benches/packet.sp"), ("count", "benches/count.sp")):
        body = inline(path, listed, root).splitlines()
        title, rest = body[0], "\n".join(body[1:])
        end = rest.rfind(".end")
        decks[name] = (f"{title}\n{header}.include {netlist}\n{rest[:end]}"
                       f".param code = {CODE}\n.end\n")
    packet = run("packet", decks["packet"], folder)
    count = run("count", decks["count"], folder)
    missing = [key for key, got in (("q_fc", packet), ("q_per_count_fc", count)) if key not in got]
    if missing:
        sys.exit(f"charge_match: no {', '.join(missing)} printed")
    q_packet, q_count = packet["q_fc"], count["q_per_count_fc"]
    print(f"code = {CODE}")
    print(f"q_packet_fc = {q_packet:.6g}")
    print(f"q_count_fc = {q_count:.6g}")
    print(f"charge_match_pct = {abs(q_packet / q_count - 1) * 100:.6g}")


if __name__ == "__main__":
    main()
