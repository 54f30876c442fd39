import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# LAYERS
# Layer and datatype from the kit's layer table
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "MIM": (36, 0), "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
PIN, TEXT = 2, 25  # datatypes of pin shapes and labels on a metal

MOS_MODELS = {"sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos"}
# Elements of a drawn block's schematic that the extraction leaves out on purpose
UNEXTRACTED_MODELS = {"cap_cmim"}


class GdsError(Exception):
    pass


@dataclass
class SchematicDevice:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float  # um
    l: float  # um

    @property
    def key(self):
        return mos_key(self.model, self.gate, self.source, self.drain, self.bulk)


@dataclass
class Schematic:
    name: str
    ports: list
    devices: list


@dataclass
class Finger:
    """One gate of the layout, with the schematic's names of its nets."""
    model: str
    gate: str
    source: str
    drain: str
    bulk: str
    box: db.DBox  # gate area, um
    area: float  # um2
    well: int = None  # index into Block.wells, PMOS only

    @property
    def key(self):
        return mos_key(self.model, self.gate, self.source, self.drain, self.bulk)

    @property
    def dummy(self):
        return self.gate == self.source == self.drain

    @property
    def center(self):
        return self.box.center()


@dataclass
class Well:
    net: str
    area: float  # um2
    perimeter: float  # um
    box: db.DBox
    fingers: list = field(default_factory=list)


@dataclass
class Block:
    name: str
    schematic: Schematic
    fingers: list
    wells: list

    def fingers_of(self, device_name):
        """Every finger with the nets of one schematic device, and so of its parallel twins."""
        device = self.device(device_name)
        found = [finger for finger in self.fingers if finger.key == device.key]
        if not found:
            raise GdsError(f"{self.name}: no drawn gate has the nets of {device_name}")
        return found

    def device(self, name):
        for device in self.schematic.devices:
            if device.name == name:
                return device
        raise GdsError(f"{self.name}: {name} is not in the schematic")

    def twins(self, key):
        return [device for device in self.schematic.devices if device.key == key]


def mos_key(model, gate, source, drain, bulk):
    return model, gate, frozenset((source, drain)), bulk


# SCHEMATIC
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
            "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise GdsError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_schematic(path, name):
    """The MOS devices of one flat subcircuit; any line not understood is an error."""
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"{path}: no such schematic")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split(";", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise GdsError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))

    ports, devices, inside = None, [], False
    for number, text in lines:
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == name
            if inside:
                ports = words[2:]
        elif head == ".ends":
            inside = False
        elif not inside:
            continue
        elif head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            model = nodes[-1]
            if model in UNEXTRACTED_MODELS:
                continue
            if model not in MOS_MODELS or len(nodes) != 5:
                raise GdsError(f"{path}:{number}: element the layout reader cannot compare: {text}")
            multiplier = spice_number(params.get("m", "1"))
            if multiplier != 1:
                raise GdsError(f"{path}:{number}: m={params['m']} is not drawn one to one")
            drain, gate, source, bulk = nodes[:4]
            devices.append(SchematicDevice(words[0], model, drain, gate, source, bulk,
                                           spice_number(params["w"]) * 1e6,
                                           spice_number(params["l"]) * 1e6))
        else:
            raise GdsError(f"{path}:{number}: line the layout reader cannot parse: {text}")
    if ports is None:
        raise GdsError(f"{path}: no subcircuit {name}")
    return Schematic(name, ports, devices)


def schematic_netlist(schematic, classes):
    netlist = db.Netlist()
    for device_class in classes.values():
        netlist.add(device_class)
    circuit = db.Circuit()
    circuit.name = schematic.name
    netlist.add(circuit)
    nets = {}

    def net(name):
        if name not in nets:
            nets[name] = circuit.create_net(name)
        return nets[name]

    for port in schematic.ports:
        pin = circuit.create_pin(port)
        circuit.connect_pin(pin, net(port))
    for item in schematic.devices:
        device = circuit.create_device(classes[item.model], item.name)
        for terminal, node in zip("DGSB", (item.drain, item.gate, item.source, item.bulk)):
            device.connect_terminal(terminal, net(node))
        device.set_parameter("W", item.w)
        device.set_parameter("L", item.l)
    return netlist, circuit


