import argparse
import heapq
import json
import os
import re
import subprocess
import sys
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from checkercell import kits
from checkercell.config import TRIMDAC8, DacConfig
from checkercell.sequence import place

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = Path(__file__).with_name("rail_extract.tcl")
TOP = "unary_matrix"
NET = "VDD"
KINDS = {"current_cell": "unary", "dummy_source": "dummy"}
PIECE = "source_piece"          # prefix of the binary pieces
START = "source_piece_start_"   # first piece of a binary source, the one on VDD
TIMEOUT = 1800                  # s, one Magic run

# Section III of the Wu paper: 64 cells on a line, 294 uA each, 4.8 mOhm a pitch
PAPER_CURRENT = 294e-6
PAPER_RESISTANCE = 4.8e-3
PAPER_CELLS = 64

MAGIC = {
    "sky130": {"magicrc": "libs.tech/magic/sky130A.magicrc", "tech": "libs.tech/magic/sky130A.tech"},
    "sg13g2": {"magicrc": "libs.tech/magic/ihp-sg13g2.magicrc", "tech": "libs.tech/magic/ihp-sg13g2-extract.tech"},
}


class RailError(ValueError):
    pass


# LADDER
def ladder_drop(current: float, resistance: float, cells: int) -> float:
    """Drop at the far end of a line fed at one end, with one cell per pitch: the pitch next to the
    feed carries every cell's current, the last one a single cell's."""
    if cells < 1:
        raise RailError(f"a line needs at least one cell, got {cells}")
    return sum(current * (cells - x) * resistance for x in range(cells))


# KIT FILES
def magic_files(kit: str) -> tuple[Path, Path]:
    try:
        module = kits.load(kit)
    except kits.KitError as error:
        raise RailError(str(error)) from None
    folder = kits.pdk_root() / module.PDK_DIR
    files = tuple(folder / MAGIC[kit][name] for name in ("magicrc", "tech"))
    for path in files:
        if not path.is_file():
            raise RailError(f"{path} is missing")
    return files


def sheet_resistance(tech: Path, metal: int) -> float:
    """Ohm per square of metal N in the default extraction style of a Magic tech file."""
    if not tech.is_file():
        raise RailError(f"{tech} is missing")
    active, in_extract, found = True, False, None
    for line in tech.read_text(errors="replace").splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "extract" and len(words) == 1:
            in_extract = True
        elif in_extract and words[0] == "end":
            break
        elif in_extract and words[0] == "variants":
            active = "()" in line or "*" in line
        elif in_extract and active and words[0] == "resist" and words[1] == f"(allm{metal})/metal{metal}":
            found = float(words[2]) / 1000
            break
    if found is None:
        raise RailError(f"{tech} gives no sheet resistance for metal {metal} in its default extraction style")
    return found


# MAGIC RUN
def extract(gds: Path, cell: str, kit: str, folder: Path, net: str = NET, magic: str = "magic",
            timeout: float = TIMEOUT) -> Path:
    """Runs rail_extract.tcl in folder and returns the path of the network Magic wrote."""
    magicrc, _ = magic_files(kit)
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise RailError(f"{gds} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.ext"):
        old.unlink()
    environment = dict(os.environ, RAIL_GDS=str(gds), RAIL_CELL=cell, RAIL_NET=net)
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), str(SCRIPT)]
    try:
        run = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                             timeout=timeout, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise RailError(f"{magic} is not installed") from None
    except subprocess.TimeoutExpired:
        raise RailError(f"Magic did not finish within {timeout:g} s on {gds}") from None
    log = folder / "magic.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "rail_extract: done" not in run.stdout:
        raise RailError(f"Magic failed with exit code {run.returncode} on {gds}, see {log}")
    result = folder / f"{cell}.res.ext"
    if not result.is_file():
        raise RailError(f"Magic wrote no {result.name}, see {log}")
    return result


