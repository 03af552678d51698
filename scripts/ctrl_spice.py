#!/usr/bin/env python3
"""Clovane control logic as kit-cell SPICE"""
import re
import sys

TOP = "clovane_ctrl"
# Ports in the order that design/clovane.spice instantiates them
PORTS = ("RSTN PD TM TSEL1 TSEL0 CODE2 CODE1 CODE0 MODE1 MODE0 EN_BIAS EN_MAIN_A EN_MAIN_B "
         "EN_AUX2 EN_AUX1 EN_AUX0 AUX_HALF EN_LOAD EN_BLEED_A EN_BLEED_B EN_RB EN_KEEP LO_RUN "
         "LO_HOLD_P TG TGB VDD VSS").split()
POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def kit_ports(path):
    """Port order of every kit cell: {cell: [pins]}, from its .subckt line."""
    ports = {}
    with open(path) as f:
        for line in f:
            if line.lower().startswith(".subckt"):
                words = line.split()
                ports[words[1]] = words[2:]
    return ports


def net_name(sig):
    """Verilog net reference -> SPICE node name."""
    sig = sig.strip()
    if sig.startswith("\\"):
        sig = sig[1:]
    m = re.fullmatch(r"([A-Za-z_][\w$]*)\s*\[(\d+)\]", sig)
    if m:
        return f"{m.group(1)}{m.group(2)}"
    if not re.fullmatch(r"[A-Za-z_][\w$]*", sig):
        raise SystemExit(f"ctrl_spice: net '{sig}' is not a single wire (constant or concatenation)")
    return sig


def instances(text):
    """Yield (cell type, instance name, {pin: net}) for each cell of the mapped netlist."""
    body = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    body = re.sub(r"//[^\n]*", "", body)
    if re.search(r"^\s*assign\b", body, flags=re.M):
        raise SystemExit("ctrl_spice: the netlist holds an assign (a bare alias); buffer it in synthesis")
    for m in re.finditer(r"^\s*(\S+)\s+(\S+)\s*\((.*?)\);", body, flags=re.M | re.S):
        cell, name, conns = m.groups()
        if cell in ("module", "input", "output", "wire", "inout"):
            continue
        pins = dict((p, n) for p, n in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", conns))
        yield cell, name.lstrip("\\"), pins


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: ctrl_spice.py NETLIST.v KIT_CELLS.spice OUT.spice")
    netlist, kit, out = argv[1:]
    order = kit_ports(kit)
    lines = []
    count = {}
    with open(netlist) as f:
        text = f.read()
    # Write each instance's pins in the order of the kit cell's own subcircuit
    for cell, name, pins in instances(text):
        if not cell.startswith("sky130_fd_sc_hd__") or cell not in order:
            raise SystemExit(f"ctrl_spice: {name} is '{cell}', which is not a kit cell")
        nodes = []
        for pin in order[cell]:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pin in pins:
                nodes.append(net_name(pins[pin]))
            else:
                raise SystemExit(f"ctrl_spice: pin {pin} of {name} ({cell}) is not connected")
        extra = set(pins) - set(order[cell])
        if extra:
            raise SystemExit(f"ctrl_spice: {name} connects pins the kit's {cell} lacks: {sorted(extra)}")
        inst = "X" + re.sub(r"[^\w]", "_", name).strip("_")
        lines.append(f"{inst} {' '.join(nodes)} {cell}")
        count[cell] = count.get(cell, 0) + 1
    if not lines:
        raise SystemExit("ctrl_spice: no cells found in the netlist")
    nets = {n for line in lines for n in line.split()[1:-1]}
    missing = [p for p in PORTS if p not in nets]
    if missing:
        raise SystemExit(f"ctrl_spice: ports with no cell on them: {missing}")
    with open(out, "w") as f:
        f.write(f"* {TOP}: Clovane's mode decode, synthesised by Yosys from rtl/clovane_ctrl.sv onto\n")
        f.write("* sky130_fd_sc_hd cells; written by scripts/ctrl_spice.py (make). Do not edit.\n")
        f.write(f"* {len(lines)} cells: " + ", ".join(f"{n} {c[17:]}" for c, n in sorted(count.items())) + "\n")
        f.write(f".subckt {TOP} {' '.join(PORTS)}\n")
        f.write("\n".join(lines) + "\n")
        f.write(f".ends {TOP}\n")
    print(f"ctrl_spice: wrote {out}, {len(lines)} cells")


if __name__ == "__main__":
    main(sys.argv)
