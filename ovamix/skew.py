import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .bench import report
from .clock import clock_edges, crossings, phase_gaps
from .waveform import MeasurementError, read_wrdata

flo = 2.45e9

# a block is every transistor under an instance of its subcircuit; the outermost block wins
blocks = {"divider": "divider", "driver": "driver", "pulse": "pulse", "switch": "switchquad"}
variants = ["all", *blocks]

# the kit's transistor subcircuits and the device each one holds
transistors = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}

# the switch gates, named as in mixcore
phases = {"lo0": "i", "lo90": "q", "lo180": "i", "lo270": "q"}
core = "xcore"

# rf held at plus and minus this level against hold nodes near 0 V, so each switch
# carries a current pulse of about level / (500 + ron) through its window
level = 0.05

# a window is the time its gate spends above this share of vdd, well below threshold
window_level = 0.05

# a tenth of what level drives through 1 kohm in a fifth of a period
least_charge = 0.1 * level / 1e3 * 0.2 / flo

# the mismatch is static, so a few whole cycles after the start suffice
stop_time = 3.5e-9
least_cycles = 3
max_step = 1e-12
simulation_timeout = 900

deck = """skew: {variant} mismatch, divider and mixcore at a dc rf
.include {header}
.include {cells}

.param flo={flo}
.param level={level}

vsupply vdd 0 {{vdd}}

* clock, 25 ps edges behind 100 ohm each side
vckp ckpsource 0 pulse(0 {{vdd}} 0 25p 25p {{0.5/(2*flo)-25p}} {{1/(2*flo)}})
vckn cknsource 0 pulse({{vdd}} 0 0 25p 25p {{0.5/(2*flo)-25p}} {{1/(2*flo)}})
rckp ckpsource ckp 100
rckn cknsource ckn 100

* rf at plus and minus level, 500 ohm each leg, common mode 0 V
vrfp rfpsource 0 {{level}}
vrfn rfnsource 0 {{-level}}
rrfp rfpsource rfp 500
rrfn rfnsource rfn 500

xdivider ckp ckn i ib q qb vdd 0 divider
{core} i ib q qb rfp rfn hip hin hqp hqn vdd 0 mixcore

.ic v(hip)=0 v(hin)=0 v(hqp)=0 v(hqn)=0

.control
set wr_singlescale
set wr_vecnames
save {saves}
tran 1p {stop} 0 {step}
{lets}
wrdata {output} {columns}
.endc
.end
"""


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    header: str
    lines: list[str]


@dataclass
class Instance:
    name: str
    nodes: list[str]
    cell: str
    tail: str


@dataclass
class Switch:
    device: str
    phase: str


def logical_lines(text: str) -> list[str]:
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse_instance(line: str) -> Instance:
    tokens = line.split()
    named = [index for index, token in enumerate(tokens) if "=" in token or token.lower() == "params:"]
    end = named[0] if named else len(tokens)
    if end < 3:
        raise MeasurementError(f"cannot read the instance line {line!r}")
    tail = " ".join(tokens[end:])
    return Instance(tokens[0], tokens[1 : end - 1], tokens[end - 1].lower(), tail)


def read_library(path: Path) -> dict[str, Subcircuit]:
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None
    library, current = {}, None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise MeasurementError(f"{path}: subcircuit {current.name} holds another definition")
            tokens = line.split()
            ports = [token.lower() for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
            current = Subcircuit(tokens[1].lower(), ports, line, [])
        elif word == ".ends":
            if current is None:
                raise MeasurementError(f"{path}: .ends outside a subcircuit")
            library[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise MeasurementError(f"{path}: subcircuit {current.name} has no .ends")
    return library


def mismatch_on(variant: str, block: str | None) -> bool:
    return variant == "all" or block == variant


def copy_name(cell: str, block: str | None) -> str:
    return f"{cell}_in_{block}" if block else f"{cell}_outside"


def inner_block(cell: str, block: str | None) -> str | None:
    if block is not None:
        return block
    return next((name for name, subcircuit in blocks.items() if subcircuit == cell), None)


def integral(x, y) -> float:
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)))


