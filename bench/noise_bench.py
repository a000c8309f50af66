"""Random jitter by source"""

import json
import math
import re
from pathlib import Path

import numpy as np

import line_noise
import measure
import ngspice
from dac_code import bit_names, bits_of
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
PERIOD = 1 / 3.2e9
BAND = (1e6, 1.6e9)
CLOCK_START = 0.2e-9
RAMP = 50e-12
SWEEP_CODES = (0, 512, 1023)
SETTLE_CYCLES = 4
REFERENCE_CYCLES = 5
SIGNAL_SWING = 0.01
# Kick the line and receiver nodes with 0.02 fC in a 2 ps pulse, which moves a 0.3 fF stack node by about 60 mV
# and an output node by a few mV, small against the 0.3 V swing. The time steps that a kick forces move the
# output path's fast edges by up to about 200 fs whatever the charge, so its nodes take 0.05 fC kicks of both signs
# and the sensitivity is their difference, in which that shift cancels.
KICK_CHARGE = 2e-17
GATE_CHARGE = 5e-17
KICK_WIDTH = 2e-12
SCREEN_SHARE = 0.05
SWEPT_NODES = 12
CELL_KICKS = 10
CELL_WINDOW = (-120e-12, 60e-12)
RECEIVER_KICKS = 8
GATE_KICKS = 5
GATE_WINDOW = (-20e-12, 20e-12)
CELL_SPACING = 10e-12
GATE_SPACING = 4e-12
FINE_STEP = 0.25e-12
NOISE_FREQUENCIES = (1e6, 1e8)
BIAS_STEP = 2e-3
REFERENCE_STEP = 0.02
VBP_INJECTION = 0.2e-6
SPLITTERS = 4
TIME_STEP = 2e-12
GROUPS = ("line", "bias_and_dac", "clk_rx", "d2s_and_driver", "splitters", "source_impedance")
ERRORS = ()


# Netlist

class Element:
    """One line of a subcircuit: a device, resistor, capacitor or instance."""

    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params


def logical_lines(text):
    """Lines with continuations joined and comments taken out."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Ports and elements of every subcircuit in a netlist."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = {"ports": [word.lower() for word in words[2:] if "=" not in word], "elements": []}
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            found[current]["elements"].append(parse_element(words))
    if not found:
        raise MeasureError("the netlist holds no subcircuit")
    return found


def parse_element(words):
    name = words[0].lower()
    kind = name[0]
    if kind == "n":
        if len(words) < 6:
            raise MeasureError(f"device {name} has fewer than four nodes and a model")
        return Element(name, [word.lower() for word in words[1:5]], words[5].lower(), words[6:])
    if kind in "rc":
        if len(words) < 4:
            raise MeasureError(f"{name} has no value")
        return Element(name, [word.lower() for word in words[1:3]], None, words[3:])
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        return Element(name, [word.lower() for word in plain[:-1]], plain[-1].lower(), [])
    return Element(name, [], None, words[1:])


def value_of(text, scales):
    """A resistor's value such as 1240, 15k or {15k*rscale}."""
    text = text.strip("{}'").lower()
    factor = 1.0
    for name, scale in scales.items():
        if f"*{name}" in text:
            text = text.replace(f"*{name}", "")
            factor *= scale
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text)
    if not match:
        raise MeasureError(f"can't read the value '{text}'")
    suffix = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match.group(1)) * suffix.get(match.group(2), 1.0) * factor


def block_parts(cells, block, instance, connections):
    """Devices and resistors of one leaf instance, with their nodes named as in the deck.

    connections maps the block's ports to deck nodes; internal nets become instance.net.
    """
    if block not in cells:
        raise MeasureError(f"the netlist has no subcircuit {block}")
    ports = cells[block]["ports"]
    if len(connections) != len(ports):
        raise MeasureError(f"{block} has {len(ports)} ports, not {len(connections)}")
    names = dict(zip(ports, connections))

    def node(net):
        return names.get(net, f"{instance}.{net}")

    parts = []
    for element in cells[block]["elements"]:
        if element.name[0] == "x":
            raise MeasureError(f"{block} holds the instance {element.name}, and only leaf blocks can be kicked")
        if element.name[0] in "nr":
            parts.append(Element(f"{instance}.{element.name}", [node(net) for net in element.nodes], element.model, element.params))
    internal = sorted({net for element in cells[block]["elements"] for net in element.nodes if net not in names and net != "0"})
    return parts, [f"{instance}.{net}" for net in internal]


def line_cells():
    return line_noise.line_cells()


# Deck pieces

def head(corner, title):
    """Title, includes and supply.

    The latches' dynamic nodes get a path to ground and gmin stepping is skipped, since it fails on these decks.
    The converters' and drivers' enables are held low at the operating point, as the analog top's own is found,
    and rise before the first clock edge.
    """
    return [f"* {title}", f'.include "{corner.header}"', f'.include "{corner.netlist}"', "vdd vdd 0 {vdd}",
            ".option rshunt=1e9 itl1=500 gminsteps=0", "ven_conv en_conv 0 pwl(0 0 20p 0 40p {vdd})"]


def pulse_pair(positive, negative, low, high, start=CLOCK_START):
    width = PERIOD / 2 - RAMP
    return [f"v{positive} {positive} 0 pulse({low} {high} {start:.6g} {RAMP:.6g} {RAMP:.6g} {width:.6g} {PERIOD:.6g})",
            f"v{negative} {negative} 0 pulse({high} {low} {start:.6g} {RAMP:.6g} {RAMP:.6g} {width:.6g} {PERIOD:.6g})"]


def bit_sources(code):
    return [f"v{name} {name} 0 {{vdd*{bit}}}" for name, bit in zip(bit_names(), bits_of(code))]


def wires(nodes):
    return [f"cw_{node.replace('.', '_')} {node} 0 {{cwire}}" for node in nodes]


def pwl(points):
    """PWL text from (time, value) pairs, with repeated times nudged forward."""
    out, last = [], -1.0
    for time, value in points:
        time = max(time, last + 1e-15)
        out.append(f"{time:.9g} {value:.9g}")
        last = time
    return f"pwl({' '.join(out)})"


def control(stop, saved, step=TIME_STEP):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
            f"tran {step:.3g} {stop:.6g} 0 {step:.3g}", f"wrdata wave.txt {' '.join(saved)}",
            *ngspice.reached_line(), ".endc", ".end"]


def cycle_start(index):
    return CLOCK_START + index * PERIOD


# Bias operating points

def bias_chain(cells, receiver_reference="iref_rx", dac_output="idac"):
    """bias_ref, the DAC, line_bias and the receiver on its reference, with the clock stopped."""
    bits = {name: name for name in bit_names()}
    pieces = [("bias_ref", "xbias", {"iref_dac": "iref_dac", "iref_rx": receiver_reference, "iref_aux": "iref_aux"}),
              ("dac", "xdac", bits | {"en": "vdd", "iref": "iref_dac", "iout": dac_output}),
              ("line_bias", "xline_bias", {"iin": "idac", "en": "vdd", "vbn": "vbn", "vbp": "vbp"}),
              ("clk_rx", "xrx", {"inp": "ck_t", "inn": "ck_c", "en": "vdd", "outp": "rxp", "outn": "rxn", "iref": "iref_rx"})]
    return ["vck_t ck_t 0 {vdd-0.3}", "vck_c ck_c 0 {vdd}", "vaux iref_aux 0 0.35",
            *(instance(cells, block, name, connections)[0] for block, name, connections in pieces)]


