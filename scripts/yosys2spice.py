#!/usr/bin/env python3
"""Yosys JSON netlist of sky130_fd_sc_hd cells -> SPICE subcircuit.

    python3 scripts/yosys2spice.py build/vt_seq.json build/vt_seq.spice [--top vt_seq]
        [--cells $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]

Yosys's own write_spice takes each cell's port order from the Verilog blackbox,
which is not the kit's .subckt order, and puts 0 V sources on aliased nets.
This writes one X line per kit cell with the pins in the order of the kit's
.subckt, VPWR and VPB on vccd, VGND and VNB on vss. The subcircuit's ports
are the module's in order, vector bits most significant first (trim3 trim2
..), then vccd vss. Constant inputs go to vccd or vss; an output port that is
constant gets a kit tie cell (conb_1), and a port bit that is another port's
bit gets a kit buffer (buf_2): SPICE cannot join two ports without a device.
Net names keep only [A-Za-z0-9_]. No .include of the kit: the simulator (the
sign-off tool) brings the cells' subcircuits itself.

A missing or garbled input exits non-zero and leaves no output file.
"""
import argparse
import json
import os
import re
import sys
import tempfile

SUPPLY = {"VPWR": "vccd", "VPB": "vccd", "VGND": "vss", "VNB": "vss"}
PREFIX = "sky130_fd_sc_hd__"
TIE = PREFIX + "conb_1"
BUF = PREFIX + "buf_2"


class NetlistError(Exception):
    pass


def kit_ports(path):
    """{cell: [pins in .subckt order]} from the kit's SPICE library."""
    ports = {}
    with open(path, encoding="utf-8", errors="replace") as f:
        lines = f.read().splitlines()
    i = 0
    while i < len(lines):
        words = lines[i].split()
        if words and words[0].lower() == ".subckt":
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                words += lines[j][1:].split()
                j += 1
            pins = [w for w in words[2:] if "=" not in w]
            ports[words[1]] = pins
            i = j
        else:
            i += 1
    if not ports:
        raise NetlistError(f"no .subckt found in {path}")
    return ports


def clean(name):
    s = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
    s = re.sub(r"_+", "_", s)
    if not s or s[0].isdigit():
        s = "n" + s
    return s


def bit_names(name, info):
    """Names of a vector's bits, in the order of its 'bits' list (LSB first)."""
    bits = info["bits"]
    if len(bits) == 1 and "offset" not in info:
        return [name]
    off = info.get("offset", 0)
    n = len(bits)
    idx = [off + (n - 1 - k if info.get("upto") else k) for k in range(n)]
    return [f"{name}{i}" for i in idx] if n > 1 or off else [name]


