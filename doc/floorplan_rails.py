"""Split each rail resistance of doc/floorplan.rst into grid and device parts.

Usage: python3 doc/floorplan_rails.py NETLIST RESEXT

NETLIST is the extracted unit cell as signoff hands it to a bench (for
example build/signoff/scpa_cells/spec/floorplan_unit/tt/cells.spice) and
RESEXT is Magic's resistance file of the same extraction
(build/signoff/scpa_cells/cells/scpa_unit/rc/flat.res.ext), which gives each
node's place. For every last-stage and switch device on VSS, VDD2 or DVDD the
script ties the device's supply-side pieces, drives 1 A into them with the
port at 0 V, and prints the resistance to the tied pieces (as craftdrive rails
does) and the highest voltage of any other node of the net within 3 um of the
device's terminals across and 6 um along its fingers: the supply network up
to the device's own metal. The rest lies in the device's contacts and
diffusion.
"""
import re
import sys

import numpy as np

SWITCH_NETS = ["gn1", "gp1", "gn3", "gp3", "gwv", "gwh", "plate", "xsw_w", "xsw_x"]
SUPPLIES = ["VSS", "VDD2", "DVDD"]


def fail(message):
    sys.stderr.write(f"floorplan_rails: {message}\n")
    sys.exit(1)


def read(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        fail(f"{path}: {error.strerror}")


def places(lines):
    found = {}
    for line in lines:
        match = re.match(r'rnode "([^"]+)" \S+ \S+ (-?\d+) (-?\d+)', line)
        if match:
            found[match.group(1)] = (int(match.group(2)) * 0.005, int(match.group(3)) * 0.005)
    if not found:
        fail("the resistance file has no node")
    return found


def node_key(piece):
    match = re.match(r"[^_]+(?:_[^_]+)*?__(.*x)([nt]\d+)$", piece)
    return f"{match.group(1)}.{match.group(2)}" if match else None


def main():
    if len(sys.argv) != 3:
        fail("usage: python3 doc/floorplan_rails.py NETLIST RESEXT")
    netlist = read(sys.argv[1])
    where = places(read(sys.argv[2]))

    for net in SUPPLIES:
        resistors = []
        index = {}
        for line in netlist:
            fields = line.split()
            if line.startswith("R") and len(fields) >= 4 \
                    and fields[1].split("__")[0] == net and fields[2].split("__")[0] == net:
                resistors.append((fields[1], fields[2], float(fields[3])))
                for piece in fields[1:3]:
                    index.setdefault(piece, len(index))
        if net not in index:
            fail(f"no resistor reaches the port {net}")
        size = len(index)
        conductance = np.zeros((size + 1, size + 1))
        for first, second, ohms in resistors:
            i, j = index[first], index[second]
            conductance[i, i] += 1 / ohms
            conductance[j, j] += 1 / ohms
            conductance[i, j] -= 1 / ohms
            conductance[j, i] -= 1 / ohms

        devices = {}
        for line in netlist:
            if not line.startswith("X"):
                continue
            fields = line.split()
            drain, source = fields[1], fields[3]
            model = fields[5].replace("sky130_fd_pr__", "")
            for out, supply in ((drain, source), (source, drain)):
                if out.split("__")[0].lower() in SWITCH_NETS and supply.split("__")[0] == net:
                    devices.setdefault((model, out.split("__")[0].lower()), set()).add(supply)

        names = {number: piece for piece, number in index.items()}
        for (model, out), pieces in sorted(devices.items()):
            tied = conductance.copy()
            for piece in pieces:
                if piece not in index:
                    fail(f"{piece} of {model}/{out} is on no resistor of {net}")
                i = index[piece]
                tied[i, i] += 1e6
                tied[size, size] += 1e6
                tied[i, size] -= 1e6
                tied[size, i] -= 1e6
            current = np.zeros(size + 1)
            current[size] = 1.0
            keep = [k for k in range(size + 1) if k != index[net]]
            volts = np.zeros(size + 1)
            volts[keep] = np.linalg.solve(tied[np.ix_(keep, keep)], current[keep])

            spots = [where[node_key(piece)] for piece in pieces if node_key(piece) in where]
            if not spots:
                fail(f"no place for the terminals of {model}/{out}")
            xs = [spot[0] for spot in spots]
            ys = [spot[1] for spot in spots]
            near = []
            for number in range(size):
                piece = names[number]
                key = node_key(piece)
                if "xn" not in piece or key not in where:
                    continue
                x, y = where[key]
                if min(xs) - 3 <= x <= max(xs) + 3 and min(ys) - 6 <= y <= max(ys) + 6:
                    near.append(volts[number])
            if near:
                metal = max(near)
                print(f"{net} {model} {out} total {volts[size]:.2f} metal {metal:.2f} device {volts[size] - metal:.2f}")
            else:
                print(f"{net} {model} {out} total {volts[size]:.2f} metal none device none")


if __name__ == "__main__":
    main()
