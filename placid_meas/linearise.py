"""Small-signal replacements of MOS devices at their operating points, for scratch analysis decks."""

import math
import re
from dataclasses import dataclass

from placid_meas.errors import MeasureError, RawError
from placid_meas.netlist import _joined

__all__ = [
    "OP_PARAMS",
    "MosOp",
    "LinearMos",
    "MODEL_PARAMS",
    "op_probe_lines",
    "op_vectors",
    "read_model_params",
    "read_mos_op",
    "linearise",
    "core_devices",
    "match_device",
    "replace_instance",
]

# BSIM4 operating-point parameters that ngspice gives after `op`. The conductances, the intrinsic
# capacitances (d charge / d voltage) and id are in the device's mode frame: source and drain
# swapped when the type-normalised vds is negative. vgs, vds and vbs are those of the inner nodes
# (inside the source and drain resistances) in the order written. The overlap capacitances
# (cgso, cgdo), the junction capacitances (capbs, capbd), the squares nrs and nrd and the body
# resistances belong to the ends as written.
OP_PARAMS = ("id", "gm", "gmbs", "gds", "vgs", "vds", "vbs",
             "cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "cds", "cdb", "cbg", "cbd", "cbs", "cbb",
             "cgso", "cgdo", "cgbo", "capbs", "capbd", "nrs", "nrd",
             "rbodymod", "rbpb", "rbpd", "rbps", "rbdb", "rbsb", "rgatemod", "trnqsmod", "acnqsmod")
# rows and columns of the intrinsic charge matrix that the equivalent uses (mode frame, against
# the source): d(charge of row)/d(voltage of column)
CHARGE_TERMS = ("g", "d", "b")
# model parameters, from ngspice's showmod: the sheet resistance of the ends, and the model of the
# source and drain resistances (0: fixed resistors outside the channel, the only one handled here)
MODEL_PARAMS = ("rsh", "rdsmod")


def _vector(label: str, param: str) -> str:
    return f"op_{label}_{param}".lower()


def _marker(label: str) -> str:
    return f"showmod of {label.lower()}:"


def op_probe_lines(label: str, instance: str) -> list[str]:
    """Control lines, after `op`, that copy a device's operating-point parameters into vectors
    of the op plot named op_LABEL_PARAM, and print its model parameters into the log after a
    marker line; instance is the flattened model instance, e.g.
    m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8_lvt."""
    if not re.fullmatch(r"[a-z]\w*", label, re.IGNORECASE):
        raise MeasureError(f"device label {label!r} must be a plain word")
    lines = [f"let {_vector(label, param)} = @{instance}[{param}]" for param in OP_PARAMS]
    lines += [f"echo {_marker(label)}", f"showmod {instance} : {' '.join(MODEL_PARAMS)}"]
    return lines


def op_vectors(label: str) -> list[str]:
    """The vector names that op_probe_lines makes, for a `write` line."""
    return [_vector(label, param) for param in OP_PARAMS]


@dataclass(frozen=True)
class MosOp:
    """A MOS device's operating point as ngspice gives it; polarity +1 for n, -1 for p."""

    polarity: int
    values: dict

    def __getitem__(self, param: str) -> float:
        return self.values[param]


def read_model_params(log_text: str, label: str) -> dict:
    """The model parameters that showmod printed after the marker of op_probe_lines."""
    marker = _marker(label)
    lines = log_text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == marker]
    if len(starts) != 1:
        raise MeasureError(f"device {label}: {len(starts)} showmod markers in the log, not one")
    values = {}
    for line in lines[starts[0] + 1:]:
        if line.strip().lower().startswith("showmod of "):
            break
        words = line.split()
        if len(words) == 2 and words[0].lower() in MODEL_PARAMS and words[0].lower() not in values:
            try:
                number = float(words[1])
            except ValueError:
                raise MeasureError(f"device {label}: model parameter {words[0]} reads {words[1]!r}") from None
            if not math.isfinite(number):
                raise MeasureError(f"device {label}: model parameter {words[0]} is {number}")
            values[words[0].lower()] = number
        if len(values) == len(MODEL_PARAMS):
            break
    missing = [param for param in MODEL_PARAMS if param not in values]
    if missing:
        raise MeasureError(f"device {label}: showmod gave no {', '.join(missing)}")
    return values


