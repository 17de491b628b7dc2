import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

SUPPLY = 1.8
INPUT_DELAY_PS = 10
RAMPS_PS = (5, 200)

# settling to 0.1% takes ln(1000) = 6.9 slowest time constants for a unit
# mode; 8 leaves room for a mode that starts above the swing
SETTLE_TIME_CONSTANTS = 8

LADDER_OHMS = 1000
LADDER_FEMTOFARADS = 20
LADDER_SECTIONS = (1, 5, 20)

# the clamp sections are slower than the ladder's so that n1 crosses half the
# clamp level after the input crosses 0.9 V; with the ladder's values it
# crosses first on a 200 ps ramp and the delay from the input is negative
CLAMP_OHMS = 4000
CLAMP_FEMTOFARADS = 50

# diode as ngspice-45 solves it, with gmin across the junction
SATURATION_CURRENT = 1e-14
EMISSION = 1.0
GMIN = 1e-12
BOLTZMANN = 1.38064852e-23
CHARGE = 1.6021766208e-19
TEMPERATURE = 300.15


@dataclass
class Network:
    title: str
    stem: str
    branches: list
    diode_node: str | None = None


def ladder(sections):
    branches = []
    parent = "in"
    for i in range(1, sections + 1):
        node = f"n{i}"
        branches.append((parent, node, LADDER_OHMS, LADDER_FEMTOFARADS))
        parent = node
    noun = "section" if sections == 1 else "sections"
    return Network(f"rc ladder of {sections} {noun}", f"ladder{sections}", branches)


def tree():
    branches = [
        ("in", "t1", 1000, 20),
        ("t1", "t2", 1000, 20),

        # light branch
        ("t2", "a1", 1000, 10),
        ("a1", "a2", 1000, 10),

        # heavy branch
        ("t2", "b1", 2000, 40),
        ("b1", "b2", 2000, 40),
        ("b2", "b3", 2000, 40),
        ("b3", "b4", 2000, 40),

        # spur off the heavy branch
        ("b2", "c1", 1000, 20),
    ]
    return Network("rc tree with a light and a heavy branch", "tree", branches)


def clamp():
    branches = [
        ("in", "n1", CLAMP_OHMS, CLAMP_FEMTOFARADS),
        ("n1", "n2", CLAMP_OHMS, CLAMP_FEMTOFARADS),
    ]
    return Network("diode clamp between two rc sections", "clamp", branches, diode_node="n1")


# slowest time constant

