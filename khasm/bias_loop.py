"""Stability of khasm_bias's Vgs-copy loop, opened at the follower's gate by a loop probe.

Run by signoff as a command bench at each corner.  The loop (MN5 common source
into CD, MN6 follower onto R2) lies inside the cell, so the cell is copied
from $SIGNOFF_NETLIST with MN6's gate cut from CD and both sides brought out.
"""

import os
import subprocess
import sys
from pathlib import Path

from khasm import measure, post
from khasm.spice_session import logical_lines

CELL = "khasm_bias"
FOLLOWER = "XMN6"
DRIVER_NET = "CD"

DECK = """Khasm bias block, Vgs-copy loop opened at the follower's gate
.include {header}
.include {netlist}
{opened}

vsupply vdd 0 {{vdd}}
xbias vdd 0 ib_ota ib_buf nb ib_dacn drive load khasm_bias_open

* the bias block's loads
xdac x x code code code code code vdd 0 nb ib_dacn 0 khasm_dac
rcode code 0 1k
vrail rail 0 {{vrail}}
xrg rail x 0 sky130_fd_pr__res_high_po_5p73 L=7.545 mult=1 m=1
xota vdd 0 rail x ota_out ib_ota khasm_ota
cota ota_out 0 0.5p
vtap tap_src 0 0.3
rtap tap_src tap 15k
xbuf tap out out vdd 0 ib_buf khasm_buf
xcload out 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1

* loop broken between cd and mn6's gate
vprobe load drive dc 0 ac 0
iprobe 0 drive dc 0 ac 0

.control
set num_threads=1
op
alter vprobe ac = 1
ac dec 40 10 1g
wrdata tv.txt v(drive) v(load)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 1g
wrdata ti.txt i(vprobe)
.endc
.end
"""


def opened_cell(netlist_text):
    """khasm_bias as khasm_bias_open, with the follower's gate on a port of its own."""
    lines = logical_lines(netlist_text)
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", CELL]]
    if len(starts) != 1:
        raise measure.MeasureError(f"{len(starts)} definitions of {CELL} in the netlist")
    start = starts[0]
    ends = [k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")]
    if not ends:
        raise measure.MeasureError(f"{CELL} has no .ends")
    body = lines[start + 1:ends[0]]

    followers = [k for k, line in enumerate(body) if line.split()[:1] and line.split()[0].upper() == FOLLOWER]
    if len(followers) != 1:
        raise measure.MeasureError(f"{CELL} has {len(followers)} devices named {FOLLOWER}")
    fields = body[followers[0]].split()
    if fields[2].upper() != DRIVER_NET:
        raise measure.MeasureError(f"{FOLLOWER}'s gate is on {fields[2]}, not {DRIVER_NET}")
    fields[2] = "FOLLOWER_GATE"
    body[followers[0]] = " ".join(fields)

    header = lines[start].split()
    header[1] = CELL + "_open"
    header += [DRIVER_NET, "FOLLOWER_GATE"]
    return "\n".join([" ".join(header)] + body + [".ends"])


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"bias_loop: {name} is not set")
    return value


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    netlist = environment("SIGNOFF_NETLIST")
    try:
        opened = opened_cell(Path(netlist).read_text())
    except (OSError, measure.MeasureError) as error:
        print(f"bias_loop: {error}", file=sys.stderr)
        return 1

    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    deck = folder / "bias_loop.sp"
    deck.write_text(DECK.format(header=environment("SIGNOFF_HEADER"), netlist=netlist, opened=opened))
    with open(folder / "run.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        print(f"bias_loop: ngspice exited with {run.returncode}", file=sys.stderr)
        return 1

    try:
        freq, gain, _, _ = post.probe_loop_gain(folder)
        figures = post.loop_figures(freq, gain)
    except measure.MeasureError as error:
        print(f"bias_loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
