"""Ports and well ties of a cell with no device (the strap, the precharge-row filler)
against its schematic: $PYTHON_EXE checks/tap_ties.py GDS CELL SCHEMATIC."""
import re
import sys
from pathlib import Path

import klayout.db as db

from layout import LI, LICON, MCON, MET1, MET2, NSDM, NWELL, PSDM, TAP, VIA1, CheckError, labelled_nets, read_cell
from layout import region as layer_region


def schematic_ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no schematic at {path}")
    text = path.read_text(errors="replace")
    found = re.search(rf"^\.subckt[ \t]+{re.escape(cell)}((?:[ \t]+\S+)*)[ \t]*$", text, re.M | re.I)
    if not found:
        raise CheckError(f"{path} has no .subckt {cell}")
    if not re.search(r"^\.ends\b", text[found.end():], re.M | re.I):
        raise CheckError(f"{path}: .subckt {cell} is not closed by .ends")
    return found.group(1).split()


def check(gds, cell, schematic):
    """A list of failures, empty when the ports and ties hold: the labelled ports are the
    schematic's, each on one net and none shorted; every n-well is tied to VDD; a p+
    tap to VSS, which must be there when VSS is a port and must not be otherwise."""
    ports = schematic_ports(schematic, cell)
    layout, top = read_cell(gds, cell)
    scale = layout.dbu

    def region(spec):
        return layer_region(layout, top, spec)

    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    tracer.threads = 1
    taps = region(TAP)
    shapes = {
        "nwell": region(NWELL),
        "ntap": taps & region(NSDM),
        "ptap": taps & region(PSDM),
        "licon": region(LICON), "li": region(LI), "mcon": region(MCON),
        "met1": region(MET1), "via1": region(VIA1), "met2": region(MET2),
    }
    for name, shape in shapes.items():
        tracer.register(shape, name)
        tracer.connect(shape)
    for a, b in [("nwell", "ntap"), ("ntap", "licon"), ("ptap", "licon"), ("licon", "li"), ("li", "mcon"),
                 ("mcon", "met1"), ("met1", "via1"), ("via1", "met2")]:
        tracer.connect(shapes[a], shapes[b])
    tracer.connect_global(shapes["ptap"], "SUBSTRATE")
    tracer.extract_netlist()

    labels = labelled_nets(layout, top, tracer, {name: shapes[name] for name in ("li", "met1", "met2")})

    faults = []
    if set(labels) != set(ports):
        faults.append(f"labelled ports {sorted(labels)} are not the schematic's {sorted(ports)}")
    nets = {}
    for name, found in sorted(labels.items()):
        if any(net is None for net in found):
            faults.append(f"a label {name} lies on no shape of its metal")
            continue
        if len({net.cluster_id for net in found}) > 1:
            faults.append(f"the port {name} is open: its labels lie on {len({net.cluster_id for net in found})} nets")
        nets[name] = found[0]
    owners = {}
    for name, net in nets.items():
        owners.setdefault(net.cluster_id, []).append(name)
    for names in owners.values():
        if len(names) > 1:
            faults.append(f"the ports {' and '.join(sorted(names))} are shorted")

    def untied(layer, port):
        """The pieces of a layer that are not on the port's net."""
        every = shapes[layer]
        if port not in nets:
            return every
        return every - tracer.shapes_of_net(nets[port], every, True)

    if shapes["nwell"].is_empty():
        faults.append("the cell has no n-well")
    for piece in untied("nwell", "VDD").each_merged():
        box = piece.bbox().to_dtype(scale)
        faults.append(f"the n-well at {box} is not tied to VDD")
    if "VSS" not in ports:
        if not shapes["ptap"].is_empty():
            faults.append("the cell has a p+ tap but no VSS port")
        return faults
    if shapes["ptap"].is_empty():
        faults.append("the cell has no p+ tap")
    for piece in untied("ptap", "VSS").each_merged():
        box = piece.bbox().to_dtype(scale)
        faults.append(f"the p+ tap at {box} is not tied to VSS")
    return faults


def main(argv):
    if len(argv) != 4:
        print("usage: tap_ties.py GDS CELL SCHEMATIC", file=sys.stderr)
        return 2
    try:
        faults = check(argv[1], argv[2], argv[3])
    except CheckError as error:
        print(f"tap ties: cannot run: {error}")
        return 1
    for fault in faults:
        print(f"tap ties: {fault}")
    if not faults:
        print(f"tap ties ok: {argv[2]} ports and well ties match {argv[3]}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
