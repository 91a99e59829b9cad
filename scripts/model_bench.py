# ==============================================================================
# model_bench.py - calibrated linearity and SNDR on the real-number model
# ==============================================================================

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import linearity  # noqa: E402
import sar  # noqa: E402
import spectrum  # noqa: E402
import weight_bench  # noqa: E402
import weights  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "ortolan_model_tb.sv", ROOT / "model" / "ortolan_analog.sv", ROOT / "rtl" / "sar_logic.sv"]
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
NOISE_DECK = ROOT / "benches" / "comparator_noise.sp"

FLOATING = ["topp", "topn", "lsbp", "lsbn"]
DRIVEN = [f"bp{k}" for k in range(1, 12)] + [f"bn{k}" for k in range(1, 12)] + ["vcm", "vss"]
PORTS = FLOATING + DRIVEN
SCALARS = ["temperature", "comparator_offset", "comparator_noise", "vrefp", "vrefn", "vcm"]
AC_FREQUENCY = 1e6

# Records
AMPLITUDE = 10 ** (-0.5 / 20)          # of the 1.0 V differential peak
HALVES = 512                           # 256 pairs a code
RAMP_LIMIT = 1.0
RAMP_STEP_LSB = 1 / 32
RECORD = 4096
SIGNAL_BIN = 2039

# Bisection of the comparator offset
OFFSET_RANGE = 80e-3
OFFSET_STEPS = 13
DECISION_WINDOW = 1.3                  # of t_int after the clock edge, when XP - XN has its sign


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def passive_init(folder):
    """A copy of the run's ngspice start-up file without the compiled MOSFET models.
    The CDAC decks hold no MOSFET, and loading those models costs about 3 s a run."""
    source = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    target = folder / "passive"
    target.mkdir(exist_ok=True)
    lines = source.read_text().split("\n") if source.is_file() else ["set num_threads=1"]
    (target / ".spiceinit").write_text("\n".join(line for line in lines if not line.strip().lower().startswith("osdi")) + "\n")
    return target


def ngspice(deck_text, name, folder, init=None):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    environment = dict(os.environ)
    if init is not None:
        environment["SPICE_USERINIT_DIR"] = str(init)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              env=environment)
    text = log.read_text(errors="replace")
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", text):
        raise BenchError(f"ngspice failed on {name}; see {log}")
    return text


def printed(text, pattern):
    """{name: value} of every 'name = value' line whose name matches pattern."""
    return {name: float(value) for name, value in re.findall(rf"(?m)^({pattern})\s*=\s*(\S+)", text)}


def corner_lines(header):
    return [line for line in Path(header).read_text().split("\n") if line.lower().startswith(".param")]


# ------------------------------------------------------------------------------
# CDAC network
# ------------------------------------------------------------------------------