class Hierarchy:
    def __init__(self, library: dict[str, Subcircuit], top: list[Instance]):
        self.library = library
        self.names: dict[tuple[str, str | None], str] = {}
        self.counts = dict.fromkeys([*blocks, None], 0)
        self.switches: list[Switch] = []
        for cell, block in [(cell, block) for cell in library for block in [*blocks, None]]:
            if copy_name(cell, block) in library:
                raise MeasurementError(f"subcircuit {copy_name(cell, block)} clashes with a copy name")
        # the deck's own instances keep their cells' names
        for instance in top:
            self.names[(instance.cell, inner_block(instance.cell, None))] = instance.cell
            self.visit(instance, "", None, {})

    def visit(self, instance: Instance, path: str, block: str | None, nets: dict[str, str]):
        cell = self.library.get(instance.cell)
        if cell is None:
            return
        if len(instance.nodes) != len(cell.ports):
            raise MeasurementError(
                f"{path}{instance.name}: {len(instance.nodes)} nodes for {cell.name}'s {len(cell.ports)} ports"
            )
        here = f"{path}{instance.name.lower()}"
        block = inner_block(cell.name, block)
        self.names.setdefault((cell.name, block), copy_name(cell.name, block))

        outer = {port: self.net(node, path, nets) for port, node in zip(cell.ports, instance.nodes)}
        for line in cell.lines:
            if not line.lower().startswith("x"):
                continue
            inner = parse_instance(line)
            if inner.cell in transistors:
                self.counts[block] += 1
                if block == "switch":
                    gate = self.net(inner.nodes[1], f"{here}.", outer)
                    device = f"@n.{here}.{inner.name.lower()}.{transistors[inner.cell]}[ids]"
                    self.switches.append(Switch(device, gate))
            else:
                self.visit(inner, f"{here}.", block, outer)

    @staticmethod
    def net(node: str, path: str, nets: dict[str, str]) -> str:
        node = node.lower()
        if node in nets:
            return nets[node]
        return node if node in ("0", "gnd") else f"{path}{node}"

    def netlist(self, variant: str) -> str:
        text = []
        for (cell, block), name in self.names.items():
            subcircuit = self.library[cell]
            header = subcircuit.header.split()
            text.append(" ".join([header[0], name, *header[2:]]))
            for line in subcircuit.lines:
                if not line.lower().startswith("x"):
                    text.append(line)
                    continue
                instance = parse_instance(line)
                if instance.cell in self.library:
                    inner = self.names[(instance.cell, inner_block(instance.cell, block))]
                    nodes = " ".join(instance.nodes)
                    text.append(f"{instance.name} {nodes} {inner} {instance.tail}".rstrip())
                elif instance.cell in transistors and not mismatch_on(variant, block):
                    text += switched_off(instance)
                else:
                    text.append(line)
            text.append(f".ends {name}")
            text.append("")
        return "\n".join(text)


def switched_off(instance: Instance) -> list[str]:
    parameters = [token for token in instance.tail.split() if not token.lower().startswith("mm_ok=")]
    if any(token.lower() == "mm_ok=0" for token in instance.tail.split()):
        return [f"{instance.name} {' '.join(instance.nodes)} {instance.cell} {instance.tail}"]

    # the kit draws no random numbers for a device without mismatch, which would shift every
    # later device's draws; a grounded twin takes its draws so that the other blocks keep theirs
    nodes = " ".join(instance.nodes)
    grounded = " ".join("0" for _ in instance.nodes)
    return [
        f"{instance.name} {nodes} {instance.cell} {' '.join(parameters)} mm_ok=0",
        f"{instance.name}_draws {grounded} {instance.cell} {' '.join(parameters)}",
    ]


def top_instances() -> list[Instance]:
    text = deck.format(variant="", header="", cells="", flo=flo, level=level, core=core, saves="", stop=stop_time,
                       step=max_step, lets="", output="", columns="")
    return [parse_instance(line) for line in logical_lines(text) if line.lower().startswith("x")]


def simulate(folder: Path, variant: str, hierarchy: Hierarchy, header: str) -> Path:
    cells = folder / f"cells_{variant}.spice"
    cells.write_text(hierarchy.netlist(variant))
    output = folder / f"skew_{variant}.txt"
    output.unlink(missing_ok=True)

    columns = [name for name in phases]
    saves = [f"v({core}.{name})" for name in phases]
    lets = []
    for index, switch in enumerate(hierarchy.switches):
        saves.append(switch.device)
        lets.append(f"let switch{index} = {switch.device}")
        columns.append(f"switch{index}")
    for name in phases:
        lets.append(f"let {name} = v({core}.{name})")
    text = deck.format(variant=variant, header=header, cells=cells.name, flo=flo, level=level, core=core,
                       saves=" ".join(saves), stop=stop_time, step=max_step, lets="\n".join(lets), output=output.name,
                       columns=" ".join(columns))
    path = folder / f"skew_{variant}.sp"
    path.write_text(text)

    log = folder / f"skew_{variant}.log"
    try:
        result = subprocess.run(["ngspice", "-b", path.name, "-o", log.name], cwd=folder,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=simulation_timeout)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{path.name}: ngspice ran past {simulation_timeout} s") from None
    messages = log.read_text(errors="replace") if log.exists() else ""
    errors = [line for line in messages.splitlines() if line.lower().lstrip().startswith("error")
              or "simulation interrupted" in line.lower() or "timestep too small" in line.lower()]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {result.returncode}"
        raise MeasurementError(f"{path.name}: ngspice failed: {first.strip()}")
    return output


