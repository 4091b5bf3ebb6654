import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


class StateError(Exception):
    pass


def read_raw(path):
    """Names and the last point's values of an ngspice ASCII raw file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StateError(f"{path} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise StateError(f"{path} is not an ngspice ASCII raw file") from None
    names = [lines[start + index].split()[1] for index in range(count)]
    words = " ".join(lines[values_at:]).split()
    if len(words) < count + 1 or len(words) % (count + 1):
        raise StateError(f"{path} holds no whole point")
    try:
        last = [float(word.split(",")[0]) for word in words[-count:]]
    except ValueError:
        raise StateError(f"{path}: a value is not a number") from None
    return names, last


def subcircuit(path, name):
    """Ports and the lines of a .subckt in a SPICE file, continuation lines joined."""
    text = re.sub(r"\n\+", " ", pathlib.Path(path).read_text())
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends\b", text)
    if not found:
        raise StateError(f"{path} has no subcircuit {name}")
    ports = [word for word in found[1].split() if "=" not in word]
    return ports, [line for line in found[2].splitlines() if line.strip() and not line.startswith("*")]


def nets_of(path, name):
    """Every net that the subcircuit's own devices and instances touch, its ports included."""
    ports, lines = subcircuit(path, name)
    nets = set(ports)
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("."):
            continue
        kind = words[0][0].lower()
        terminals = [word for word in words[1:] if "=" not in word]
        if kind == "x":
            nets.update(terminals[:-1])
        elif kind in "rcv":
            nets.update(terminals[:2])
    return nets


def instances_of(path, name):
    """Instance name and cell of each subcircuit instance in the subcircuit."""
    _, lines = subcircuit(path, name)
    found = {}
    for line in lines:
        words = [word for word in line.split("$")[0].split() if "=" not in word]
        if words and words[0].lower().startswith("x"):
            found[words[0].lower()] = words[-1].lower()
    return found


def known_nets(top, name, circuits):
    """Hierarchical names, under the top's instance, of the nets of the top and of the blocks one level down."""
    known = {net.lower() for net in nets_of(top, name)}
    for instance, cell in instances_of(top, name).items():
        block = pathlib.Path(circuits) / f"{cell}.sp"
        if not block.is_file():
            raise StateError(f"{block} is missing, so the nets of {instance} are unknown")
        known |= {f"{instance}.{net.lower()}" for net in nets_of(block, cell)}
    return known


def nodesets(names, values, prefix, known):
    """A .nodeset line for each net under the prefix that the schematics name; model nodes and extracted nets are left
    out, since their names change with every layout."""
    lines = []
    for name, value in zip(names, values):
        net = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if not net.lower().startswith(prefix):
            continue
        if net.lower()[len(prefix):] in known:
            lines.append(f".nodeset v({net.lower()})={value:.6g}")
    if not lines:
        raise StateError(f"no net under {prefix} in the raw file")
    return sorted(lines)


def array_nodesets(lines, known, channels):
    """The one channel's nodesets, copied to each awake channel of the array.

    A net of the core or one that the channels share keeps its name; a channel's own net or instance takes the
    channel's number, as circuit/ricsel4.sp names them. A disabled channel gets none, since it is parked and the
    solver finds it alone."""
    copied = []
    for line in lines:
        found = re.fullmatch(r"\.nodeset v\(([^.)]+)\.([^)]+)\)=(\S+)", line)
        if not found:
            raise StateError(f"not a nodeset of this file's form: {line}")
        prefix, net, value = found.groups()
        if net in known:
            copied.append(f".nodeset v({prefix}.{net})={value}")
            continue
        head, _, rest = net.partition(".")
        for channel in channels:
            name = f"{head}{channel}.{rest}" if rest else f"{head}{channel}"
            if name not in known:
                raise StateError(f"the array has no net {name} for {net}")
            copied.append(f".nodeset v({prefix}.{name})={value}")
    return sorted(copied)


def main(argv=None):
    parser = argparse.ArgumentParser(description="nodesets of a settled macro, from the last point of an ASCII raw file")
    parser.add_argument("raw", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--top", type=pathlib.Path, default=ROOT / "circuit/ricsel.sp")
    parser.add_argument("--subcircuit", default="ricsel")
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--source", required=True, help="the deck and corner that wrote the raw file, for the file's first line")
    parser.add_argument("--array", type=pathlib.Path, help="also write the array's nodesets here")
    parser.add_argument("--array-top", type=pathlib.Path, default=ROOT / "circuit/ricsel4.sp")
    parser.add_argument("--awake-channels", default="0,2,3", help="the array's channels awake at the start")
    arguments = parser.parse_args(argv)
    try:
        names, values = read_raw(arguments.raw)
        known = known_nets(arguments.top, arguments.subcircuit, arguments.top.parent)
        lines = nodesets(names, values, arguments.instance + ".", known)
        if arguments.array:
            channels = [int(word) for word in arguments.awake_channels.split(",")]
            array = array_nodesets(lines, known_nets(arguments.array_top, "ricsel4", arguments.array_top.parent), channels)
    except (OSError, ValueError, StateError) as error:
        print(f"ricsel.state: {error}", file=sys.stderr)
        return 1
    first = f"* Generated by python3 -m ricsel.state (make states) from {arguments.source}; do not edit."
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text("\n".join([
        first, "* The settled nets of the awake macro lead the operating point past the level shifter's half-way state.",
        *lines, ""]))
    print(f"nodesets = {len(lines)}")
    if arguments.array:
        arguments.array.write_text("\n".join([
            first, f"* The one channel's settled nets, copied to the array's channels {arguments.awake_channels}, which start awake.",
            *array, ""]))
        print(f"array_nodesets = {len(array)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