def convert(doc, top, cells):
    if not isinstance(doc, dict) or "modules" not in doc:
        raise NetlistError("not a Yosys JSON netlist (no 'modules')")
    mods = doc["modules"]
    if top is None:
        tops = [m for m, v in mods.items()
                if str(v.get("attributes", {}).get("top", "0")).strip("0") == "1"
                or v.get("attributes", {}).get("top") in (1, "1")]
        cand = [m for m in mods if not m.startswith("$")]
        top = tops[0] if len(tops) == 1 else (cand[0] if len(cand) == 1 else None)
        if top is None:
            raise NetlistError("cannot tell the top module: give --top")
    if top not in mods:
        raise NetlistError(f"module {top} not in the netlist")
    mod = mods[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(mod.get(key), dict):
            raise NetlistError(f"module {top} has no '{key}'")

    used = {"vccd", "vss"}
    node = {}            # bit number -> node name
    unnamed = set()      # nodes of nets with no public name
    ports = []           # subckt port names, in order
    extra = []           # lines for tie cells and port-to-port buffers
    port_dir = {}

    def unique(base):
        s, k = base, 1
        while s in used:
            k += 1
            s = f"{base}_{k}"
        used.add(s)
        return s

    # ports first: their names are fixed
    pending = []         # (port node, driving bit or constant, direction)
    for pname, info in mod["ports"].items():
        if info.get("direction") not in ("input", "output"):
            raise NetlistError(f"port {pname}: direction {info.get('direction')} not supported")
        names = bit_names(clean(pname), info)
        for b, nm in reversed(list(zip(info["bits"], names))):   # MSB first
            if nm in used:
                raise NetlistError(f"port name {nm} clashes")
            used.add(nm)
            ports.append(nm)
            port_dir[nm] = info["direction"]
            if isinstance(b, int) and b not in node:
                node[b] = nm
            else:
                pending.append((nm, b, info["direction"]))

    # other nets: a public name where there is one
    for nname, info in sorted(mod["netnames"].items(),
                              key=lambda kv: (kv[1].get("hide_name", 0), kv[0])):
        if not isinstance(info, dict) or not isinstance(info.get("bits"), list):
            raise NetlistError(f"net {nname}: no bits")
        if info.get("hide_name", 0):
            continue
        for b, nm in zip(info["bits"], bit_names(clean(nname), info)):
            if isinstance(b, int) and b not in node:
                node[b] = unique(nm)

    def net(b, what):
        if b == "0":
            return "vss"
        if b == "1":
            return "vccd"
        if not isinstance(b, int):
            raise NetlistError(f"{what}: undefined constant {b!r} (tie-off)")
        if b not in node:
            node[b] = unique(f"n{b}")
            unnamed.add(node[b])
        return node[b]

    # port bits that are a constant or another port's net need a device
    for k, (nm, b, direction) in enumerate(pending):
        if direction == "input":
            if b in ("0", "1") or not isinstance(b, int):
                continue    # an input left unused: nothing to drive
            src, dst = nm, node[b]
            if port_dir.get(dst) == "input":
                raise NetlistError(f"input ports {nm} and {dst} are one net")
        else:
            src, dst = None, nm
        if b in ("0", "1"):
            pin = "HI" if b == "1" else "LO"
            other = "LO" if pin == "HI" else "HI"
            tie_pins = {pin: dst, other: unique(f"nc_tie{k}")}
            extra.append((unique(f"Xtie_{dst}"), TIE, tie_pins))
        elif isinstance(b, int):
            extra.append((unique(f"Xbuf_{dst}"), BUF, {"A": src or node[b], "X": dst}))
        else:
            raise NetlistError(f"port {nm}: undefined constant {b!r}")

    out = []
    insts = []
    for cname, c in mod["cells"].items():
        ctype = c.get("type", "")
        if not ctype.startswith(PREFIX):
            raise NetlistError(f"cell {cname}: {ctype} is not a {PREFIX}* kit cell")
        conns = c.get("connections")
        if not isinstance(conns, dict):
            raise NetlistError(f"cell {cname}: no connections")
        pins = {}
        for pin, bits in conns.items():
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"cell {cname} pin {pin}: not one bit")
            pins[pin] = net(bits[0], f"cell {cname} pin {pin}")
        short = ctype[len(PREFIX):]
        q = pins.get("Q")
        if q and q not in unnamed and q not in ("vccd", "vss") and c.get("hide_name", 1):
            iname = f"Xff_{q}"                 # a flop, named after its output
        elif not c.get("hide_name", 1):
            iname = "X" + clean(cname)
        else:
            iname = f"X{short}_{len(insts)}"
        insts.append((unique(iname), ctype, pins, c.get("port_directions", {})))
    for name, ctype, pins in extra:
        insts.append((name, ctype, pins, {}))

    for name, ctype, pins, dirs in insts:
        if ctype not in cells:
            raise NetlistError(f"{ctype} not in the kit's SPICE library")
        words = [name]
        for p in cells[ctype]:
            if p in SUPPLY:
                words.append(SUPPLY[p])
            elif p in pins:
                words.append(pins[p])
            elif dirs.get(p) == "output" or p in ("HI", "LO", "X", "Y", "Q", "Q_N"):
                words.append(unique(f"nc_{name}_{p}"))
            else:
                raise NetlistError(f"{name} ({ctype}): input {p} unconnected")
        unknown = set(pins) - set(cells[ctype])
        if unknown:
            raise NetlistError(f"{name} ({ctype}): pins {sorted(unknown)} not in the kit's .subckt")
        words.append(ctype)
        out.append(" ".join(words))
    return top, ports, out


def write(path, src, top, ports, lines):
    head = [f"* generated by scripts/yosys2spice.py from {src}; do not edit",
            f"* {top}: {len(lines)} sky130_fd_sc_hd cells; pins in the kit's .subckt order,",
            "* VPWR VPB on vccd, VGND VNB on vss; the kit's cells are not included here"]
    body = []
    sub = f".subckt {top} " + " ".join(ports + ["vccd", "vss"])
    body.append(sub)
    body += lines
    body.append(f".ends {top}")
    d = os.path.dirname(os.path.abspath(path))
    fd, tmp = tempfile.mkstemp(dir=d, prefix=".yosys2spice.")
    try:
        with os.fdopen(fd, "w") as f:
            f.write("\n".join(head + body) + "\n")
        mask = os.umask(0)
        os.umask(mask)
        os.chmod(tmp, 0o666 & ~mask)      # mkstemp makes it 0600
        os.replace(tmp, path)
    except BaseException:
        os.unlink(tmp)
        raise


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("json")
    ap.add_argument("spice")
    ap.add_argument("--top")
    ap.add_argument("--cells", help="the kit's sky130_fd_sc_hd.spice (default: from $PDK_ROOT)")
    a = ap.parse_args(argv)
    cells_path = a.cells
    if not cells_path:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            print("yosys2spice: PDK_ROOT not set and no --cells", file=sys.stderr)
            return 2
        cells_path = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                                  "sky130_fd_sc_hd.spice")
    try:
        cells = kit_ports(cells_path)
        with open(a.json, encoding="utf-8") as f:
            doc = json.load(f)
        top, ports, lines = convert(doc, a.top, cells)
        write(a.spice, a.json, top, ports, lines)
    except (OSError, ValueError, NetlistError, KeyError, TypeError, AttributeError) as e:
        if os.path.exists(a.spice):
            os.unlink(a.spice)
        print(f"yosys2spice: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