def solve(matrix, vector):
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda i: abs(rows[i][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for i in range(column + 1, size):
            factor = rows[i][column] / rows[column][column]
            for j in range(column, size + 1):
                rows[i][j] -= factor * rows[column][j]
    result = [0.0] * size
    for i in reversed(range(size)):
        total = rows[i][size] - sum(rows[i][j] * result[j] for j in range(i + 1, size))
        result[i] = total / rows[i][i]
    return result


def slowest_time_constant(network):
    nodes = [node for _, node, _, _ in network.branches]
    index = {node: i for i, node in enumerate(nodes)}
    conductance = [[0.0] * len(nodes) for _ in nodes]
    capacitance = [0.0] * len(nodes)
    for parent, node, ohms, femtofarads in network.branches:
        i = index[node]
        conductance[i][i] += 1 / ohms
        capacitance[i] = femtofarads * 1e-15
        if parent in index:
            j = index[parent]
            conductance[j][j] += 1 / ohms
            conductance[i][j] -= 1 / ohms
            conductance[j][i] -= 1 / ohms

    # power iteration on G^-1 C, whose largest eigenvalue is the slowest time constant
    vector = [1.0] * len(nodes)
    estimate = 0.0
    for _ in range(500):
        image = solve(conductance, [c * v for c, v in zip(capacitance, vector)])
        estimate = max(abs(v) for v in image)
        vector = [v / estimate for v in image]
    return estimate


# clamp level

def thermal_voltage():
    return BOLTZMANN * TEMPERATURE / CHARGE


def clamp_level(ohms):
    def excess(volts):
        diode = SATURATION_CURRENT * (math.exp(volts / (EMISSION * thermal_voltage())) - 1) + GMIN * volts
        return (SUPPLY - volts) / ohms - diode

    low, high = 0.0, SUPPLY
    while True:
        middle = (low + high) / 2
        if middle in (low, high):
            return middle
        if excess(middle) > 0:
            low = middle
        else:
            high = middle


# formatting

def round_up(picoseconds):
    whole = math.ceil(round(picoseconds, 6))
    unit = 10 ** max(len(str(whole)) - 2, 0)
    return math.ceil(whole / unit) * unit


def time_text(picoseconds):
    if picoseconds < 1000:
        return f"{picoseconds}p"
    whole, rest = divmod(picoseconds, 1000)
    if rest == 0:
        return f"{whole}n"
    return f"{whole}.{rest:03d}".rstrip("0") + "n"


def ohms_text(ohms):
    if ohms % 1000 == 0:
        return f"{ohms // 1000}k"
    return str(ohms)


def volts_text(volts):
    return f"{volts:.10g}"


# decks

def timing(network, ramp):
    # the diode only adds conductance, so the clamp is timed without it
    settle = round_up(SETTLE_TIME_CONSTANTS * slowest_time_constant(network) * 1e12)
    stop = round_up(INPUT_DELAY_PS + ramp + settle + ramp + settle)
    step = 1 if stop <= 20000 else 2
    return settle, stop, step


def measurements(network, level):
    lines = []
    input_half = volts_text(SUPPLY / 2)
    half = volts_text(level / 2)
    low = volts_text(0.1 * level)
    high = volts_text(0.9 * level)
    for edge, keyword in (("rise", "RISE"), ("fall", "FALL")):
        first, last = (low, high) if edge == "rise" else (high, low)
        for parent, node, _, _ in network.branches:
            lines.append(
                f".meas tran delay_{node}_from_in_{edge} "
                f"TRIG v(in) VAL={input_half} {keyword}=1 TARG v({node}) VAL={half} {keyword}=1")
            if parent != "in":
                lines.append(
                    f".meas tran delay_{node}_from_{parent}_{edge} "
                    f"TRIG v({parent}) VAL={half} {keyword}=1 TARG v({node}) VAL={half} {keyword}=1")
            lines.append(
                f".meas tran slew_{node}_{edge} "
                f"TRIG v({node}) VAL={first} {keyword}=1 TARG v({node}) VAL={last} {keyword}=1")
    return lines


def deck(network, ramp):
    settle, stop, step = timing(network, ramp)
    pulse = " ".join(time_text(t) for t in (INPUT_DELAY_PS, ramp, ramp, settle, stop))
    lines = [
        f"{network.title}, {ramp} ps input ramp",
        "* generated by generate.py in this folder, do not edit by hand",
        f"vin in 0 pulse(0 {volts_text(SUPPLY)} {pulse})",
    ]
    for i, (parent, node, ohms, femtofarads) in enumerate(network.branches, start=1):
        lines.append(f"r{i} {parent} {node} {ohms_text(ohms)}")
        lines.append(f"c{i} {node} 0 {femtofarads}f")

    level = SUPPLY
    if network.diode_node is not None:
        lines.append(f"d1 {network.diode_node} 0 dclamp")
        lines.append(f".model dclamp d (is={SATURATION_CURRENT:g} n={EMISSION:g})")
        level = clamp_level(network.branches[0][2])

    lines.append(f".tran {time_text(step)} {time_text(stop)}")
    lines.extend(measurements(network, level))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def decks():
    networks = [ladder(sections) for sections in LADDER_SECTIONS] + [tree(), clamp()]
    return {f"{network.stem}_{ramp}ps.sp": deck(network, ramp)
            for network in networks for ramp in RAMPS_PS}


def main():
    parser = argparse.ArgumentParser(description="write the transient bench decks into this folder")
    parser.add_argument("--check", action="store_true",
                        help="exit 1, naming each deck that differs from what would be written")
    arguments = parser.parse_args()

    folder = Path(__file__).resolve().parent
    expected = decks()

    if not arguments.check:
        for name, text in expected.items():
            (folder / name).write_text(text)
        return 0

    problems = []
    for name, text in expected.items():
        path = folder / name
        if not path.is_file():
            problems.append(f"{name} is missing")
        elif path.read_text() != text:
            problems.append(f"{name} differs from what generate.py writes")

    # the bench runs every deck here, so a deck that generate.py does not write fails the check too
    for path in sorted(folder.glob("*.sp")):
        if path.name not in expected:
            problems.append(f"{path.name} is not written by generate.py")

    for problem in problems:
        print(problem, file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