def read_mos_op(plot, log_text: str, label: str, polarity: int) -> MosOp:
    """The parameters written by op_probe_lines for one device, from the operating-point plot
    and the run's log; a missing, complex or non-finite value fails."""
    if polarity not in (1, -1):
        raise MeasureError(f"polarity must be +1 (n) or -1 (p), got {polarity!r}")
    values = {}
    for param in OP_PARAMS:
        try:
            data = plot.get(_vector(label, param))
        except RawError as error:
            raise MeasureError(f"device {label}: no operating-point value {param} ({error})") from None
        if getattr(data, "size", 0) != 1:
            raise MeasureError(f"device {label}: {param} has {getattr(data, 'size', 0)} values, not one")
        value = complex(data.ravel()[0])
        if value.imag != 0 or not math.isfinite(value.real):
            raise MeasureError(f"device {label}: {param} = {value} is not a finite real number")
        values[param] = value.real
    values.update(read_model_params(log_text, label))
    return MosOp(polarity=polarity, values=values)


# charge columns are driven through a sense capacitor of this size (farad); any value gives
# the same currents, this one keeps the F sources' gains near one
SENSE_F = 1e-13
# largest row sum of the intrinsic charge matrix, against its largest term (charge invariance)
INVARIANCE_TOLERANCE = 1e-3


@dataclass(frozen=True)
class LinearMos:
    """A device's small-signal equivalent at its operating point, as linear elements.

    nets are the device's (d, g, s, b) as written. The channel is a B source between the inner
    ends of the mode frame (current in at its drain for n, out for p), with i0 its DC current
    from drain to source and vgs0, vds0, vbs0 that frame's DC voltages as on the nets (not
    type-normalised). charge[row][column] is the intrinsic d(charge)/d(voltage) of the gate,
    drain and body (mode frame) against the voltages of the same three from the source; each
    row's current is a sum of F sources driven by sense capacitors, so the non-reciprocal terms
    (cdg against cgd) are kept. Resistors: each end's rsh times squares, and the body network
    when rbodymod is 1. Capacitors: each end's overlap to the gate and junction to the body, as
    written, and the gate-body overlap."""

    nets: tuple
    mode_reversed: bool
    i0: float
    vgs0: float
    vds0: float
    vbs0: float
    gm: float
    gmbs: float
    gds: float
    charge: tuple  # 3 x 3, rows and columns CHARGE_TERMS
    overlap: tuple  # (g to written drain, g to written source, g to body)
    junction: tuple  # (written drain, written source) to body
    r_ends: tuple  # (written drain, written source) ohm; 0 joins the end straight to its net
    r_body: dict  # rbpb rbpd rbps rbdb rbsb, ohm; empty joins the body nodes to the body net

    def current(self, vd: float, vg: float, vs: float, vb: float) -> float:
        """Channel current from the mode frame's drain to its source, at the given voltages of
        the inner nodes in the order written."""
        if self.mode_reversed:
            vd, vs = vs, vd
        return (self.i0 + self.gm * (vg - vs - self.vgs0) + self.gmbs * (vb - vs - self.vbs0)
                + self.gds * (vd - vs - self.vds0))

    def lines(self, name: str) -> list[str]:
        """SPICE lines named after name (B source, resistors, capacitors, E, V and F sources),
        for the subcircuit that held the device."""
        d, g, s, b = self.nets
        lines = []
        inner = []
        for end, net, ohm in (("d", d, self.r_ends[0]), ("s", s, self.r_ends[1])):
            if ohm > 0:
                node = f"{name}_{end}"
                lines.append(f"r{name}_{end} {net} {node} {ohm!r}")
                inner.append(node)
            else:
                inner.append(net)
        di, si = inner
        if self.r_body:
            bp, db, sb = f"{name}_bp", f"{name}_db", f"{name}_sb"
            r = self.r_body
            lines += [f"r{name}_pb {bp} {b} {r['rbpb']!r}", f"r{name}_pd {bp} {db} {r['rbpd']!r}",
                      f"r{name}_ps {bp} {sb} {r['rbps']!r}", f"r{name}_db {db} {b} {r['rbdb']!r}",
                      f"r{name}_sb {sb} {b} {r['rbsb']!r}"]
        else:
            bp = db = sb = b
        md, ms = (si, di) if self.mode_reversed else (di, si)
        lines.append(
            f"b{name} {md} {ms} i = {self.i0!r} + {self.gm!r}*(v({g},{ms})-({self.vgs0!r}))"
            f" + {self.gmbs!r}*(v({bp},{ms})-({self.vbs0!r})) + {self.gds!r}*(v({md},{ms})-({self.vds0!r}))")
        # intrinsic charge: sense currents C dv/dt of each column, summed into each row
        nodes = {"g": g, "d": md, "b": bp}
        for column in CHARGE_TERMS:
            lines += [f"e{name}_{column} {name}_x{column} 0 {nodes[column]} {ms} 1",
                      f"c{name}_x{column} {name}_x{column} {name}_y{column} {SENSE_F!r}",
                      f"v{name}_x{column} {name}_y{column} 0 0"]
        for i, row in enumerate(CHARGE_TERMS):
            for j, column in enumerate(CHARGE_TERMS):
                gain = self.charge[i][j] / SENSE_F
                if gain != 0:
                    lines.append(f"f{name}_{row}{column} {nodes[row]} {ms} v{name}_x{column} {gain!r}")
        lines += [
            f"c{name}_od {g} {di} {self.overlap[0]!r}",
            f"c{name}_os {g} {si} {self.overlap[1]!r}",
            f"c{name}_ob {g} {bp} {self.overlap[2]!r}",
            f"c{name}_jd {di} {db} {self.junction[0]!r}",
            f"c{name}_js {si} {sb} {self.junction[1]!r}",
        ]
        return lines