def mos_classes():
    classes = {}
    for model in sorted(MOS_MODELS):
        device_class = db.DeviceClassMOS4Transistor()
        device_class.name = model
        device_class.equal_parameters = (db.EqualDeviceParameters(device_class.PARAM_W, 0.0, 0.01)
                                         + db.EqualDeviceParameters(device_class.PARAM_L, 0.0, 0.01))
        classes[model] = device_class
    return classes


# LAYOUT
def extract(gds, cell_name):
    gds = Path(gds)
    if not gds.is_file():
        raise GdsError(f"{gds}: no such layout (make all draws it)")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell_name)
    if top is None:
        raise GdsError(f"{gds}: no cell {cell_name}")
    top.flatten(-1, True)
    # Read the wells before extraction, which adds the bulk terminals of the PMOS to its NWell layer
    wells = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["NWell"]))).merged()

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {name: l2n.make_polygon_layer(layout.layer(*number), name)
             for name, number in LAYERS.items()}
    pins, labels = {}, {}
    for metal in METALS:
        layer = LAYERS[metal][0]
        pins[metal] = l2n.make_polygon_layer(layout.layer(layer, PIN), f"{metal}.pin")
        labels[metal] = [l2n.make_text_layer(layout.layer(layer, datatype), f"{metal}.{datatype}")
                         for datatype in (PIN, TEXT)]

    # DERIVED LAYERS
    activ, poly, nwell = drawn["Activ"], drawn["GatPoly"], drawn["NWell"]
    pactiv = activ & drawn["pSD"]
    nactiv = activ - drawn["pSD"]
    thick = drawn["ThickGateOx"]
    pgate = pactiv & poly & nwell
    ngate = (nactiv & poly) - nwell
    derived = {
        "psd": (pactiv & nwell) - poly, "nsd": nactiv - nwell - poly,
        "ntap": (nactiv & nwell) - poly, "ptap": pactiv - nwell - poly,
        "pgate_hv": pgate & thick, "pgate_lv": pgate - thick,
        "ngate_hv": ngate & thick, "ngate_lv": ngate - thick,
        "substrate": db.Region(top.bbox().enlarged(10000)) - nwell,
        "topvia1": drawn["TopVia1"] - drawn["MIM"],
    }
    for name, region in derived.items():
        l2n.register(region, name)

    # DEVICES
    for model, gate, diffusion, bulk in [
            ("sg13_hv_pmos", "pgate_hv", "psd", nwell), ("sg13_lv_pmos", "pgate_lv", "psd", nwell),
            ("sg13_hv_nmos", "ngate_hv", "nsd", derived["substrate"]),
            ("sg13_lv_nmos", "ngate_lv", "nsd", derived["substrate"])]:
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor(model),
                            {"SD": derived[diffusion], "G": derived[gate], "P": poly, "W": bulk})

    # CONNECTIVITY
    stack = [(nwell, derived["ntap"]), (derived["substrate"], derived["ptap"])]
    for region in ("ntap", "ptap", "psd", "nsd"):
        stack.append((derived[region], drawn["Cont"]))
    stack += [(poly, drawn["Cont"]), (drawn["Cont"], drawn["Metal1"])]
    vias = VIAS[:-1] + ["topvia1"]
    for lower, via, upper in zip(METALS, vias, METALS[1:]):
        via_region = derived["topvia1"] if via == "topvia1" else drawn[via]
        stack += [(drawn[lower], via_region), (via_region, drawn[upper])]
    for metal in METALS:
        stack.append((drawn[metal], pins[metal]))
        stack += [(drawn[metal], text) for text in labels[metal]]
        stack += [(pins[metal], text) for text in labels[metal]]
    for lower, upper in stack:
        for region in (lower, upper):
            if isinstance(region, db.Region):
                l2n.connect(region)
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    return l2n, layout, nwell, wells