# NETWORK
RNODE = re.compile(r'rnode "([^"]+)" (\S+) (\S+) (-?\d+) (-?\d+) (\S+)')
RESIST = re.compile(r'resist "([^"]+)" "([^"]+)" (\S+)')


def node_key(name: str) -> str:
    """Every connection into one instance is taken as one node, the instance's own wiring being ideal."""
    return name.split("/", 1)[0] + "/" if "/" in name else name


@dataclass
class Network:
    names: list[str]
    first: np.ndarray
    second: np.ndarray
    conductance: np.ndarray
    port: int
    reduced: tuple[list[str], np.ndarray] | None = field(default=None, repr=False)

    def terminals(self) -> list[str]:
        """The port and every instance connection, the nodes that can draw current."""
        return [self.names[self.port]] + [name for name in self.names if name.endswith("/")]

    def reduce(self) -> tuple[list[str], np.ndarray]:
        """Conductance matrix between the terminals, every other node eliminated (Kron reduction,
        least connected node first, so that the fill stays small)."""
        links = [dict() for _ in self.names]
        for a, b, value in zip(self.first.tolist(), self.second.tolist(), self.conductance.tolist()):
            links[a][b] = links[a].get(b, 0.0) + value
            links[b][a] = links[b].get(a, 0.0) + value
        terminals = self.terminals()
        kept = {self.names.index(name) for name in terminals}
        queue = [(len(links[node]), node) for node in range(len(self.names)) if node not in kept]
        heapq.heapify(queue)
        eliminated = set()
        while queue:
            degree, node = heapq.heappop(queue)
            if node in eliminated:
                continue
            if degree != len(links[node]):
                heapq.heappush(queue, (len(links[node]), node))
                continue
            neighbours = list(links[node].items())
            total = sum(value for _, value in neighbours)
            for other, _ in neighbours:
                del links[other][node]
            for position, (a, to_a) in enumerate(neighbours):
                for b, to_b in neighbours[position + 1:]:
                    value = to_a * to_b / total
                    links[a][b] = links[a].get(b, 0.0) + value
                    links[b][a] = links[b].get(a, 0.0) + value
            for other, _ in neighbours:
                if other not in kept:
                    heapq.heappush(queue, (len(links[other]), other))
            links[node] = {}
            eliminated.add(node)
        index = {self.names.index(name): position for position, name in enumerate(terminals)}
        matrix = np.zeros((len(terminals), len(terminals)))
        for node, position in index.items():
            for other, value in links[node].items():
                matrix[position, index[other]] -= value
                matrix[position, position] += value
        return terminals, matrix

    def voltages(self, currents: dict[str, float]) -> dict[str, float]:
        """Drop below the port at every terminal for the currents drawn at terminals."""
        if self.reduced is None:
            self.reduced = self.reduce()
        terminals, matrix = self.reduced
        unknown = set(currents) - set(terminals)
        if unknown:
            raise RailError(f"no terminal {', '.join(sorted(unknown))} in the network")
        drawn = np.array([currents.get(name, 0.0) for name in terminals[1:]])
        try:
            drop = np.linalg.solve(matrix[1:, 1:], drawn)
        except np.linalg.LinAlgError:
            raise RailError("a terminal is not connected to the port") from None
        return dict(zip(terminals, [0.0, *drop.tolist()]))

    def resistance(self, name: str) -> float:
        return self.voltages({name: 1.0})[name]