def capacitance_deck(header, netlist, vcm):
    """Every port of the array on its own source: each in turn gets AC 1 V while
    the rest are AC ground, and the currents into the four floating nodes give
    the network reduced onto them, C = Im(I) / (2 pi f). The array sits inside
    xdut, so its units appear in the 'show c' table under c.xdut.xarray."""
    ports = " ".join(PORTS)
    lines = ["* cdac capacitances", f".include {header}", f".include {netlist}",
             f".subckt model_dut {ports}",
             f"xarray {ports} cdac_array",
             ".ends",
             f"xdut {ports} model_dut"]
    lines += [f"v{port} {port} 0 dc {0.0 if port == 'vss' else vcm} ac 0" for port in PORTS]
    lines += [".control"]
    for port in PORTS:
        lines += [f"alter @v{port}[acmag] = 1", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}"]
        for node in FLOATING:
            lines += [f"let i_{node}_{port} = imag(i(v{node}))/(2*pi*{AC_FREQUENCY:g})", f"print i_{node}_{port}"]
        lines += [f"alter @v{port}[acmag] = 0"]
    lines += ["show c : capacitance", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def couplings_from_currents(currents):
    """Coupling capacitances {(floating, port): C} and totals {floating: C} from the
    printed currents. Driving a port other than the node itself pushes current
    into the node's source; driving the node draws its whole capacitance out."""
    couplings, totals = {}, {}
    for node in FLOATING:
        for port in PORTS:
            key = f"i_{node}_{port}"
            if key not in currents:
                raise BenchError(f"the capacitance run printed no {key}")
            if port == node:
                totals[node] = -currents[key]
            else:
                couplings[(node, port)] = currents[key]
    return couplings, totals


def network_asymmetry(couplings, totals):
    """Largest difference between C_ab and C_ba of two floating nodes, as a share of the largest total."""
    scale = max(totals.values())
    if scale <= 0:
        raise BenchError("the capacitance run found no capacitance on the floating nodes")
    return max(abs(couplings[(a, b)] - couplings[(b, a)]) for a in FLOATING for b in FLOATING if a != b) / scale


def grounded(couplings, totals):
    """Couplings with each pair of floating nodes averaged, as the model takes one value
    a pair, and with whatever a node's total holds beyond its couplings put to VSS.
    The extracted substrate node reaches ground through no port, so its share
    shows only in the totals."""
    result = dict(couplings)
    for a in FLOATING:
        for b in FLOATING:
            if a != b:
                result[(a, b)] = (couplings[(a, b)] + couplings[(b, a)]) / 2
    for node in FLOATING:
        rest = totals[node] - sum(result[(node, port)] for port in PORTS if port != node)
        if rest < -1e-3 * totals[node]:
            raise BenchError(f"the couplings of {node} exceed its total capacitance by {-rest * 1e15:.3g} fF")
        result[(node, "vss")] += max(rest, 0.0)
    return result


def transfer_weights(couplings, step):
    """Weights in LSB by charge balance on the four floating nodes: P plate k up and
    N plate k down by half the step, read as the change of TOPP - TOPN."""
    matrix = np.zeros((4, 4))
    for i, node in enumerate(FLOATING):
        matrix[i, i] = sum(couplings[(node, port)] for port in PORTS if port != node)
        for j, other in enumerate(FLOATING):
            if other != node:
                matrix[i, j] = -couplings[(node, other)]
    result = []
    for k in range(1, 12):
        drive = np.array([couplings[(node, f"bp{k}")] - couplings[(node, f"bn{k}")] for node in FLOATING]) * step / 2
        moved = np.linalg.solve(matrix, drive)
        result.append((moved[0] - moved[1]) / sar.LSB)
    return np.array(result)


def node_loads(header, netlist, vcm, folder):
    """{floating node: farads} of the top level's other blocks on the array's nodes,
    measured as the weight bench measures them."""
    deck = weight_bench.load_deck(header, netlist, weight_bench.load_instances(), vcm)
    return {node.lower(): value for node, value in weight_bench.node_loads(ngspice(deck, "node_loads", folder)).items()}


def reach(weights, step):
    """Largest differential input in V that the conversion can balance: the sum of
    the weights and half the last, referred to the input."""
    return (np.sum(weights) + weights[-1] / 2) * sar.LSB / sar.input_scale(weights, step)


def scaled_mismatch(couplings, units, elements, scale):
    """Couplings with every unit's deviation from the mean unit widened scale times.
    Units more than 3% from the median (the bridge capacitor) have no mean to
    deviate from and stay as drawn."""
    values = np.array(list(units.values()))
    if values.size == 0:
        raise BenchError("the 'show c' table lists no unit of the array")
    median = np.median(values)
    mean = values[np.abs(values / median - 1) < 0.03].mean()
    result = dict(couplings)
    for name, a, b, value in elements:
        if value is not None:
            continue
        if name not in units:
            raise BenchError(f"the 'show c' table lists no unit {name}")
        if abs(units[name] / median - 1) >= 0.03:
            continue
        extra = (scale - 1) * (units[name] - mean)
        a, b = a.lower(), b.lower()
        for node, port in ((a, b), (b, a)):
            if node in FLOATING and port in PORTS:
                result[(node, port)] += extra
    return result


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

def comparator_deck(header, netlist, corner, vcm):
    """The noise estimate of the project's .noise deck, whose body comes with the
    corner's values repeated after it, then the offset by bisection on the
    differential input, one decision a run, read from the sign of XP - XN once
    the latch has taken over. The inputs move by alter, because a reset would
    parse the kit's models again for every run."""
    body = weight_bench.body_of(NOISE_DECK)
    lines = ["* comparator offset and noise", f".include {header}", f".include {netlist}",
             "vdd_offset vdd_offset 0 {vdd}",
             f"vinp_offset inp_offset 0 dc {vcm:.9g}",
             f"vinn_offset inn_offset 0 dc {vcm:.9g}",
             "vclk_offset clk_offset 0 pwl(0 0 1n 0 1.1n {vdd})",
             "xoffset inp_offset inn_offset clk_offset xp_offset xn_offset decp_offset decn_offset vdd_offset 0 comparator",
             "cdecp_offset decp_offset 0 8f",
             "cdecn_offset decn_offset 0 8f",
             body.split(".control")[0],
             *corner,
             ".control",
             body.split(".control", 1)[1].split(".endc")[0],
             "setplot const",
             f"let window = tran1.clock_at + {DECISION_WINDOW:g}*(tran1.common_at - tran1.clock_at)",
             *bisection_lines("vinp_offset", "vinn_offset", vcm, OFFSET_RANGE, OFFSET_STEPS,
                              "tran 0.25n $&window", "v(xp_offset)[last] - v(xn_offset)[last]"),
             "let offset_flip_uv = 1e6*(low + high)/2",
             "print offset_flip_uv",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def bisection_lines(positive, negative, vcm, offset_range, steps, run, decided):
    """Control lines that bisect the differential input of two sources about vcm
    until the decision (positive when the first side wins) flips, in steps runs."""
    return [f"let low = {-offset_range:g}",
            f"let high = {offset_range:g}",
            "let step = 0",
            f"while step < {steps}",
            "  let middle = (low + high)/2",
            f"  let positive = {vcm:.9g} + middle/2",
            f"  let negative = {vcm:.9g} - middle/2",
            f"  alter {positive} = $&positive",
            f"  alter {negative} = $&negative",
            f"  {run}",
            "  let last = length(time) - 1",
            f"  let decided = {decided}",
            "  if decided > 0",
            "    let high = middle",
            "  else",
            "    let low = middle",
            "  end",
            "  let step = step + 1",
            "end"]


def comparator_figures(text):
    found = printed(text, r"offset_flip_uv|noise_uv")
    if set(found) != {"offset_flip_uv", "noise_uv"}:
        raise BenchError("the comparator run printed no offset or no noise")
    return offset_of_flip(found["offset_flip_uv"]), found["noise_uv"] * 1e-6


def offset_of_flip(flip_uv):
    """The model's comparator offset in V from the input in uV at which a bisection flipped."""
    flip = flip_uv * 1e-6
    if abs(flip) > OFFSET_RANGE * (1 - 2.0 ** (1 - OFFSET_STEPS)):
        raise BenchError(f"the comparator's decision does not change inside +-{OFFSET_RANGE * 1e3:g} mV")
    # The model decides on (TOPP - TOPN) + offset, so its offset is minus the input at which it flips.
    return -flip


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def write_parameters(path, couplings, scalars):
    """One 'name value' a line: the scalars, then c_<node>_<port> for every floating
    node and every port after it in PORTS."""
    missing = [name for name in SCALARS if name not in scalars]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    lines = ["# model parameters, SI units"]
    lines += [f"{name:<20s} {scalars[name]:.9g}" for name in SCALARS]
    for i, node in enumerate(FLOATING):
        for port in PORTS[i + 1:]:
            lines.append(f"{'c_' + node + '_' + port:<20s} {couplings[(node, port)]:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """(couplings, scalars) of a parameter file, as the model reads it."""
    couplings, scalars = {}, {}
    for number, line in enumerate(Path(path).read_text().split("\n"), start=1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise BenchError(f"{path} line {number}: not 'name value'")
        name, text = words
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{path} line {number}: {text} is not a number") from None
        match = re.fullmatch(r"c_([a-z]+)_([a-z0-9]+)", name)
        if name in SCALARS:
            scalars[name] = value
        elif match and match[1] in FLOATING and match[2] in PORTS and PORTS.index(match[2]) > FLOATING.index(match[1]):
            couplings[(match[1], match[2])] = value
            if match[2] in FLOATING:
                couplings[(match[2], match[1])] = value
        else:
            raise BenchError(f"{path} line {number}: unknown parameter {name}")
    expected = sum(len(PORTS) - 1 - i for i in range(len(FLOATING)))
    given = len([key for key in couplings if PORTS.index(key[1]) > FLOATING.index(key[0])])
    if given != expected or len(scalars) != len(SCALARS):
        raise BenchError(f"{path} gives {given} of {expected} couplings and {len(scalars)} of {len(SCALARS)} scalars")
    return couplings, scalars


# ------------------------------------------------------------------------------
# Stimuli
# ------------------------------------------------------------------------------

def weight_stimulus():
    """(input V, TEST_EN, TEST_CAP) of every half: one period of a -0.5 dBFS sine for each code."""
    phase = 2 * np.pi * np.arange(HALVES) / HALVES
    return [(AMPLITUDE * np.sin(angle), 1, code) for code in range(1, weights.SPLIT_CODE + 1) for angle in phase]


def ramp_stimulus():
    count = int(np.ceil(2 * RAMP_LIMIT / (RAMP_STEP_LSB * sar.LSB))) + 1
    return [(value, 0, 0) for value in np.linspace(-RAMP_LIMIT, RAMP_LIMIT, count)]


def sine_stimulus():
    angle = 2 * np.pi * SIGNAL_BIN * np.arange(RECORD) / RECORD + 0.1
    return [(AMPLITUDE * np.sin(value), 0, 0) for value in angle]


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def compile_model(folder):
    image = folder / "model.vvp"
    sources = [*SOURCES, CELL_MODELS / "sg13g2_stdcell.v", CELL_MODELS / "sg13g2_udp.v"]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], capture_output=True, text=True)
    # The kit's cell models carry specify paths that Icarus declines with a 'sorry'; the logic needs no timing.
    complaints = [line for line in (done.stdout + done.stderr).split("\n") if line.strip() and "sorry: ifnone" not in line]
    if done.returncode or not image.is_file():
        raise BenchError("iverilog failed: " + " | ".join(complaints[:5]))
    return image


def read_codes(path, count):
    """N x 12 decisions, TEST_SIGN and DONE seen, of the code file the testbench writes."""
    bits, signs, done = [], [], []
    for number, line in enumerate(Path(path).read_text().split("\n"), start=1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or not re.fullmatch(r"[01]{12}", words[0]) or words[1] not in "01" or words[2] not in "01" \
                or len(words[1]) != 1 or len(words[2]) != 1:
            raise BenchError(f"{path} line {number} unreadable: {line.strip()}")
        bits.append([int(bit) for bit in words[0]])
        signs.append(int(words[1]))
        done.append(int(words[2]))
    if len(bits) != count:
        raise BenchError(f"{path} holds {len(bits)} conversions, not {count}")
    return np.array(bits, int).reshape(-1, sar.DECISIONS), np.array(signs, bool), np.array(done, bool)


def run_model(image, folder, name, stimulus, parameters, seed, noise=None, noiseless=False):
    stimulus_path = folder / f"{name}_stimulus.txt"
    codes_path = folder / f"{name}_codes.txt"
    stimulus_path.write_text("".join(f"{value:.12g} {test} {code}\n" for value, test, code in stimulus))
    command = ["vvp", "-n", str(image), f"+stimulus={stimulus_path}", f"+codes={codes_path}",
               f"+model_params={parameters}", f"+seed={seed}"]
    if noise is not None:
        command.append(f"+comparator_noise={noise:.9g}")
    if noiseless:
        command.append("+noiseless")
    with open(folder / f"{name}.log", "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    log = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode or re.search(r"(?im)^(error|fatal)|\bFATAL\b", log):
        raise BenchError(f"the model failed on {name}; see {folder / (name + '.log')}")
    bits, signs, done_seen = read_codes(codes_path, len(stimulus))
    if not done_seen.all():
        raise BenchError(f"{np.sum(~done_seen)} conversions of {name} ended without DONE")
    return bits, signs


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def density(bits, readings):
    """First code, then DNL and INL of the ramp's codes under each reading (weights and
    code boundaries, None for whole values), over the codes that the ramp passes under all."""
    codes = [linearity.codes(bits, weight_set, bounds) for weight_set, bounds in readings]
    first = max(int(output.min()) for output in codes) + 1
    last = min(int(output.max()) for output in codes) - 1
    return first, [linearity.ramp_density(output, first, last) for output in codes]


def worst(values):
    return float(np.max(np.abs(values)))


def record(bits, weight_set, bounds=None):
    return linearity.codes(bits, weight_set, bounds).astype(float)


class Clock:
    """CPU seconds of this process and its children since the last lap."""

    def __init__(self):
        self.last = self.total()

    @staticmethod
    def total():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def lap(self, name):
        now = self.total()
        print(f"cpu_{name}_s = {now - self.last:.2f}")
        self.last = now


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--comparator-noise", type=float, help="comparator noise sigma in V, in place of the .noise estimate")
    parser.add_argument("--mismatch-scale", type=float, default=1.0, help="every unit's mismatch widened this many times")
    options = parser.parse_args()
    if options.mismatch_scale < 1:
        raise SystemExit("model_bench: --mismatch-scale must be 1 or more")
    if options.comparator_noise is not None and options.comparator_noise < 0:
        raise SystemExit("model_bench: --comparator-noise must not be negative")

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        references = {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("vrefp", "vrefn", "vcm")}
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    except (KeyError, ValueError) as error:
        raise SystemExit(f"model_bench: the signoff environment is incomplete ({error})")
    started = time.perf_counter()
    clock = Clock()
    try:
        figures(options, folder, header, netlist, temperature, references, seed, clock)
    except (BenchError, ValueError) as error:
        raise SystemExit(f"model_bench: {error}")
    print(f"cpu_s = {Clock.total():.1f}")
    print(f"wall_s = {time.perf_counter() - started:.1f}")


def figures(options, folder, header, netlist, temperature, references, seed, clock):
    step = references["vrefp"] - references["vrefn"]
    init = passive_init(folder)

    # CDAC network at this corner and sample
    text = ngspice(capacitance_deck(header, netlist, references["vcm"]), "cdac_network", folder, init)
    couplings, totals = couplings_from_currents(printed(text, r"i_\w+"))
    print(f"network_asymmetry = {network_asymmetry(couplings, totals):.3g}")
    couplings = grounded(couplings, totals)
    if options.mismatch_scale != 1:
        _, elements = weight_bench.array_elements(netlist)
        couplings = scaled_mismatch(couplings, weight_bench.unit_capacitances(text), elements, options.mismatch_scale)

    reference = ngspice(weight_bench.cdac_deck(header, netlist, step), "cdac_transfer", folder, init)
    found = printed(reference, r"(?:fall|rise)\d+")
    if len(found) != 22:
        raise BenchError("the CDAC transfer run printed no step for every bottom plate")
    ac_weights = np.array([(found[f"fall{k}"] + found[f"rise{k}"]) / sar.LSB for k in range(1, 12)])
    if options.mismatch_scale == 1:
        print(f"network_weight_check_lsb = {worst(transfer_weights(couplings, step) - ac_weights):.4f}")
    print(f"top_capacitance_ff = {totals['topp'] * 1e15:.2f}")

    # the sampling switches, the comparator and the top-level wiring on the same nodes
    loads = node_loads(header, netlist, references["vcm"], folder)
    for node, value in loads.items():
        couplings[(node, "vss")] += value
        print(f"load_{node}_ff = {value * 1e15:.3f}")
    drawn = transfer_weights(couplings, step)
    print(f"reach_v = {reach(drawn, step):.4f}")
    clock.lap("cdac")

    # Comparator offset and noise
    offset, noise = comparator_figures(ngspice(comparator_deck(header, netlist, corner_lines(header), references["vcm"]), "comparator", folder))
    print(f"comparator_offset_uv = {offset * 1e6:.1f}")
    print("note: comparator_noise_uv is an estimate from .noise, not a periodic noise analysis")
    print(f"comparator_noise_uv = {noise * 1e6:.1f}")
    if options.comparator_noise is not None:
        noise = options.comparator_noise
        print(f"comparator_noise_used_uv = {noise * 1e6:.1f}")
    clock.lap("comparator")

    # Model runs
    parameters = folder / "model_params.txt"
    write_parameters(parameters, couplings, {"temperature": temperature, "comparator_offset": offset,
                                             "comparator_noise": noise, **references})
    image = compile_model(folder)

    stimulus = weight_stimulus()
    bits, signs = run_model(image, folder, "weights", stimulus, parameters, 3 * seed)
    halves = [(code, negative, row) for (_, _, code), negative, row in zip(stimulus, signs, bits)]
    estimate = weights.estimate(weights.pairs_from_halves(halves))
    print(f"pairs_kept = {sum(estimate.kept.values())}")
    print(f"pairs_dropped = {sum(estimate.dropped.values())}")
    measured = estimate.weights
    target = drawn * measured.sum() / drawn.sum()
    for k in range(11):
        print(f"weight_c{k + 1}_lsb = {measured[k]:.3f}")
        print(f"drawn_c{k + 1}_lsb = {target[k]:.3f}")
    print(f"weight_error_lsb = {worst(measured - target):.4f}")
    # code boundaries from the measured weights, as the reconstruction downstream sets them
    bounds = linearity.boundaries(measured)
    print(f"boundary_shift_lsb = {worst(bounds - (np.arange(1, linearity.CODES) - linearity.CODES / 2)):.3f}")
    clock.lap("weights")

    bits, _ = run_model(image, folder, "ramp", ramp_stimulus(), parameters, 3 * seed + 1)
    first, ((dnl, inl), (raw_dnl, raw_inl)) = density(bits, ((measured, bounds), (sar.NOMINAL_WEIGHTS, None)))
    print(f"dnl_lsb = {worst(dnl):.4f}")
    print(f"inl_lsb = {worst(inl):.4f}")
    print(f"dnl_uncorrected_lsb = {worst(raw_dnl):.4f}")
    print(f"inl_uncorrected_lsb = {worst(raw_inl):.4f}")
    clock.lap("ramp")

    bits, _ = run_model(image, folder, "sine", sine_stimulus(), parameters, 3 * seed + 2)
    corrected, uncorrected = record(bits, measured, bounds), record(bits, sar.NOMINAL_WEIGHTS)
    print(f"sndr_db = {spectrum.sndr_db(corrected, SIGNAL_BIN):.2f}")
    print(f"sndr_uncorrected_db = {spectrum.sndr_db(uncorrected, SIGNAL_BIN):.2f}")
    clock.lap("sine")

    # curves for the datasheet plots (scripts/plots.py)
    np.savez(folder / "model_curves.npz", first=first, dnl=dnl, inl=inl, dnl_uncorrected=raw_dnl,
             inl_uncorrected=raw_inl, spectrum=corrected, spectrum_uncorrected=uncorrected, signal_bin=SIGNAL_BIN)


if __name__ == "__main__":
    main()