def bias_deck(corner, cells, codes):
    """The bias chain solved at each code, with meters on the DAC's output and the receiver's reference."""
    lines = head(corner, "vastdeskew bias at the sweep codes")
    lines += bit_sources(codes[0])
    lines += bias_chain(cells, "iref_rx_m", "idac_m")
    lines += ["vm_rx iref_rx_m iref_rx 0", "vm_dac idac_m idac 0",
              ".control", "set num_threads=1", "option numdgt=12"]
    for code in codes:
        lines += [f"alter @v{name}[dc] = {bit * corner.vdd:.6g}" for name, bit in zip(bit_names(), bits_of(code))]
        lines += ["op", f"let vbn_{code} = v(vbn)", f"let vbp_{code} = v(vbp)", f"let idac_{code} = i(vm_dac)",
                  f"let irx_{code} = i(vm_rx)", f"print vbn_{code} vbp_{code} idac_{code} irx_{code} > bias_{code}.txt"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_points(corner, cells, codes, folder):
    _, cpu = ngspice.run(bias_deck(corner, cells, codes), folder, "bias")
    points = {}
    for code in codes:
        names = [f"vbn_{code}", f"vbp_{code}", f"idac_{code}", f"irx_{code}"]
        values = measure.read_values(printed(folder, f"bias_{code}.txt"), names)
        points[code] = {"vbn": values[names[0]], "vbp": values[names[1]], "idac": abs(values[names[2]]),
                        "irx": abs(values[names[3]])}
    return points, cpu


def printed(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise MeasureError(f"ngspice wrote no {path}")
    return path.read_text(errors="replace")


# Edges

def differential_edges(wave, positive, negative):
    return measure.crossings(wave["time"], wave[f"v({positive})"] - wave[f"v({negative})"], 0.0, "rise")


def single_edges(wave, node, vdd, edge="rise"):
    return measure.crossings(wave["time"], wave[f"v({node})"], vdd / 2, edge)


# Kicks

class Stream:
    """Nodes kicked one per cycle, with the edge where their effect is read."""

    def __init__(self, name, nodes, centers, window, kicks, boundary, charge=KICK_CHARGE, signs=(1,), width=KICK_WIDTH):
        self.name, self.nodes, self.centers, self.window, self.kicks = name, nodes, centers, window, kicks
        self.boundary, self.charge, self.width = boundary, charge, width
        offsets = np.linspace(window[0], window[1], kicks)
        self.schedule = [(node, float(offset), sign * charge) for node in nodes for offset in offsets for sign in signs]

        # Add kicks of no charge at the first and the middle node's crossing, which show the shift that the
        # kicks' own time steps give
        if signs == (1,):
            self.schedule += [(node, 0.0, 0.0) for node in dict.fromkeys([nodes[0], nodes[len(nodes) // 2]])]


def kick_sources(streams, first_cycle):
    """One PWL current source per kicked node, each kick a triangle of its charge."""
    points = {}
    for stream in streams:
        for index, (node, offset, charge) in enumerate(stream.schedule):
            peak = 2 * charge / stream.width
            start = cycle_start(first_cycle + index) + stream.centers[node] + offset - stream.width / 2
            points.setdefault(node, [(0.0, 0.0)]).extend([(start, 0.0), (start + stream.width / 2, peak), (start + stream.width, 0.0)])
    return [f"ik_{node.replace('.', '_')} 0 {node} {pwl(kicks)}" for node, kicks in points.items()]


def kick_cycles(streams):
    return max(len(stream.schedule) for stream in streams)


def transition_time(time, value, center, span):
    """Time of the steepest change of a node within center plus or minus span."""
    inside = (time >= center - span) & (time <= center + span)
    if inside.sum() < 3:
        raise MeasureError("too few points around a transition")
    slope = np.abs(np.gradient(value[inside], time[inside]))
    return float(time[inside][np.argmax(slope)])


def swing(time, value, cycle):
    inside = (time >= cycle_start(cycle)) & (time <= cycle_start(cycle + 1))
    return float(np.ptp(value[inside]))


def paired(stream, effects):
    """Effects of the stream's own charge by (node, offset), each as (plus, minus or None)."""
    found = {}
    for (node, offset, charge), effect in zip(stream.schedule, effects):
        if charge in (stream.charge, -stream.charge):
            found.setdefault((node, offset), {})[charge > 0] = effect
    return {key: (sides[True], sides.get(False)) for key, sides in found.items() if True in sides}


def kick_floor(stream, effects):
    """Largest edge shift from the kicks of no charge, or the mean of each pair of both signs."""
    floor = [abs(effect) for (_, _, charge), effect in zip(stream.schedule, effects) if charge == 0]
    floor += [abs(plus + minus) / 2 for plus, minus in paired(stream, effects).values() if minus is not None]
    if not floor:
        raise MeasureError(f"the {stream.name} stream has no kick of no charge and no pair of both signs")
    return max(floor)


def node_sensitivities(stream, effects):
    """Impulse sensitivity of each node of a stream in s/C at its kick offsets.

    Where a kick of minus the charge was given at the same offset, the sensitivity is half the difference of the
    two, which takes out the shift that the kicks' time steps give and the even part of any nonlinearity.
    """
    found = {}
    for (node, offset), (plus, minus) in paired(stream, effects).items():
        value = plus / stream.charge if minus is None else (plus - minus) / (2 * stream.charge)
        found.setdefault(node, []).append((offset, value))
    if not found:
        raise MeasureError(f"the {stream.name} stream has no kicks")
    return {node: np.array(sorted(values)).T for node, values in found.items()}


# Device noise

def device_noise_deck(corner, samples):
    """Each device alone at its sampled terminal voltages, its drain current read through a meter.

    samples: list of (key, element, voltages by node). The meters' currents are summed by a chain of
    current-controlled voltage sources, so that noise1 gives each device's own density.
    """
    lines = [f"* device noise at {len(samples)} bias points", f'.include "{corner.header}"', "vin in 0 dc 0 ac 1", "rin in 0 1"]
    levels = {}

    def level(volts):
        key = f"l{len(levels)}"
        return levels.setdefault(round(volts, 5), key)

    chain = "0"
    for index, (key, element, voltages) in enumerate(samples):
        drain, gate, source, bulk = (voltages[node] for node in element.nodes)
        nodes = [f"m{index}", level(gate), level(source), level(bulk)]
        lines.append(f"n{key} {' '.join(nodes)} {element.model} {' '.join(element.params)}")
        lines.append(f"vm{index} {level(drain)} m{index} 0")
        lines.append(f"h{index} o{index} {chain} vm{index} 1")
        chain = f"o{index}"
    lines += [f"v{name} {name} 0 {volts:.6g}" for volts, name in levels.items()]
    lines += [".control", "set num_threads=1", "option numdgt=12"]
    for number, frequency in enumerate(NOISE_FREQUENCIES):
        # A one-point run makes only the density plot, and leaves it current
        lines += [f"noise v({chain}) vin lin 1 {frequency:g} {frequency:g} 1", f"print all > density_{number}.txt"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_densities(text, keys):
    """Total and flicker current density of each device, in A/sqrt(Hz), from print all on noise1."""
    values = {}
    for name, value in re.findall(r"^onoise_n(\S+?)\s*=\s*(\S+)", text, re.M):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise MeasureError(f"the noise of {name} reads '{value}', not a number") from None
    found = {}
    for key in keys:
        if key not in values or f"{key}_1overf" not in values:
            raise MeasureError(f"no noise density printed for device {key}")
        total, flicker = values[key], values[f"{key}_1overf"]
        if not (math.isfinite(total) and math.isfinite(flicker)) or total < 0 or flicker < 0:
            raise MeasureError(f"device {key} has the density {total} with flicker {flicker}")
        found[key] = (total, flicker)
    return found


def split_density(low, high, frequencies=NOISE_FREQUENCIES):
    """White density squared and the flicker law K f^-exponent from (total, flicker) at two frequencies."""
    (total_low, flicker_low), (total_high, flicker_high) = low, high
    white = max(total_high ** 2 - flicker_high ** 2, 0.0)
    if flicker_low <= 0 or flicker_high <= 0:
        return white, 0.0, 1.0
    exponent = math.log(flicker_low ** 2 / flicker_high ** 2) / math.log(frequencies[1] / frequencies[0])
    return white, flicker_low ** 2 * frequencies[0] ** exponent, exponent


def flicker_band(coefficient, exponent, band=BAND):
    """Integral of coefficient f^-exponent over the band."""
    low, high = band
    if abs(exponent - 1) < 1e-9:
        return coefficient * math.log(high / low)
    return coefficient * (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)


def white_variance(density, sensitivity, step):
    """Jitter variance of a white source: half the one-sided density times the squared sensitivity, integrated."""
    density, sensitivity = np.asarray(density, float), np.asarray(sensitivity, float)
    if density.shape != sensitivity.shape or np.any(density < 0) or not np.all(np.isfinite(sensitivity)):
        raise MeasureError("the densities and sensitivities don't match or are not finite")
    return 0.5 * float(np.sum(density * sensitivity ** 2)) * step


def flicker_variance(coefficient, exponent, sensitivity, step, band=BAND):
    """Jitter variance of a flicker source, its density weighted by the sensitivity and taken as DC."""
    coefficient, sensitivity = np.asarray(coefficient, float), np.asarray(sensitivity, float)
    if coefficient.shape != sensitivity.shape or np.any(coefficient < 0):
        raise MeasureError("the flicker coefficients and sensitivities don't match")
    gain = float(np.sum(np.sqrt(coefficient) * sensitivity)) * step
    return gain ** 2 * flicker_band(1.0, exponent, band)


def on_grid(grid, table):
    """A node's sensitivity, given at offsets from its own center, on an absolute time grid; zero outside."""
    times, values = table
    return np.interp(grid, times, values, left=0.0, right=0.0)


def resistor_density(ohms, temp_c):
    return 4 * BOLTZMANN * (temp_c + 273.15) / ohms


# Bias nets

def averaged_power(frequency, density, transit):
    """Band power of a density weighted by the line's averaging over its transit, sinc squared."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    weight = np.sinc(frequency * transit) ** 2
    return line_noise.band_power(frequency, density * np.sqrt(weight))


BIAS_BLOCKS = (("bias_ref", "xbias"), ("dac", "xdac"), ("line_bias", "xline_bias"), ("clk_rx", "xrx"))


def bias_vectors(cells):
    """noise1 vector names of every device and resistor of the bias blocks and the receiver."""
    names = []
    for block, instance in BIAS_BLOCKS:
        if block not in cells:
            raise MeasureError(f"the netlist has no subcircuit {block}")
        names += [f"onoise_{element.name[0]}.{instance}.{element.name}" for element in cells[block]["elements"]
                  if element.name[0] in "nr"]
    return names


def line_load(cells, levels, count):
    """The devices of every cell whose gates are on vbn or vbp, each at its cell's mean voltages over a cycle.

    They load the bias nets as the line does. The whole line at DC has no operating point at ff on some cell
    designs, so it is not placed.
    """
    lines, sources = [], {}
    for element in cells["delay_cell"]["elements"]:
        if element.name[0] != "n" or element.nodes[1] not in ("vbn", "vbp"):
            continue
        nodes = []
        for net in element.nodes:
            if net == element.nodes[1]:
                nodes.append(net)
                continue
            if net not in levels:
                raise MeasureError(f"no mean voltage for the cell's net {net}")
            nodes.append(sources.setdefault(round(levels[net], 5), f"lm{len(sources)}"))
        lines += [f"nload{cell}_{element.name} {' '.join(nodes)} {element.model} {' '.join(element.params)}" for cell in range(count)]
    if not lines:
        raise MeasureError("no device of delay_cell has its gate on vbn or vbp")
    return lines + [f"v{name} {name} 0 {volts:.6g}" for volts, name in sources.items()]


def bias_noise_deck(corner, cells, code, outputs, vectors, load):
    """Static bias chain and receiver at a code, with each output the delay that its bias nets give.

    outputs: name to list of (net, seconds per volt); each output is a chain of noiseless VCVSs. load holds the
    lines that load vbn and vbp as the line does.
    """
    lines = head(corner, f"vastdeskew bias noise at code {code}")
    lines += bit_sources(code)
    lines += [*bias_chain(cells), *load, *wires(["idac", "vbn", "vbp", "rxp", "rxn", "iref_dac", "iref_rx"]),
              "vin in 0 dc 0 ac 1", "rin in 0 1"]
    chains = {}
    for name, terms in outputs.items():
        chain = "0"
        for index, (net, gain) in enumerate(terms):
            lines.append(f"e{name}{index} {name}{index} {chain} {net} 0 {gain:.6g}")
            chain = f"{name}{index}"
        chains[name] = chain
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for number, (name, chain) in enumerate(chains.items()):
        lines += [f"noise v({chain}) vin dec 10 {BAND[0]:g} {BAND[1]:g} 1", f"setplot noise{2 * number + 1}",
                  f"wrdata spectrum_{name}.txt onoise_spectrum", f"wrdata devices_{name}.txt {' '.join(vectors)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_columns(path, names):
    """Columns of a wrdata file with a frequency scale, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two rows")
    header = [word.lower() for word in lines[0].split()]
    if header[:1] != ["frequency"]:
        raise MeasureError(f"{path} has no frequency column")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path} has rows of another length than its {len(header)} names")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path} has no column {missing[0]}")
    return table[:, 0], {name: table[:, header.index(name.lower())] for name in names}


# Decks

def instance(cells, block, name, connections):
    """An instance line with its ports taken by name; an en port not given is tied to en_conv."""
    if block not in cells:
        raise MeasureError(f"the netlist has no subcircuit {block}")
    ports = cells[block]["ports"]
    nodes = dict({"en": "en_conv", "vdd": "vdd", "vss": "0"}, **connections)
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise MeasureError(f"{block} has the ports {', '.join(missing)} that the bench does not connect")
    return f"{name} {' '.join(nodes[port] for port in ports)} {block}", [nodes[port] for port in ports]


def bias_sources(segments):
    """vbn and vbp as PWL sources through segments of (start time, vbn, vbp)."""
    lines = []
    for index, net in enumerate(("vbn", "vbp")):
        points = [(0.0, segments[0][index + 1])]
        for (start, *values), (_, *before) in zip(segments[1:], segments[:-1]):
            points += [(start, before[index]), (start + 20e-12, values[index])]
        lines.append(f"v{net} {net} 0 {pwl(points)}")
    return lines


def cell_chain(cells, start, names):
    """Delay cells in a chain from a differential pair, each node with its wire load."""
    lines, previous = [], start
    for name in names:
        outputs = (f"{name}p", f"{name}n")
        line, _ = instance(cells, "delay_cell", f"x{name}", {"inp": previous[0], "inn": previous[1], "outp": outputs[0],
                                                           "outn": outputs[1], "vbn": "vbn", "vbp": "vbp"})
        lines += [line, *wires(outputs)]
        previous = outputs
    return lines


def cell_deck(corner, cells, segments, stop, kicks=(), saved=()):
    """A driven interior cell (dut) after a shaping cell and before two following cells, with one more as load."""
    lines = head(corner, "vastdeskew delay cell with kicks")
    lines += pulse_pair("ck_t", "ck_c", "{vdd-0.3}", "{vdd}")
    lines += bias_sources(segments)
    lines += cell_chain(cells, ("ck_t", "ck_c"), ["s2", "dut", "a1", "a2", "load"])
    lines += list(kicks)
    nodes = ["s2p", "s2n", "dutp", "dutn", "a2p", "a2n", *saved]
    return "\n".join(lines + control(stop, [f"v({node})" for node in nodes])) + "\n", nodes


def front_deck(corner, cells, bias, stop, kicks=(), saved=(), reference=None, vbp_current=None):
    """Input clock through 50 ohm and the pads into clk_rx, loaded by d2s_ref and the first line cells."""
    lines = head(corner, "vastdeskew receiver with kicks")
    lines += pulse_pair("src_t", "src_c", "{vdd-0.3}", "{vdd}")
    lines += ["rs_t src_t ck_t {50*rscale}", "rs_c src_c ck_c {50*rscale}",
              "cpad_t ck_t 0 {150f*cscale}", "cpad_c ck_c 0 {150f*cscale}"]
    lines += bias_sources([(0.0, bias["vbn"], bias["vbp"])])
    current = reference or [(0.0, bias["irx"])]
    lines.append(f"iiref 0 iref {pwl(current)}")
    receiver, _ = instance(cells, "clk_rx", "xrx", {"inp": "ck_t", "inn": "ck_c", "outp": "rxp", "outn": "rxn", "iref": "iref", "en": "vdd"})
    converter, _ = instance(cells, "d2s", "xd2s_ref", {"inp": "rxp", "inn": "rxn", "out": "ref", "en": "vdd"})
    lines += [receiver, converter, "nbuf1_p ref_b ref vdd vdd pmos_lvt nfin=2", "nbuf1_n ref_b ref 0 0 nmos_lvt nfin=1",
              *wires(["rxp", "rxn", "ref", "ref_b", "iref"])]
    lines += cell_chain(cells, ("rxp", "rxn"), ["f1", "f2", "f3", "f4"])
    if vbp_current:
        lines.append(f"ivbp 0 xrx.vbp {pwl(vbp_current)}")
    lines += list(kicks)
    nodes = ["ck_t", "ck_c", "rxp", "rxn", "ref", "f3p", "f3n", "iref", "xrx.vbp", *saved]
    return "\n".join(lines + control(stop, [f"v({node})" for node in nodes])) + "\n", nodes


def back_deck(corner, cells, bias, stop, kicks=(), saved=(), replica=True):
    """Two shaping cells into d2s, out_drv and the four splitters into 30 fF, and the replica branch to fb."""
    lines = head(corner, "vastdeskew output path with kicks")
    lines += pulse_pair("ck_t", "ck_c", "{vdd-0.3}", "{vdd}")
    lines += bias_sources([(0.0, bias["vbn"], bias["vbp"])])
    lines += cell_chain(cells, ("ck_t", "ck_c"), ["s1", "line"])
    blocks = [("d2s", "xd2s", {"inp": "linep", "inn": "linen", "out": "d2s_out"}),
              ("out_drv", "xdrv", {"in": "d2s_out", "out": "drv_out"})]
    blocks += [("splitter", f"xsplit_out{number}", {"in": "drv_out", "outt": "dll_clk", "outc": f"split_spare{number}"})
               for number in range(1, SPLITTERS + 1)]
    nets = ["d2s_out", "drv_out", "dll_clk"]
    if replica:
        blocks += [("d2s", "xd2s_r", {"inp": "linep", "inn": "linen", "out": "d2s_r_out"}),
                   ("out_drv_quarter", "xdrv_r", {"in": "d2s_r_out", "out": "drv_r_out"}),
                   ("splitter", "xsplit_r", {"in": "drv_r_out", "outt": "pad_t", "outc": "pad_c"}),
                   ("pad_emu", "xpad", {"int": "pad_t", "inc": "pad_c", "outp": "emu_p", "outn": "emu_n"}),
                   ("clk_rx_quarter", "xrx_r", {"inp": "emu_p", "inn": "emu_n", "outp": "rx_r_p", "outn": "rx_r_n", "iref": "iref_aux"}),
                   ("d2s", "xd2s_fb", {"inp": "rx_r_p", "inn": "rx_r_n", "out": "fb"})]
        lines += [f"iaux 0 iref_aux {bias['irx']:.6g}", "ndum_p fb_b fb vdd vdd pmos_lvt nfin=2", "ndum_n fb_b fb 0 0 nmos_lvt nfin=1"]
        nets += ["d2s_r_out", "drv_r_out", "pad_t", "pad_c", "emu_p", "emu_n", "rx_r_p", "rx_r_n", "fb", "fb_b", "iref_aux"]
    else:
        # Stand in the replica converter's input load alone
        line, _ = instance(cells, "d2s", "xd2s_r", {"inp": "linep", "inn": "linen", "out": "d2s_r_out"})
        lines += [line]
        nets += ["d2s_r_out"]
    for block, name, connections in blocks:
        lines.append(instance(cells, block, name, connections)[0])
    lines += ["cload dll_clk 0 {30f*cscale}", *wires(nets), *wires([f"split_spare{n}" for n in range(1, SPLITTERS + 1)])]
    lines += list(kicks)
    nodes = ["linep", "linen", "d2s_out", "drv_out", "dll_clk", *(["pad_t", "pad_c", "emu_p", "emu_n", "rx_r_p", "rx_r_n", "d2s_r_out", "drv_r_out", "fb"] if replica else []), *saved]
    return "\n".join(lines + control(stop, [f"v({node})" for node in nodes])) + "\n", nodes


def run_wave(text, nodes, folder, name, stop):
    folder = Path(folder)
    (folder / "wave.txt").unlink(missing_ok=True)
    _, cpu = ngspice.run(text, folder, name, stop_time=stop)
    return measure.read_wrdata(folder / "wave.txt", [f"v({node})" for node in nodes]), cpu


# Phases of the edge

def phase_of(edges, cycles):
    """Settled phase of an edge train against the input clock, and its spread over the given cycles.

    Each edge is given to the cycle whose start it follows by the circular mean phase, so that a phase near the
    cycle boundary does not split the edges between two cycles.
    """
    edges = np.asarray(edges, float)
    near = edges[(edges >= cycle_start(cycles[0]) - PERIOD / 2) & (edges < cycle_start(cycles[-1] + 1) + PERIOD / 2)]
    if not len(near):
        raise MeasureError(f"no edges in the settled cycles {cycles[0]} to {cycles[-1]}")
    angle = np.angle(np.mean(np.exp(2j * np.pi * (near - CLOCK_START) / PERIOD)))
    centre = np.mod(angle, 2 * np.pi) / (2 * np.pi) * PERIOD
    index = np.round((near - CLOCK_START - centre) / PERIOD).astype(int)
    phases = []
    for cycle in cycles:
        found = near[index == cycle]
        if len(found) != 1:
            raise MeasureError(f"{len(found)} edges in settled cycle {cycle}")
        phases.append(found[0] - cycle_start(cycle))
    return float(np.mean(phases)), float(np.ptp(phases))


def edge_shifts(edges, phase, cycles):
    """Shift of the edge nearest its settled phase in each cycle."""
    found = []
    for index in cycles:
        expected = cycle_start(index) + phase
        nearest = edges[np.argmin(np.abs(edges - expected))] if len(edges) else None
        if nearest is None or abs(nearest - expected) > PERIOD / 4:
            raise MeasureError(f"no edge within a quarter period of its settled time in cycle {index}")
        found.append(nearest - expected)
    return np.array(found)


def mean_level(wave, node, cycles):
    time = wave["time"]
    inside = (time >= cycle_start(cycles[0])) & (time <= cycle_start(cycles[-1] + 1))
    return float(np.mean(wave[f"v({node})"][inside]))


def delay_between(start_phase, end_phase):
    """Delay from one settled phase to the next edge at another, in 0 to one period."""
    return float(np.mod(end_phase - start_phase, PERIOD))


# Lock code

def cell_sweep(corner, cells, points, codes, folder):
    """Interior cell delay at each code from one run stepping vbn and vbp."""
    hold = 4
    segments = [(0.0 if index == 0 else cycle_start(index * hold) - PERIOD / 2, points[code]["vbn"], points[code]["vbp"])
                for index, code in enumerate(codes)]
    stop = cycle_start(len(codes) * hold)
    text, nodes = cell_deck(corner, cells, segments, stop)
    wave, cpu = run_wave(text, nodes, folder, "cell_sweep", stop)
    delays = {}
    for index, code in enumerate(codes):
        settled = [index * hold + hold - 2, index * hold + hold - 1]
        before = phase_of(differential_edges(wave, "s2p", "s2n"), settled)[0]
        after = phase_of(differential_edges(wave, "dutp", "dutn"), settled)[0]
        delays[code] = delay_between(before, after)
    return delays, cpu


def front_reference(corner, cells, bias, folder):
    """The receiver's settled edges, the delay from rxp to ref, and its nodes' waveforms."""
    receiver = block_parts(cells, "clk_rx", "xrx", [{"inp": "ck_t", "inn": "ck_c", "en": "vdd", "outp": "rxp", "outn": "rxn", "iref": "iref",
                                                     "vdd": "vdd", "vss": "0"}[port] for port in cells["clk_rx"]["ports"]])
    saved = [node for node in receiver[1] if node != "xrx.vbp"]
    stop = cycle_start(REFERENCE_CYCLES)
    text, nodes = front_deck(corner, cells, bias, stop, saved=saved)
    wave, cpu = run_wave(text, nodes, folder, "front_reference", stop)
    settled = [REFERENCE_CYCLES - 2, REFERENCE_CYCLES - 1]
    rx = phase_of(differential_edges(wave, "rxp", "rxn"), settled)[0]
    ref = phase_of(single_edges(wave, "ref", corner.vdd), settled)[0]
    return {"wave": wave, "rx_phase": rx, "rx_to_ref": delay_between(rx, ref), "parts": receiver, "cpu": cpu}


REPLICA_PATH = (("linep", "linen"), "d2s_r_out", "drv_r_out", ("pad_t", "pad_c"), ("emu_p", "emu_n"), ("rx_r_p", "rx_r_n"), "fb")


def back_reference(corner, cells, bias, folder, replica=True, saved=()):
    """The output path's settled edges, and with the replica the delay from linep to fb summed by segments."""
    cycles = REFERENCE_CYCLES + (4 if replica else 0)
    stop = cycle_start(cycles)
    text, nodes = back_deck(corner, cells, bias, stop, saved=saved, replica=replica)
    wave, cpu = run_wave(text, nodes, folder, "back_reference" if replica else "output_reference", stop)
    settled = [cycles - 2, cycles - 1]
    found = {"wave": wave, "cpu": cpu}
    if replica:
        phases = []
        for point in REPLICA_PATH:
            edges = differential_edges(wave, *point) if isinstance(point, tuple) else single_edges(wave, point, corner.vdd)
            phases.append(phase_of(edges, settled)[0])
        segments = [delay_between(a, b) for a, b in zip(phases[:-1], phases[1:])]
        if max(segments) > PERIOD / 2:
            raise MeasureError(f"a replica segment takes {max(segments) * 1e12:.1f} ps, over half a period")
        found["replica"] = sum(segments)
    return found


def lock_code(corner, cells, pieces, folder):
    """The 3.2 GHz lock code from the cell delay at three codes and the receiver and replica paths at the middle one."""
    cpu = 0.0
    points, spent = bias_points(corner, cells, SWEEP_CODES, folder / "bias")
    cpu += spent
    delays, spent = cell_sweep(corner, cells, points, SWEEP_CODES, folder / "cell_sweep")
    cpu += spent
    middle = points[SWEEP_CODES[1]]
    front = front_reference(corner, cells, middle, folder / "front_reference")
    back = back_reference(corner, cells, middle, folder / "back_reference")
    cpu += front["cpu"] + back["cpu"]
    cells_in_line = line_cells()
    loops = {code: cells_in_line * delays[code] + back["replica"] - front["rx_to_ref"] for code in SWEEP_CODES}
    print("replica loop estimate: " + ", ".join(f"code {code} {loops[code] * 1e12:.1f} ps" for code in SWEEP_CODES) +
          f" ({cells_in_line} interior cells of {', '.join(f'{delays[c] * 1e12:.2f}' for c in SWEEP_CODES)} ps, linep to fb "
          f"{back['replica'] * 1e12:.1f} ps, rxp to ref {front['rx_to_ref'] * 1e12:.1f} ps)", flush=True)
    point = pieces.lock_fit({code: {"loop": loops[code]} for code in SWEEP_CODES}, PERIOD)
    return point, delays, front, cpu


# Kicked runs

def path_nodes(parts, inputs, candidates, wave, cycle):
    """Nodes of a block that carry the edge, and the still nodes that take a path node's sensitivity.

    A node carries the edge when it is the drain or source of a device whose gate carries it, or when it swings
    and a static-gated device joins it to a node that carries it (a pass gate). A node that does not swing but
    is joined that way (the source of a cascode) takes its neighbour's sensitivity, since the noise current of
    a device below a cascode reaches the neighbour through it. Other nodes (a servo's replica) are left to the
    bias nets.
    """
    def swings(node):
        key = f"v({node})"
        return key in wave and swing(wave["time"], wave[key], cycle) >= SIGNAL_SWING

    devices = [element for element in parts if element.name.split(".")[-1][0] == "n"]
    signal, changed = set(inputs), True
    while changed:
        changed = False
        for element in devices:
            drain, gate, source, _ = element.nodes
            for node, other in ((drain, source), (source, drain)):
                if node in candidates and node not in signal and (gate in signal or (other in signal and swings(node))):
                    signal.add(node)
                    changed = True
    kicked = [node for node in candidates if node in signal]
    aliases = {}
    for element in devices:
        drain, gate, source, _ = element.nodes
        for node, other in ((drain, source), (source, drain)):
            if node in candidates and node not in signal and other in kicked:
                aliases.setdefault(node, other)
    return kicked, aliases


def stream_effects(wave, stream, phases, cycles, vdd):
    """Edge shift that each kick of a stream gives at its boundary."""
    point = stream.boundary
    edges = differential_edges(wave, *point) if isinstance(point, tuple) else single_edges(wave, point, vdd)
    return edge_shifts(edges, phases[point], cycles)[:len(stream.schedule)]


def settled_phases(wave, points, cycles, vdd):
    found, spread = {}, 0.0
    for point in points:
        edges = differential_edges(wave, *point) if isinstance(point, tuple) else single_edges(wave, point, vdd)
        found[point], width = phase_of(edges, cycles)
        spread = max(spread, width)
    return found, spread


def voltages_at(wave, nodes, times, fixed):
    """Each node's voltage at the given times of the reference run; fixed holds the nodes driven by ideal sources."""
    found = {}
    for node in nodes:
        if node in fixed:
            found[node] = np.full(len(times), fixed[node])
        else:
            key = f"v({node})"
            if key not in wave:
                raise MeasureError(f"the reference run did not save {node}")
            found[node] = np.interp(times, wave["time"], wave[key])
    return found


class Block:
    """A kicked instance: its devices and resistors, the nodes' sensitivities and its bias samples.

    Centers and sample times are phases within the cycle; reference_start is the start of the reference run's
    cycle that gives the bias samples.
    """

    def __init__(self, tag, group, parts, sensitivities, centers, sample_times, reference_start, count=1, aliases=None):
        self.tag, self.group, self.parts, self.sensitivities, self.centers = tag, group, parts, sensitivities, centers
        self.sample_times, self.reference_start, self.count = np.asarray(sample_times, float), reference_start, count
        self.aliases = aliases or {}


def block_sensitivity(block, element, grid):
    """Sensitivity of a device's drain current (drain to source) on the grid: drain node less source node."""
    def of(node):
        node = block.aliases.get(node, node)
        if node not in block.sensitivities:
            return np.zeros(len(grid))
        offsets, values = block.sensitivities[node]
        return on_grid(grid, (offsets + block.centers[node], values))
    drain, source = element.nodes[0], element.nodes[2] if element.name.split(".")[-1][0] == "n" else element.nodes[1]
    return of(drain) - of(source)


def device_samples(block, wave, fixed):
    """(key, element, voltages) of each device of a block at each bias sample."""
    samples = []
    devices = [element for element in block.parts if element.name.split(".")[-1][0] == "n"]
    nodes = sorted({node for element in devices for node in element.nodes})
    levels = voltages_at(wave, nodes, block.reference_start + block.sample_times, fixed)
    for number, element in enumerate(devices):
        for index in range(len(block.sample_times)):
            key = f"{block.tag}{number}s{index}"
            samples.append((key, element, {node: float(levels[node][index]) for node in element.nodes}))
    return samples, devices


def block_variances(block, devices, densities, temp_c, rscale):
    """White and flicker variance of each device and resistor of a block, times the block count, in s^2."""
    start = min(block.sample_times)
    stop = max(block.sample_times)
    grid = np.arange(start, stop + FINE_STEP / 2, FINE_STEP)
    found = {}
    for number, element in enumerate(devices):
        sensitivity = block_sensitivity(block, element, grid)
        keys = [f"{block.tag}{number}s{index}" for index in range(len(block.sample_times))]
        if any(key not in densities for key in keys):
            raise MeasureError(f"no density for {element.name} at every bias sample")
        laws = [split_density(*densities[key]) for key in keys]
        white = np.interp(grid, block.sample_times, [law[0] for law in laws])
        coefficient = np.interp(grid, block.sample_times, [law[1] for law in laws])
        exponent = float(np.median([law[2] for law in laws]))
        found[element.name] = (block.count * white_variance(white, sensitivity, FINE_STEP),
                               block.count * flicker_variance(coefficient, exponent, sensitivity, FINE_STEP))
    for element in block.parts:
        if element.name.split(".")[-1][0] != "r":
            continue
        ohms = value_of(element.params[0], {"rscale": rscale})
        sensitivity = block_sensitivity(block, element, grid)
        found[element.name] = (block.count * white_variance(np.full(len(grid), resistor_density(ohms, temp_c)), sensitivity, FINE_STEP), 0.0)
    return found



def sample_phases(centers, window, spacing):
    """Bias sample phases over every node's kick window, about spacing apart."""
    start, stop = min(centers.values()) + window[0], max(centers.values()) + window[1]
    return np.linspace(start, stop, int(math.ceil((stop - start) / spacing)) + 1)


def cell_kicks(corner, cells, bias, folder):
    """Sensitivities of an interior cell's nodes from kicks, its delay sensitivity to vbn and vbp, and its block."""
    dut = block_parts(cells, "delay_cell", "xdut", [{"inp": "s2p", "inn": "s2n", "outp": "dutp", "outn": "dutn", "vbn": "vbn", "vbp": "vbp",
                                                     "vdd": "vdd", "vss": "0"}[port] for port in cells["delay_cell"]["ports"]])
    nominal = [(0.0, bias["vbn"], bias["vbp"])]

    # Find the settled edge and the nodes that swing
    stop = cycle_start(REFERENCE_CYCLES)
    text, nodes = cell_deck(corner, cells, nominal, stop, saved=dut[1])
    reference, cpu = run_wave(text, nodes, folder / "reference", "cell_reference", stop)
    last = REFERENCE_CYCLES - 1
    phase = phase_of(differential_edges(reference, "dutp", "dutn"), [last - 1, last])[0]
    kicked, aliases = path_nodes(dut[0], ["s2p", "s2n"], dut[1] + ["dutp", "dutn"], reference, last)
    centers = {node: phase for node in kicked}
    stream = Stream("line", kicked, centers, CELL_WINDOW, CELL_KICKS, ("a2p", "a2n"))

    # Repeat the output kick nearest the crossing at twice and minus the charge, to check linearity
    nearest = min((entry for entry in stream.schedule if entry[0] == "dutn"), key=lambda entry: abs(entry[1]))
    stream.schedule += [("dutn", nearest[1], 2 * stream.charge), ("dutn", nearest[1], -stream.charge)]

    # Step vbn, then vbp, after the kicks
    first = SETTLE_CYCLES
    steps = first + len(stream.schedule)
    segments = nominal + [(cycle_start(steps) - PERIOD / 2, bias["vbn"] + BIAS_STEP, bias["vbp"]),
                          (cycle_start(steps + REFERENCE_CYCLES) - PERIOD / 2, bias["vbn"], bias["vbp"] + BIAS_STEP)]
    total = steps + 2 * REFERENCE_CYCLES
    stop = cycle_start(total)
    text, nodes = cell_deck(corner, cells, segments, stop, kick_sources([stream], first))
    print(f"cell kicks: {len(kicked)} nodes, {len(stream.schedule)} kicks of {stream.charge * 1e15:g} fC, {total} cycles", flush=True)
    wave, spent = run_wave(text, nodes, folder / "kicks", "cell_kicks", stop)
    cpu += spent

    # Read the shifts against the settled edges
    settled = [first - 2, first - 1]
    phases, spread = settled_phases(wave, [("a2p", "a2n"), ("s2p", "s2n"), ("dutp", "dutn")], settled, corner.vdd)
    effects = stream_effects(wave, stream, phases, range(first, steps), corner.vdd)
    sensitivities = node_sensitivities(stream, effects)
    floor = kick_floor(stream, effects)
    single, double, negative = effects[stream.schedule.index(nearest)], effects[-2], effects[-1]
    linearity = max(abs(double / (2 * single) - 1), abs(negative / -single - 1)) * 100 if single else float("inf")

    # Take the delay change for each bias step
    def cell_delay(cycles):
        edges_in = differential_edges(wave, "s2p", "s2n")
        edges_out = differential_edges(wave, "dutp", "dutn")
        return delay_between(phase_of(edges_in, cycles)[0], phase_of(edges_out, cycles)[0])
    base = cell_delay(settled)
    vbn_gain = (cell_delay([steps + REFERENCE_CYCLES - 2, steps + REFERENCE_CYCLES - 1]) - base) / BIAS_STEP
    vbp_gain = (cell_delay([total - 2, total - 1]) - base) / BIAS_STEP

    block = Block("cel", "line", dut[0], sensitivities, centers, sample_phases(centers, CELL_WINDOW, CELL_SPACING),
                  cycle_start(last), line_cells(), aliases)
    fixed = {"vbn": bias["vbn"], "vbp": bias["vbp"], "vdd": corner.vdd, "0": 0.0}
    return {"block": block, "reference": reference, "fixed": fixed, "cell_delay": base, "vbn_gain": vbn_gain,
            "vbp_gain": vbp_gain, "linearity_pct": linearity, "spread": spread, "cpu": cpu, "floor": floor,
            "peak": float(max(np.max(np.abs(values)) for _, values in sensitivities.values()))}


def front_kicks(corner, cells, bias, front, folder):
    """Sensitivities of the receiver's and input pins' nodes, and the receiver's delay sensitivity to its bias."""
    parts, internal = front["parts"]
    reference = front["wave"]
    last = REFERENCE_CYCLES - 1
    path, aliases = path_nodes(parts, ["ck_t", "ck_c"], internal + ["rxp", "rxn"], reference, last)
    kicked = ["ck_t", "ck_c"] + path
    centers = {node: front["rx_phase"] for node in kicked}
    stream = Stream("clk_rx", kicked, centers, CELL_WINDOW, RECEIVER_KICKS, ("f3p", "f3n"))
    first = SETTLE_CYCLES
    steps = first + len(stream.schedule)
    total = steps + 2 * REFERENCE_CYCLES
    stop = cycle_start(total)

    # Raise the reference current, then push current into the receiver's vbp
    change = cycle_start(steps) - PERIOD / 2
    back = cycle_start(steps + REFERENCE_CYCLES) - PERIOD / 2
    current = [(0.0, bias["irx"]), (change, bias["irx"]), (change + 20e-12, bias["irx"] * (1 + REFERENCE_STEP)),
               (back, bias["irx"] * (1 + REFERENCE_STEP)), (back + 20e-12, bias["irx"])]
    injection = [(0.0, 0.0), (back, 0.0), (back + 20e-12, VBP_INJECTION)]
    text, nodes = front_deck(corner, cells, bias, stop, kick_sources([stream], first), reference=current, vbp_current=injection)
    print(f"receiver kicks: {len(kicked)} nodes, {len(stream.schedule)} kicks, {total} cycles", flush=True)
    wave, cpu = run_wave(text, nodes, folder / "kicks", "receiver_kicks", stop)

    settled = [first - 2, first - 1]
    phases, spread = settled_phases(wave, [("f3p", "f3n"), ("rxp", "rxn")], settled, corner.vdd)
    effects = stream_effects(wave, stream, phases, range(first, steps), corner.vdd)
    sensitivities = node_sensitivities(stream, effects)
    floor = kick_floor(stream, effects)

    # Solve for the receiver's delay gain on each bias net, holding the other, from the two steps. The reference
    # step also moves vbp through the servo, and the .noise run adds vbp's own noise through its gain.
    rx_edges = differential_edges(wave, "rxp", "rxn")
    steps_taken = [[steps + REFERENCE_CYCLES - 2, steps + REFERENCE_CYCLES - 1], [total - 2, total - 1]]
    nets = ["iref", "xrx.vbp"]
    moves = np.array([[mean_level(wave, net, cycles) - mean_level(wave, net, settled) for net in nets] for cycles in steps_taken])
    delays = np.array([phase_of(rx_edges, cycles)[0] - phase_of(rx_edges, settled)[0] for cycles in steps_taken])
    if abs(np.linalg.det(moves)) < 1e-11:
        raise MeasureError(f"the steps moved iref and vbp by {np.round(moves * 1e3, 4).tolist()} mV, too little to "
                           "tell their delay gains apart")
    gains = dict(zip(nets, np.linalg.solve(moves, delays)))

    source = [Element("rs_t", ["src_t", "ck_t"], None, ["{50*rscale}"]), Element("rs_c", ["src_c", "ck_c"], None, ["{50*rscale}"])]
    samples = sample_phases(centers, CELL_WINDOW, CELL_SPACING)
    receiver = Block("rcv", "clk_rx", parts, sensitivities, centers, samples, cycle_start(last), 1, aliases)
    pins = Block("pin", "source_impedance", source, sensitivities, centers, samples, cycle_start(last))
    fixed = {"vdd": corner.vdd, "0": 0.0}
    return {"blocks": [receiver, pins], "fixed": fixed, "gains": gains, "spread": spread, "cpu": cpu, "floor": floor}


def output_run(corner, cells, bias, stream, folder, name):
    """Edge shifts at dll_clk from one kicked run of the output path."""
    first = SETTLE_CYCLES
    total = first + kick_cycles([stream])
    stop = cycle_start(total)
    text, nodes = back_deck(corner, cells, bias, stop, kick_sources([stream], first), replica=False)
    print(f"output path {stream.name}: {len(stream.nodes)} nodes, {len(stream.schedule)} kicks, {total} cycles", flush=True)
    wave, cpu = run_wave(text, nodes, folder, name, stop)
    phases, spread = settled_phases(wave, ["dll_clk"], [first - 2, first - 1], corner.vdd)
    return stream_effects(wave, stream, phases, range(first, total), corner.vdd), spread, cpu


def back_kicks(corner, cells, bias, folder):
    """Sensitivities of the nodes of d2s, out_drv and one of the four splitters, each kick read at dll_clk."""
    specs = [("cnv", "d2s_and_driver", "d2s", "xd2s", {"inp": "linep", "inn": "linen", "out": "d2s_out"}, ("linep", "linen"), "d2s_out", 1),
             ("drv", "d2s_and_driver", "out_drv", "xdrv", {"in": "d2s_out", "out": "drv_out"}, "d2s_out", "drv_out", 1),
             ("spl", "splitters", "splitter", "xsplit_out1", {"in": "drv_out", "outt": "dll_clk", "outc": "split_spare1"}, "drv_out", "dll_clk", SPLITTERS)]
    parts = {}
    for tag, _, block, name, connections, _, _, _ in specs:
        ports = [dict({"en": "en_conv", "vdd": "vdd", "vss": "0"}, **connections)[port] for port in cells[block]["ports"]]
        parts[tag] = block_parts(cells, block, name, ports)
    saved = [node for tag in parts for node in parts[tag][1]] + ["split_spare1"]

    # Find each node's transition on the way to the rising output edge
    reference = back_reference(corner, cells, bias, folder / "reference", replica=False, saved=saved)
    wave, cpu = reference["wave"], reference["cpu"]
    last = REFERENCE_CYCLES - 1
    points = [("linep", "linen"), "d2s_out", "drv_out", "dll_clk"]
    phases = settled_phases(wave, points, [last - 1, last], corner.vdd)[0]
    nodes, centers, aliases = [], {}, {}
    for tag, group, block, name, connections, start_point, end_point, count in specs:
        outputs = [connections[port] for port in ("out", "outt", "outc") if port in connections]
        local = {}
        start = cycle_start(last) + phases[start_point] - 20e-12
        stop = cycle_start(last) + phases[end_point] + 20e-12
        path, aliases[tag] = path_nodes(parts[tag][0], [start_point] if isinstance(start_point, str) else list(start_point),
                                        parts[tag][1] + outputs, wave, last)
        for node in path:
            local[node] = transition_time(wave["time"], wave[f"v({node})"], (start + stop) / 2, (stop - start) / 2) - cycle_start(last)
        centers[tag] = local
        nodes += list(local)
    all_centers = {node: time for local in centers.values() for node, time in local.items()}

    # Screen the nodes with one kick as wide as the window, and sweep the ones that move dll_clk. Kick one node a
    # cycle, so that each shift at dll_clk holds one kick and its coupling back into earlier stages.
    screen = Stream("screen", nodes, all_centers, (0.0, 0.0), 1, "dll_clk", GATE_CHARGE, (1, -1),
                    GATE_WINDOW[1] - GATE_WINDOW[0])
    effects, spread, spent = output_run(corner, cells, bias, screen, folder / "screen", "output_screen")
    cpu += spent
    screened = node_sensitivities(screen, effects)
    size = {node: abs(float(values[0])) for node, (_, values) in screened.items()}
    # Keep at most SWEPT_NODES, the largest first, to hold the bench's CPU time at the fast corner
    ranked = sorted(nodes, key=lambda node: -size[node])[:SWEPT_NODES]
    kept = [node for node in nodes if node in ranked and size[node] >= SCREEN_SHARE * max(size.values())]
    dropped = [node for node in nodes if node not in kept]
    print(f"output path screen: {len(kept)} of {len(nodes)} nodes, at most {SWEPT_NODES}, move dll_clk by at least {SCREEN_SHARE:.0%} of the "
          f"largest ({max(size.values()) * 1e-3:.2f} ps/fC over the window); the others, up to "
          f"{max([size[node] for node in dropped], default=0.0) * 1e-3:.3f} ps/fC, are taken as still: "
          f"{', '.join(dropped)}", flush=True)
    stream = Stream("sweep", kept, all_centers, GATE_WINDOW, GATE_KICKS, "dll_clk", GATE_CHARGE, (1, -1))
    effects, sweep_spread, spent = output_run(corner, cells, bias, stream, folder / "kicks", "output_kicks")
    cpu += spent
    spread = max(spread, sweep_spread)
    sensitivities = node_sensitivities(stream, effects)
    floor = kick_floor(stream, effects)
    blocks = []
    for tag, group, *_, count in specs:
        samples = sample_phases(centers[tag], GATE_WINDOW, GATE_SPACING)
        blocks.append(Block(tag, group, parts[tag][0], sensitivities, stream.centers, samples, cycle_start(last), count, aliases[tag]))
    return {"blocks": blocks, "reference": wave, "fixed": {"vdd": corner.vdd, "en_conv": corner.vdd, "0": 0.0}, "spread": spread,
            "cpu": cpu, "floor": floor}


# Device and bias noise

def device_variances(corner, sets, folder):
    """White and flicker variance of every device of the kicked blocks, from one .noise run at their bias samples."""
    samples, devices = [], {}
    for blocks, wave, fixed in sets:
        for block in blocks:
            found, listed = device_samples(block, wave, fixed)
            samples += found
            devices[block.tag] = listed
    _, cpu = ngspice.run(device_noise_deck(corner, samples), folder, "device_noise")
    keys = [key for key, _, _ in samples]
    low = read_densities(printed(folder, "density_0.txt"), keys)
    high = read_densities(printed(folder, "density_1.txt"), keys)
    densities = {key: (low[key], high[key]) for key in keys}
    variances = {}
    for blocks, _, _ in sets:
        for block in blocks:
            for name, (white, flicker) in block_variances(block, devices[block.tag], densities, corner.temp, corner.rscale).items():
                variances[name] = (block.group, white, flicker)
    return variances, cpu, len(samples)


def bias_noise(corner, cells, code, outputs, transits, load, folder):
    """Jitter variance from the bias nets, each output's spectrum weighted by its own averaging.

    Returns for each output its variance and each listed device's share of it, weighted the same way.
    """
    folder = Path(folder)
    vectors = bias_vectors(cells)
    _, cpu = ngspice.run(bias_noise_deck(corner, cells, code, outputs, vectors, load), folder, "bias_noise")
    found = {}
    for name in outputs:
        frequency, density = line_noise.read_spectrum(folder / f"spectrum_{name}.txt")
        variance = averaged_power(frequency, density, transits[name])
        device_frequency, columns = read_columns(folder / f"devices_{name}.txt", vectors)
        if len(device_frequency) != len(frequency) or not np.allclose(device_frequency, frequency):
            raise MeasureError(f"the device densities of {name} are on another frequency grid")
        shares = {}
        for vector, values in columns.items():
            if np.any(values > 0):
                shares[vector.split(".", 1)[1]] = averaged_power(frequency, values, transits[name])
        found[name] = {"variance": variance, "frequency": frequency, "density": density, "devices": shares}
    return found, cpu


# Bench

def cell_levels(cells, cell):
    """Mean voltage of each net of delay_cell over the reference run's last cycle."""
    ports = {"inp": "s2p", "inn": "s2n", "outp": "dutp", "outn": "dutn"}
    wave, fixed = cell["reference"], cell["fixed"]
    last = REFERENCE_CYCLES - 1
    levels = {"vdd": fixed["vdd"], "vss": 0.0, "0": 0.0, "vbn": fixed["vbn"], "vbp": fixed["vbp"]}
    for net in {net for element in cells["delay_cell"]["elements"] for net in element.nodes}:
        if net in levels:
            continue
        node = ports.get(net, f"xdut.{net}")
        if f"v({node})" in wave:
            levels[net] = mean_level(wave, node, [last])
    return levels


def group_variances(variances, bias_found):
    """White, flicker and bias-net variance of each group.

    variances: device name to (group, white, flicker); bias_found: output name to its variance and device totals,
    whose shares split that variance between groups.
    """
    groups = {group: {"white": 0.0, "flicker": 0.0, "bias": 0.0} for group in GROUPS}
    for name, (group, white, flicker) in variances.items():
        if group not in groups:
            raise MeasureError(f"{name} is in the unknown group {group}")
        if not (white >= 0 and flicker >= 0):
            raise MeasureError(f"{name} has the variances {white} and {flicker}")
        groups[group]["white"] += white
        groups[group]["flicker"] += flicker
    for output, found in bias_found.items():
        listed = sum(found["devices"].values())
        if listed > (1 + 1e-6) * found["variance"]:
            raise MeasureError(f"the devices on the {output} bias output add to more than its whole noise")
        for name, variance in found["devices"].items():
            groups[group_of_bias_device(name)]["bias"] += variance
        # Give what no listed device explains, the line's own cells at DC, to the bias chain
        groups["bias_and_dac"]["bias"] += max(found["variance"] - listed, 0.0)
    return groups


def jitter_figures(groups):
    """Total rms jitter and each group's rms and share of the variance."""
    total = sum(sum(parts.values()) for parts in groups.values())
    if not total > 0:
        raise MeasureError("the sources add up to no jitter")
    figures = {"random_jitter_rms_ps": math.sqrt(total) * 1e12}
    for group, parts in groups.items():
        variance = sum(parts.values())
        figures[f"random_jitter_{group}_ps"] = math.sqrt(variance) * 1e12
        figures[f"random_jitter_{group}_pct"] = 100 * variance / total
    figures["random_jitter_line_white_ps"] = math.sqrt(groups["line"]["white"]) * 1e12
    figures["random_jitter_line_flicker_ps"] = math.sqrt(groups["line"]["flicker"]) * 1e12
    figures["random_jitter_flicker_ps"] = math.sqrt(sum(parts["flicker"] for parts in groups.values())) * 1e12
    return figures


def group_of_bias_device(name):
    """The group of a device of the bias chain or the receiver, named instance.device."""
    return "clk_rx" if name.startswith("xrx.") else "bias_and_dac"


def bench(corner, pieces):
    folder = corner.folder / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    cells = subcircuits(Path(corner.netlist).read_text()) | subcircuits(line_noise.LINE.read_text())
    cpu = {}
    print("random jitter: an estimate from .noise device densities and simulated impulse sensitivities "
          "(charge kicks in transient runs), not a measured jitter", flush=True)

    # Find the lock code
    point, sweep_delays, front, cpu["lock_code"] = lock_code(corner, cells, pieces, folder)
    code = point["lock_code"]
    print(f"lock code {code} at {point['periods']} periods of 3.2 GHz", flush=True)
    points, cpu["bias"] = bias_points(corner, cells, [code], folder / "bias_lock")
    bias = points[code]
    print(f"at code {code}: vbn {bias['vbn']:.4f} V, vbp {bias['vbp']:.4f} V, DAC {bias['idac'] * 1e6:.2f} uA, "
          f"receiver reference {bias['irx'] * 1e6:.2f} uA", flush=True)

    # Kick every block of the path
    cell = cell_kicks(corner, cells, bias, folder / "cell")
    receiver = front_kicks(corner, cells, bias, front, folder / "receiver")
    output = back_kicks(corner, cells, bias, folder / "output")
    cpu |= {"cell_kicks": cell["cpu"], "receiver_kicks": receiver["cpu"], "output_kicks": output["cpu"]}
    print(f"kick linearity {cell['linearity_pct']:.1f}% at twice and minus the charge; settled edges spread "
          f"{max(cell['spread'], receiver['spread'], output['spread']) * 1e15:.1f} fs; kicks of no charge move the edge "
          f"{cell['floor'] * 1e15:.1f} fs (cell), {receiver['floor'] * 1e15:.1f} fs (receiver) and {output['floor'] * 1e15:.1f} fs "
          f"(output path), against {KICK_CHARGE * 1e15:g}, {KICK_CHARGE * 1e15:g} and {GATE_CHARGE * 1e15:g} fC kicks", flush=True)

    # Weight each device's noise by its sensitivity
    sets = [([cell["block"]], cell["reference"], cell["fixed"]),
            (receiver["blocks"], front["wave"], receiver["fixed"]),
            (output["blocks"], output["reference"], output["fixed"])]
    variances, cpu["device_noise"], count = device_variances(corner, sets, folder / "devices")
    print(f"device noise at {count} bias points", flush=True)

    # Add the shared bias nets coherently through their delay gains
    cells_in_line = line_cells()
    line_delay = cells_in_line * cell["cell_delay"]
    outputs = {"line": [("vbn", cells_in_line * cell["vbn_gain"]), ("vbp", cells_in_line * cell["vbp_gain"])],
               "rx": [("iref_rx", receiver["gains"]["iref"]), ("xrx.vbp", receiver["gains"]["xrx.vbp"])]}
    levels = cell_levels(cells, cell)
    load = line_load(cells, levels, cells_in_line)
    bias_found, cpu["bias_noise"] = bias_noise(corner, cells, code, outputs, {"line": line_delay, "rx": 0.0}, load,
                                               folder / "bias_noise")
    print(f"line delay gains {outputs['line'][0][1] * 1e9:.3f} ps/mV on vbn and {outputs['line'][1][1] * 1e9:.3f} ps/mV "
          f"on vbp over {line_delay * 1e12:.0f} ps; receiver {outputs['rx'][0][1] * 1e9:.4f} ps/mV on iref and "
          f"{outputs['rx'][1][1] * 1e9:.4f} ps/mV on vbp", flush=True)

    # Sum by group
    groups = group_variances(variances, bias_found)
    figures = jitter_figures(groups)

    terms = sorted(((variance, name) for found in bias_found.values() for name, variance in found["devices"].items()), reverse=True)
    print("largest bias-net terms: " + ", ".join(f"{name} {math.sqrt(value) * 1e12:.3f} ps" for value, name in terms[:6]), flush=True)

    # Compare the line with the one-cell .noise bench
    static = line_noise.line_noise(corner, folder / "line_noise", code)
    cpu["line_noise"] = static["line_noise_cpu_s"]
    figures |= {"lock_code": code, "lock_periods": point["periods"], "cell_delay_ps": cell["cell_delay"] * 1e12,
                "line_cells": cells_in_line, "cell_noise_factor": static["cell_noise_factor"],
                "line_jitter_static_ps": static["line_jitter_rms_ps"], "kick_linearity_pct": cell["linearity_pct"],
                "kick_floor_cell_fs": cell["floor"] * 1e15, "kick_floor_receiver_fs": receiver["floor"] * 1e15,
                "kick_floor_output_fs": output["floor"] * 1e15,
                "cell_peak_sensitivity_ps_per_fc": cell["peak"] * 1e12 * 1e-15}
    figures["cpu_noise_bench_min"] = sum(cpu.values()) / 60

    # Keep the figures for the plot
    largest = sorted(((white + flicker, name, group) for name, (group, white, flicker) in variances.items()), reverse=True)[:12]
    shapes = {block.tag: {node: {"center_ps": block.centers[node] * 1e12, "offsets_ps": list(offsets * 1e12),
                                 "ps_per_fc": list(values * 1e-3)} for node, (offsets, values) in block.sensitivities.items()}
              for blocks, _, _ in sets for block in blocks[:1]}
    record = {"corner": corner.name, "folder": str(folder), "lock_code": code, "groups": groups, "sensitivities": shapes,
              "bias_terms": [{"device": name, "ps": math.sqrt(value) * 1e12} for value, name in terms[:12]],
              "largest": [{"device": name, "group": group, "ps": math.sqrt(value) * 1e12} for value, name, group in largest],
              "figures": figures, "cpu_s": cpu}
    (folder / "noise_figures.json").write_text(json.dumps(record, indent=1) + "\n")
    print("largest device terms: " + ", ".join(f"{name} {math.sqrt(value) * 1e12:.3f} ps" for value, name, _ in largest[:6]), flush=True)
    print(f"figures for the plot in {folder / 'noise_figures.json'}", flush=True)
    return figures