def read_network(path: Path, port: str = NET) -> Network:
    if not path.is_file():
        raise RailError(f"{path} is missing, the extraction did not run")
    lines = [(number, line.strip()) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
             if line.strip()]
    if not lines or not lines[0][1].startswith("scale "):
        raise RailError(f"{path} does not start with a scale line")
    named, edges = set(), []
    for number, line in lines[1:]:
        node = RNODE.fullmatch(line)
        resist = RESIST.fullmatch(line)
        if node:
            named.add(node_key(node.group(1)))
        elif resist:
            try:
                value = float(resist.group(3))
            except ValueError:
                value = float("nan")
            if not value > 0 or not np.isfinite(value):
                raise RailError(f"{path} line {number} has no positive resistance: {line}")
            edges.append((node_key(resist.group(1)), node_key(resist.group(2)), value))
        else:
            raise RailError(f"{path} line {number} is not an rnode or resist line: {line}")
    if port not in named:
        raise RailError(f"{path} has no node {port}, the net is empty")

    # PART OF THE NET
    neighbours = {}
    for first, second, _ in edges:
        neighbours.setdefault(first, []).append(second)
        neighbours.setdefault(second, []).append(first)
    if port not in neighbours:
        raise RailError(f"{path} has no resistor on {port}, the net is empty")
    reached, queue = {port}, deque([port])
    while queue:
        for other in neighbours[queue.popleft()]:
            if other not in reached:
                reached.add(other)
                queue.append(other)

    names = [port] + sorted(reached - {port})
    index = {name: position for position, name in enumerate(names)}
    kept = [(index[a], index[b], value) for a, b, value in edges if a in index and a != b]
    if not kept:
        raise RailError(f"{path} has no resistor between two nodes of {port}, the net is empty")
    first, second, resistance = (np.array(column) for column in zip(*kept))
    return Network(names, first.astype(int), second.astype(int), 1.0 / resistance.astype(float), 0)


def read_uses(path: Path) -> dict[str, tuple[str, int, int]]:
    """Instance id to cell and origin, from the use lines of a Magic .ext file."""
    if not path.is_file():
        raise RailError(f"{path} is missing, the extraction did not run")
    uses = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0] == "use":
            try:
                uses[words[2]] = (words[1], int(words[5]), int(words[8]))
            except (IndexError, ValueError):
                raise RailError(f"{path} has a use line that is not cell, id and transform: {line}") from None
    return uses


# MATRIX
@dataclass(frozen=True)
class Slot:
    instance: str
    kind: str
    row: int
    column: int


def kind_of(cell: str) -> str | None:
    if cell.startswith(PIECE):
        return "piece"
    return KINDS.get(cell)


def slots(uses: dict[str, tuple[str, int, int]]) -> list[Slot]:
    placed = {instance: use for instance, use in uses.items() if kind_of(use[0])}
    if not placed:
        raise RailError("the matrix holds no slot")
    columns = sorted({x for _, x, _ in placed.values()})
    rows = sorted({y for _, _, y in placed.values()})
    return [Slot(instance, kind_of(cell), rows.index(y), columns.index(x)) for instance, (cell, x, y) in placed.items()]


def connection(network: Network, instance: str) -> str:
    key = instance + "/"
    if key not in network.names:
        raise RailError(f"{instance} has no connection to {NET} in the extracted network")
    return key


def farthest(resistance: dict[tuple[int, int], float]) -> tuple[int, int]:
    """The slot of highest resistance, the later slot on a tie."""
    if not resistance:
        raise RailError("no unary source is connected")
    return max(resistance, key=lambda position: (resistance[position], position))


def gm_over_id(path: Path) -> tuple[float, str]:
    """The highest gm/Id of the unary source over the characterised corners, and its corner."""
    if not path.is_file():
        raise RailError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RailError(f"{path} is not JSON: {error}") from None
    corners = {name: values["gm_over_id"] for group in ("corners", "crossings")
               for name, values in data.get(group, {}).items() if "gm_over_id" in values}
    if not corners:
        raise RailError(f"{path} holds no gm_over_id")
    corner = max(corners, key=lambda name: (corners[name], name))
    return corners[corner], corner


def thermometer_inl(errors: list[float]) -> float:
    """Largest endpoint-fit INL over the unary codes, for unary errors in LSB in thermometer order."""
    levels = np.concatenate([[0.0], np.cumsum(errors)])
    line = np.arange(len(levels)) * levels[-1] / (len(levels) - 1)
    return float(np.max(np.abs(levels - line)))