def read_block(gds, schematic_path, cell_name):
    """Extracts one drawn block and names its nets by matching it against its schematic."""
    schematic = read_schematic(schematic_path, cell_name)
    l2n, layout, nwell, well_region = extract(gds, cell_name)
    netlist = l2n.netlist()
    circuit = netlist.circuit_by_name(cell_name)
    if circuit is None:
        raise GdsError(f"{gds}: extraction gave no circuit {cell_name}")
    unit = layout.dbu

    # Fingers, taken before dummies are dropped and parallel fingers combined
    raw = []
    for device in circuit.each_device():
        device_class = device.device_class()
        nets = {terminal: device.net_for_terminal(device_class.terminal_id(terminal))
                for terminal in "SGDB"}
        if None in nets.values():
            raise GdsError(f"{gds}: a {device_class.name} gate has an open terminal")
        shapes = db.Region()
        gate = device.terminal_ref(device_class.terminal_id("G"))
        for region in l2n.shapes_of_terminal(gate).values():
            shapes += region
        raw.append((device_class.name, {t: net.cluster_id for t, net in nets.items()},
                    shapes.bbox().to_dtype(unit), shapes.area() * unit * unit))

    wells = []
    for polygon in well_region.each():
        piece = list(polygon.decompose_convex()[0].each_point())
        inside = db.Point(sum(point.x for point in piece) // len(piece),
                          sum(point.y for point in piece) // len(piece))
        net = l2n.probe_net(nwell, inside)
        wells.append((net.cluster_id if net else None, polygon))

    names = name_nets(netlist, circuit, schematic, gds)

    def named(cluster, what):
        if cluster not in names:
            raise GdsError(f"{gds}: {what} sits on a net that matches none of the schematic")
        return names[cluster]

    block = Block(cell_name, schematic, [], [])
    for cluster, polygon in wells:
        box = polygon.bbox().to_dtype(unit)
        where = f"n-well at ({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f}) um"
        block.wells.append(Well(named(cluster, where), polygon.area() * unit * unit,
                                polygon.perimeter() * unit, box))
    for model, clusters, box, area in raw:
        where = f"{model} gate at ({box.center().x:.2f}, {box.center().y:.2f}) um"
        nets = {terminal: named(cluster, where) for terminal, cluster in clusters.items()}
        finger = Finger(model, nets["G"], nets["S"], nets["D"], nets["B"], box, area)
        if model.endswith("pmos"):
            point = box.center().to_itype(unit)
            for index, (_, polygon) in enumerate(wells):
                if polygon.inside(point):
                    finger.well = index
                    block.wells[index].fingers.append(finger)
                    break
            else:
                raise GdsError(f"{gds}: {where} lies in no n-well")
        block.fingers.append(finger)
    return block


def name_nets(netlist, circuit, schematic, gds):
    """Schematic name of every layout net, keyed by cluster id, from a netlist comparison."""
    classes = mos_classes()
    for device_class in netlist.each_device_class():
        device_class.equal_parameters = classes[device_class.name].equal_parameters
    reference, reference_circuit = schematic_netlist(schematic, mos_classes())

    labelled = {net.name: net for net in circuit.each_net() if net.name}
    unknown = sorted(set(labelled) - set(schematic.ports))
    if unknown:
        raise GdsError(f"{gds}: labels that are no port of {schematic.name}: {', '.join(unknown)}")
    netlist.make_top_level_pins()
    for model_netlist in (netlist, reference):
        model_netlist.purge_devices()
        model_netlist.combine_devices()
        model_netlist.purge_nets()

    comparer = db.NetlistComparer()
    for name, net in labelled.items():
        comparer.same_nets(circuit, reference_circuit, net, reference_circuit.net_by_name(name))
    cross = db.NetlistCrossReference()
    matched = comparer.compare(netlist, reference, cross)

    names, problems = {}, []
    for pair in cross.each_circuit_pair():
        for net_pair in cross.each_net_pair(pair):
            drawn, wanted = net_pair.first(), net_pair.second()
            if drawn is not None and wanted is not None:
                names[drawn.cluster_id] = wanted.name
            else:
                problems.append(f"net {(drawn or wanted).expanded_name()} "
                                f"only in the {'layout' if drawn else 'schematic'}")
        for device_pair in cross.each_device_pair(pair):
            if device_pair.first() is None or device_pair.second() is None:
                device = device_pair.first() or device_pair.second()
                problems.append(f"device {device.expanded_name()} ({device.device_class().name}) "
                                f"only in the {'layout' if device_pair.first() else 'schematic'}")
    if not matched:
        detail = "; ".join(problems[:12]) or "no item named"
        raise GdsError(f"{gds}: the layout does not match {schematic.name}'s schematic: {detail}")
    return names