def window_centres(time, gate, current, vdd, start) -> tuple[np.ndarray, np.ndarray]:
    rises = crossings(time, gate, window_level * vdd)
    falls = crossings(time, gate, window_level * vdd, rising=False)
    rises = rises[rises >= start]
    centres, charges = [], []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            break
        fall = later[0]
        inside = (time > rise) & (time < fall)
        span = np.concatenate([[rise], time[inside], [fall]])
        flow = np.interp(span, time, current)
        charge = integral(span, flow)
        moment = integral(span, span * flow)
        centres.append(moment / charge)
        charges.append(charge)
    return np.array(centres), np.array(charges)


def measure(path: Path, hierarchy: Hierarchy, vdd: float) -> tuple[float, float, float]:
    waveform = read_wrdata(path, "time")
    time = waveform.scale
    edges = clock_edges(waveform, "lo0", least_cycles)
    period = edges.period

    # the centre of a window is the centroid in time, integral of t i over integral of i, of the
    # channel current of each of its switches while the gate is above window_level, averaged over
    # the switches; at a dc rf the current follows each switch's conductance, threshold mismatch included
    centres = {}
    for name in phases:
        found = [index for index, switch in enumerate(hierarchy.switches) if switch.phase == f"{core}.{name}"]
        if not found:
            raise MeasurementError(f"no switch has its gate on {core}.{name}")
        gate = waveform.real(name)
        each = []
        for index in found:
            current = waveform.real(f"switch{index}")
            centre, charge = window_centres(time, gate, current, vdd, edges.times[0] - period / 4)
            if np.any(np.abs(charge) < least_charge):
                raise MeasurementError(f"{path.name}: switch{index} on {name} carries almost no charge in a window")
            each.append(centre)
        count = min(len(centre) for centre in each)
        centres[name] = np.mean([centre[:count] for centre in each], axis=0)

    # whole lo cycles from the first lo0 window; skew is the mean q centre less the mean i centre, less t/4
    skews = []
    for start in centres["lo0"]:
        group = {"lo0": start}
        for step, name in enumerate(list(phases)[1:], start=1):
            near = centres[name][np.abs(centres[name] - start - step * period / 4) < period / 8]
            if len(near) != 1:
                break
            group[name] = near[0]
        else:
            i = np.mean([time for name, time in group.items() if phases[name] == "i"])
            q = np.mean([time for name, time in group.items() if phases[name] == "q"])
            skews.append(q - i - period / 4)
    if len(skews) < least_cycles:
        raise MeasurementError(f"{path.name}: {len(skews)} whole lo cycles with all four windows, need {least_cycles}")
    skews = np.array(skews)

    gaps = phase_gaps(waveform, list(phases), edges)
    least_gap = min(np.min(gap) for gap in gaps.values())
    return float(np.mean(skews)), float(np.ptp(skews)), float(least_gap)


def run(folder: Path, netlist: Path, header: Path, vdd: float) -> tuple[dict[str, float], list[str]]:
    hierarchy = Hierarchy(read_library(netlist), top_instances())
    for block in blocks:
        if hierarchy.counts[block] == 0:
            raise MeasurementError(
                f"no transistor under a subcircuit named {blocks[block]}: the block {block} is missing "
                f"or the netlist is flat (run the schematic)"
            )
    if len(hierarchy.switches) == 0 or len({switch.phase for switch in hierarchy.switches}) != len(phases):
        raise MeasurementError("the switch quad's gates do not reach the four lo phases of mixcore")

    figures, notes = {}, []
    counts = ", ".join(f"{block} {count}" for block, count in hierarchy.counts.items() if block)
    notes.append(f"transistors: {counts}, in no block {hierarchy.counts[None]}")
    for variant in variants:
        output = simulate(folder, variant, hierarchy, str(header))
        skew, spread, gap = measure(output, hierarchy, vdd)
        figures[f"skew_{variant}_ps"] = 1e12 * skew
        notes.append(f"{variant}: skew {1e12 * skew:.4f} ps, spread over cycles {1e12 * spread:.4f} ps, "
                     f"least gap {1e12 * gap:.3f} ps")
        if variant == "all":
            figures["lo_gap_ps"] = 1e12 * gap
    shares = sum(figures[f"skew_{block}_ps"] for block in blocks)
    notes.append(f"sum of the block shares {shares:.4f} ps against {figures['skew_all_ps']:.4f} ps in all")
    return figures, notes


def main() -> int:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"skew: {error.args[0]} is not set; run through signoff", file=sys.stderr)
        return 1

    return report("skew", lambda: run(folder, netlist, header, vdd))


if __name__ == "__main__":
    sys.exit(main())