def figures(kit: str, network: Network, uses: dict[str, tuple[str, int, int]]) -> dict[str, float | int | str]:
    config = DacConfig(kit=kit, **TRIMDAC8)
    layout = slots(uses)
    placement = place(config.unary_cells, config.binary_weights, config.sequence)
    for slot in layout:
        expected = placement.at(slot.row, slot.column).kind
        if expected != slot.kind:
            raise RailError(f"{slot.instance} at row {slot.row}, column {slot.column} is a {slot.kind} slot, "
                            f"the {config.sequence} placement has a {expected} slot there")

    # RESISTANCE TO EACH UNARY SOURCE
    unary = {(slot.row, slot.column): connection(network, slot.instance) for slot in layout if slot.kind == "unary"}
    resistance = {position: network.resistance(node) for position, node in unary.items()}
    far = farthest(resistance)

    # PER PITCH ALONG A ROW
    slopes = []
    for row in sorted({row for row, _ in resistance}):
        columns = sorted(column for this, column in resistance if this == row)
        if len(columns) > 1:
            values = [resistance[row, column] for column in columns]
            slopes.append(abs(np.polyfit(columns, values, 1)[0]))
    if not slopes:
        raise RailError("no row holds two unary sources")
    per_pitch = max(slopes)
    active_columns = placement.columns - 2

    # DROP WITH EVERY SOURCE ON
    unit = config.unit_current * config.unary_weight
    currents = {node: unit for node in unary.values()}
    for slot in layout:
        cell = uses[slot.instance][0]
        if cell.startswith(START):
            currents[connection(network, slot.instance)] = config.unit_current * int(cell[len(START):])
    drop = network.voltages(currents)
    drops = {position: drop[node] for position, node in unary.items()}

    # LINEARITY
    # A drop at a source lowers its source-gate voltage against VBP, which the bias mirror refers to VDD
    # at the port, so its current falls by gm/Id times the drop.
    gain, corner = gm_over_id(ROOT / "doc" / "characterisation" / f"unit_source_{kit}.json")
    errors = [-config.unary_weight * gain * drops[slot.row, slot.column] for slot in placement.unary()]
    spread = max(drops.values()) - min(drops.values())
    return {
        "farthest_ohm": resistance[far],
        "farthest_row": far[0],
        "farthest_column": far[1],
        "nearest_ohm": min(resistance.values()),
        "per_pitch_ohm": per_pitch,
        "ladder_drop_mv": ladder_drop(unit, per_pitch, active_columns) * 1e3,
        "drop_max_mv": max(drops.values()) * 1e3,
        "drop_spread_mv": spread * 1e3,
        "gm_over_id": gain,
        "gm_corner": corner,
        "source_error_lsb": config.unary_weight * gain * spread,
        "inl_lsb": thermometer_inl(errors),
    }


# COMMAND LINE
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m checkercell.model.rail")
    parser.add_argument("kit", help=", ".join(kits.KITS))
    parser.add_argument("--gds", type=Path, help="default build/<kit>/gds/unary_matrix.gds")
    parser.add_argument("--folder", type=Path, help="scratch folder, default build/scratch_rail/<kit>")
    parser.add_argument("--magic", default="magic")
    args = parser.parse_args(argv)
    gds = args.gds or ROOT / "build" / args.kit / "gds" / f"{TOP}.gds"
    folder = args.folder or ROOT / "build" / "scratch_rail" / args.kit
    try:
        if args.kit not in MAGIC:
            raise RailError(f"kit {args.kit!r} is not supported, choose one of {', '.join(MAGIC)}")
        result = extract(gds, TOP, args.kit, folder, magic=args.magic)
        network = read_network(result)
        values = {"paper_drop_mv": ladder_drop(PAPER_CURRENT, PAPER_RESISTANCE, PAPER_CELLS) * 1e3}
        values.update(figures(args.kit, network, read_uses(folder / f"{TOP}.ext")))
    except RailError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"kit = {args.kit}")
    print(f"gds = {gds}")
    print(f"nodes = {len(network.names)}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