def linearise(op: MosOp, nets) -> LinearMos:
    """The small-signal equivalent of a device at its operating point; nets are its (d, g, s, b)
    nets as written on its instance line.

    Channel current: id plus gm, gmbs and gds times the deviations of vgs, vbs and vds from their
    DC values, in the mode frame. Charge: the intrinsic capacitance matrix of the mode frame
    (cgg cgd cgb, cdg cdd cdb, cbg cbd cbb), with each end's overlap and junction as capacitors.
    The source and drain resistances and the body network are kept as the device has them.
    Junction leakage is left out. Gate resistance, non-quasi-static models and bias-dependent end
    resistances (rdsmod 1) are refused, as is a charge matrix whose rows do not sum to zero.
    """
    if len(nets) != 4:
        raise MeasureError(f"a MOS device has four nets (d, g, s, b), got {len(nets)}")
    for flag in ("rgatemod", "trnqsmod", "acnqsmod", "rdsmod"):
        if op[flag] != 0:
            raise MeasureError(f"{flag} = {op[flag]:g}: the small-signal equivalent handles 0 only")
    if op["rbodymod"] not in (0, 1):
        raise MeasureError(f"rbodymod = {op['rbodymod']:g}: the small-signal equivalent handles 0 and 1 only")
    # charge invariance: each row of the full matrix sums to zero
    rows = {row: [op[f"c{row}{column}"] for column in "gdsb"] for row in "gdb"}
    scale = max(abs(value) for values in rows.values() for value in values)
    if not scale > 0:
        raise MeasureError("the intrinsic capacitances are all zero")
    for row, values in rows.items():
        if abs(sum(values)) > INVARIANCE_TOLERANCE * scale:
            raise MeasureError(f"charge row {row} sums to {sum(values):.3g} F, not zero: "
                               "the capacitances were not read as d(charge)/d(voltage)")
    t = op.polarity
    vgs, vds, vbs = op["vgs"], op["vds"], op["vbs"]
    reverse = vds < 0
    if reverse:
        # the end written as source is the mode frame's drain
        vgs, vbs, vds = vgs - vds, vbs - vds, -vds
    r_body = {}
    if op["rbodymod"] == 1:
        r_body = {key: op[key] for key in ("rbpb", "rbpd", "rbps", "rbdb", "rbsb")}
        bad = [key for key, value in r_body.items() if not value > 0]
        if bad:
            raise MeasureError(f"body resistances {', '.join(bad)} are not positive")
    r_ends = (op["rsh"] * op["nrd"], op["rsh"] * op["nrs"])
    if min(r_ends) < 0:
        raise MeasureError(f"negative end resistance {r_ends}")
    charge = tuple(tuple(op[f"c{row}{column}"] for column in CHARGE_TERMS) for row in CHARGE_TERMS)
    return LinearMos(
        nets=tuple(nets),
        mode_reversed=reverse,
        i0=t * op["id"],
        vgs0=t * vgs,
        vds0=t * vds,
        vbs0=t * vbs,
        gm=op["gm"],
        gmbs=op["gmbs"],
        gds=op["gds"],
        charge=charge,
        overlap=(op["cgdo"], op["cgso"], op["cgbo"]),
        junction=(op["capbd"], op["capbs"]),
        r_ends=r_ends,
        r_body=r_body,
    )


# ---------------------------------------------------------------------------------------------
# netlists


@dataclass(frozen=True)
class Device:
    """A MOS device of a subcircuit, its nets named in that subcircuit."""

    name: str  # instance path below the subcircuit, e.g. xs1.xm1 or x6
    model: str  # e.g. sky130_fd_pr__nfet_01v8_lvt
    nets: tuple  # (d, g, s, b)

    @property
    def polarity(self) -> int:
        return _polarity(self.model)


def _polarity(model: str) -> int:
    kind = model.lower().split("__")[-1]
    if kind.startswith("nfet"):
        return 1
    if kind.startswith("pfet"):
        return -1
    raise MeasureError(f"{model} is not a MOS model")


def _subckts(text: str) -> dict:
    """Subcircuit name (lower case) -> (pins, lines of its body)."""
    found = {}
    name = None
    for line in _joined(text):
        words = _words(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise MeasureError(f".subckt {words[1]} opens inside .subckt {name}")
            name = words[1].lower()
            pins = [word for word in words[2:] if "=" not in word]
            body = []
        elif keyword == ".ends":
            if name is None:
                raise MeasureError(".ends without .subckt")
            found[name] = ([pin.lower() for pin in pins], body)
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise MeasureError(f".subckt {name} has no .ends")
    return found


def _words(line: str) -> list[str]:
    """A card's words, with quoted and braced expressions (which may hold spaces) emptied."""
    return re.sub(r"'[^']*'|\{[^}]*\}", "''", line).split()


def _is_mos(model: str) -> bool:
    kind = model.lower().split("__")[-1]
    return kind.startswith(("nfet", "pfet"))


def core_devices(text: str, top: str) -> dict:
    """The MOS devices of subcircuit top and of the subcircuits it instantiates, flattened:
    instance path (lower case, '.'-separated) -> Device, nets named as seen from top (an inner
    net of an instance xs1 is xs1.net)."""
    subckts = _subckts(text)

    def walk(name, mapping, prefix, depth):
        if name not in subckts:
            raise MeasureError(f"no .subckt {name} in the netlist")
        if depth > 10:
            raise MeasureError(f"subcircuit nesting deeper than 10 at {name}")
        pins, body = subckts[name]
        devices = {}

        def net(local):
            local = local.lower()
            return mapping.get(local, prefix + local)

        for line in body:
            words = _words(line)
            if not words[0].lower().startswith("x"):
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise MeasureError(f"instance line too short: {line[:60]!r}")
            model = nodes[-1].lower()
            instance = prefix + words[0].lower()
            if _is_mos(model):
                if len(nodes) != 5:
                    raise MeasureError(f"MOS line without four nets: {line[:60]!r}")
                devices[instance] = Device(instance, model, tuple(net(each) for each in nodes[:4]))
            elif model in subckts:
                inner_pins = subckts[model][0]
                if len(inner_pins) != len(nodes) - 1:
                    raise MeasureError(f"{instance} gives {len(nodes) - 1} nets to {model}'s {len(inner_pins)} pins")
                inner = {pin: net(each) for pin, each in zip(inner_pins, nodes[:-1])}
                devices.update(walk(model, inner, instance + ".", depth + 1))
        return devices

    return walk(top.lower(), {}, "", 0)


def match_device(extracted: str, subckt: str, device: Device, rename=None) -> Device:
    """The one MOS device of an extracted subcircuit that has the same model, gate, body and pair
    of channel nets as a schematic device. rename maps a schematic net to the extracted name; by
    default an inner net xs1.g1 is xs1_g1. None or several matches fail."""
    rename = rename or (lambda name: name.replace(".", "_"))
    gate, body = rename(device.nets[1]), rename(device.nets[3])
    ends = sorted((rename(device.nets[0]), rename(device.nets[2])))
    candidates = core_devices(extracted, subckt)
    hits = [each for each in candidates.values()
            if each.model == device.model and each.nets[1] == gate and each.nets[3] == body
            and sorted((each.nets[0], each.nets[2])) == ends]
    if len(hits) != 1:
        raise MeasureError(
            f"{len(hits)} devices of {subckt} match {device.name} ({device.model.split('__')[-1]}, "
            f"gate {gate}, channel {ends[0]} {ends[1]}, body {body}); one is needed")
    return hits[0]


def replace_instance(text: str, subckt: str, instance: str, new_lines) -> str:
    """The netlist with one instance line (and its '+' continuations) of one subcircuit replaced
    by new_lines; a missing or repeated instance fails."""
    lines = text.splitlines()
    out = []
    inside = False
    hits = 0
    skipping = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if skipping:
            if line.lstrip().startswith("+"):
                continue
            skipping = False
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword == instance.lower():
            hits += 1
            out.extend(new_lines)
            skipping = True
            continue
        out.append(line)
    if hits != 1:
        raise MeasureError(f"{hits} instance lines {instance} in .subckt {subckt}; one is needed")
    return "\n".join(out) + "\n"
