# ==============================================================================
# weight_bench.py - MSB weight on transistors against the model procedure
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import conversion_post  # noqa: E402
import model_bench  # noqa: E402
import sar  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONVERSION_DECK = ROOT / "benches" / "conversion.sp"
TOP_LEVEL = ROOT / "spice" / "ortolan_sar.spice"
PAIRS = 4
SKIP_C1 = 12

# Floating nodes of the CDAC, and the nets of the top level held at their
# values between two decisions while the load on those nodes is measured
FLOATING = ("TOPP", "TOPN", "LSBP", "LSBN")
HELD = {"VDD": "vdd", "VSS": "0", "VCM": "cm", "VINP": "cm", "VINN": "cm", "CLK": "0", "CLKC": "0", "RSTL": "0"}

# Pair j holds mid-scale plus 1/8 LSB plus j quarter LSB, so no residue sits on a threshold.
PAIR_INPUTS_LSB = [0.125 + 0.25 * pair for pair in range(PAIRS)]


# ------------------------------------------------------------------------------
# Model procedure
# ------------------------------------------------------------------------------

def convert(residue, weights, skip=()):
    """Ideal-comparator conversion of a residue in LSB; skipped capacitors stay at VCM."""
    bits = []
    for index, weight in enumerate(weights):
        bit = int(residue > 0)
        bits.append(bit)
        if index not in skip:
            residue -= (2 * bit - 1) * weight
    bits.append(int(residue > 0))
    return np.array(bits)


def skipped(code):
    """Capacitors left at VCM through a test-mode conversion: only C1, under code 12."""
    return (0,) if code == SKIP_C1 else ()


def measured_cap(code):
    return 0 if code == SKIP_C1 else code - 1


def pair_differences(pairs, code=SKIP_C1, weights=sar.NOMINAL_WEIGHTS):
    """Half of each pair difference, reconstructed without the capacitors held at VCM."""
    reduced = np.array(weights, float)
    reduced[list(skipped(code))] = 0.0
    if not pairs:
        raise ValueError("no complete pair")
    return np.array([(sar.reconstruct(plus, reduced) - sar.reconstruct(minus, reduced)) / 2 for plus, minus in pairs])


def measured_msb(pairs, weights=sar.NOMINAL_WEIGHTS):
    """Half the mean pair difference, reconstructed with C1 taken out. pairs: [(bits+, bits-)]."""
    return float(np.mean(pair_differences(pairs, SKIP_C1, weights)))


def model_pairs(true_weights, inputs=PAIR_INPUTS_LSB, code=SKIP_C1):
    """Ideal conversions of each pair: the measured capacitor moves the residue by its own weight."""
    weight = true_weights[measured_cap(code)]
    return [(convert(x + weight, true_weights, skip=skipped(code)), convert(x - weight, true_weights, skip=skipped(code)))
            for x in inputs]


def sampling_scale(true_weights, code, step):
    """Share of a held input that the top plates carry after the sample. Under C4's
    own code C4 stays on its reference while tracking and takes nothing off."""
    return 1.0 if code == sar.INPUT_CAP else sar.input_scale(true_weights, step)


def model_msb(true_weights, inputs=PAIR_INPUTS_LSB):
    """The four-pair C1 procedure run on weights taken from the CDAC simulation."""
    return measured_msb(model_pairs(true_weights, inputs))


def input_offset(pairs, true_weights, inputs=PAIR_INPUTS_LSB, code=SKIP_C1, reach=4.0, step=1 / 32):
    """Offsets in LSB, added to every held input, at which the model procedure gives the
    transistor halves bit for bit: (halves matched, lowest offset, highest offset) of the
    best run of offsets on a grid of step LSB over plus and minus reach."""
    if not pairs:
        raise ValueError("no complete pair")
    offsets = np.arange(-reach, reach + step / 2, step)
    matched = []
    for offset in offsets:
        model = model_pairs(true_weights, [x + offset for x in inputs], code)
        matched.append(sum(int(np.array_equal(got, want)) for pair, ideal in zip(pairs, model)
                           for got, want in zip(pair, ideal)))
    best = max(matched)
    at = np.flatnonzero(np.array(matched) == best)
    # the longest unbroken run of best offsets
    longest = max(np.split(at, np.flatnonzero(np.diff(at) != 1) + 1), key=len)
    return best, float(offsets[longest[0]]), float(offsets[longest[-1]])


def transistor_pairs(records):
    """(bits+, bits-) of each complete test-mode pair, whichever half came first."""
    pairs = []
    for first, second in zip(records[1::2], records[2::2]):
        if "bits" not in first or "bits" not in second or first.get("negative") == second.get("negative"):
            raise ValueError("a test-mode pair is incomplete or both halves have the same sign")
        plus, minus = (second, first) if first["negative"] else (first, second)
        pairs.append((plus["bits"], minus["bits"]))
    return pairs


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def body_of(deck):
    """The deck without its title, kit models and cell netlists, with project paths made whole."""
    lines = []
    for line in deck.read_text().split("\n")[1:]:
        match = re.match(r"\s*\.(include|lib)\s+(\S+)", line, re.I)
        if match and ("build/" in match[2] or "/opt/pdk" in match[2] or match[1].lower() == "lib"):
            continue
        if match:
            line = f".include {(deck.parent / match[2]).resolve()}"
        # signoff fills in $ROOT for its own decks; these decks run outside it
        line = line.replace("$ROOT", str(ROOT))
        if line.strip().lower() != ".end":
            lines.append(line)
    return "\n".join(lines)


def macro_instance(body):
    """The conversion deck's include lines and its macro instance (with continuations)."""
    lines = body.split("\n")
    includes = [line for line in lines if line.lower().startswith(".include")]
    start = next((index for index, line in enumerate(lines) if line.lower().startswith("xdut ")), None)
    if start is None:
        raise ValueError("the conversion deck holds no macro instance xdut")
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    return includes, lines[start:end]


def macro_comparator_deck(header, netlist, corner, vcm, offset_range, steps, clock_at=25e-9, decide_at=45e-9):
    """The offset of the macro's own comparator by bisection on its inputs. The macro
    is the deck's first instance, as in the test-mode run, so on a mismatch sample the
    kit draws the same deviations for every device. Sources after it hold the top
    plates and CLKC, so the array, the sampling switches and the ready loop stand idle
    and the logic stays in reset. The macro has no DC operating point with its boot
    capacitors uncharged, so each run starts from zero with the supplies ramping in
    10 ns, as the whole-circuit benches do. One decision a run, read from the sign of
    XP - XN once the latch has taken over."""
    includes, instance = macro_instance(body_of(CONVERSION_DECK))
    lines = ["* offset of the macro's comparator", f".include {header}", f".include {netlist}", *includes,
             *instance,
             "vvdd vdd 0 pwl(0 0 10n {vdd})", "vvrefp vrefp 0 pwl(0 0 10n {vrefp})", "vvrefn vrefn 0 {vrefn}",
             "vvcm vcm 0 pwl(0 0 10n {vcm})", "vvinp vinp 0 pwl(0 0 10n {vcm})", "vvinn vinn 0 pwl(0 0 10n {vcm})",
             "vclk clk 0 0", "vrst rst_n 0 0", "vten ten 0 0",
             "vtc3 tc3 0 0", "vtc2 tc2 0 0", "vtc1 tc1 0 0", "vtc0 tc0 0 0",
             f"vtopp_offset xdut.topp 0 dc {vcm:.9g}",
             f"vtopn_offset xdut.topn 0 dc {vcm:.9g}",
             f"vclkc_offset xdut.clkc 0 pwl(0 0 {clock_at:g} 0 {clock_at + 0.1e-9:g} {{vdd}})",
             *corner,
             ".options method=gear reltol=1e-4",
             ".control",
             "set num_threads=1",
             *model_bench.bisection_lines("vtopp_offset", "vtopn_offset", vcm, offset_range, steps,
                                          f"tran 0.25n {decide_at:g} uic", "v(xdut.xp)[last] - v(xdut.xn)[last]"),
             "let offset_flip_uv = 1e6*(low + high)/2",
             "print offset_flip_uv",
             "show c : capacitance",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def ac_point(source, magnitude, name, expression):
    """Control lines of one 1 MHz AC run driven by a single source, printing one result."""
    return [f"alter @{source}[acmag] = {magnitude}", "ac lin 1 1meg 1meg",
            f"let {name} = {expression}", f"print {name}", f"alter @{source}[acmag] = 0"]


def cdac_deck(header, netlist, step):
    """AC transfer from each bottom plate to the top nodes; a decision moves both sides by half the step."""
    plates = [f"BP{k}" for k in range(1, 12)] + [f"BN{k}" for k in range(1, 12)]
    lines = ["* cdac weights", f".include {header}", f".include {netlist}",
             "vcm cm 0 {vcm}",
             "rtopp topp cm 1e15",
             "rtopn topn cm 1e15",
             "rlsbp lsbp cm 1e15",
             "rlsbn lsbn cm 1e15",
             "xarray topp topn lsbp lsbn " + " ".join(plate.lower() for plate in plates) + " cm 0 cdac_array"]
    lines += [f"v{plate.lower()} {plate.lower()} cm dc 0 ac 0" for plate in plates]
    lines += [".control"]
    for k in range(1, 12):
        lines += ac_point(f"vbp{k}", f"{step / 2:.9g}", f"fall{k}", "real(v(topp)-v(topn))")
        lines += ac_point(f"vbn{k}", f"{step / 2:.9g}", f"rise{k}", "real(v(topn)-v(topp))")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def netlist_lines(path):
    """Words of each line of a netlist, continuation lines joined, comments and blank lines left out."""
    lines = []
    for line in Path(path).read_text().split("\n"):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += text[1:].split()
        else:
            lines.append(text.split())
    return lines


def subcircuit(path, name):
    """Ports and element lines (as words) of one subcircuit of a netlist."""
    lines = netlist_lines(path)
    starts = [index for index, words in enumerate(lines) if [word.lower() for word in words[:2]] == [".subckt", name.lower()]]
    if not starts:
        raise SystemExit(f"weight_bench: {path} holds no subcircuit {name}")
    for end in range(starts[0] + 1, len(lines)):
        if lines[end][0].lower() == ".ends":
            return lines[starts[0]][2:], lines[starts[0] + 1:end]
    raise SystemExit(f"weight_bench: {path} holds no complete subcircuit {name}")


def array_elements(netlist):
    """Ports of the cdac_array subcircuit, and its unit instances and fixed capacitors:
    [(name, node, node, farads or None)]."""
    ports, lines = subcircuit(netlist, "cdac_array")
    elements = []
    for words in lines:
        kind = words[0][0].upper()
        if kind == "X" and "cap_cmim" in words:
            elements.append((words[0].lower(), words[1], words[2], None))
        elif kind == "C":
            elements.append((words[0].lower(), words[1], words[2], spice_number(words[3])))
    return ports, elements


def load_instances(top_level=TOP_LEVEL):
    """Instances of the top level on the CDAC's floating nodes, the array itself left
    out, with every net renamed for the load deck: held nets to their sources, the
    floating nodes to their own names, and any other net to a node of its own."""
    found = []
    for words in subcircuit(top_level, "ortolan_sar")[1]:
        if words[0][0].upper() not in "XCR":
            continue
        values = [word for word in words[1:] if "=" not in word]
        nets, model = (values[:-1], values[-1]) if words[0][0].upper() == "X" else (values[:2], None)
        if model == "cdac_array" or not set(nets) & set(FLOATING):
            continue
        renamed = [HELD.get(net, net.lower() if net in FLOATING else f"load_{net.lower()}") for net in nets]
        rest = words[1 + len(nets):]
        found.append(" ".join([f"{words[0]}_load", *renamed, *rest]))
    if not any("topp" in line.split() for line in found):
        raise SystemExit(f"weight_bench: no instance of {top_level} loads TOPP besides the array")
    return found


def load_deck(header, netlist, instances, vcm):
    """AC capacitance of the other blocks on each floating node, every node at VCM,
    the sampling switches open and the comparator in reset, as between two decisions."""
    nodes = [node.lower() for node in FLOATING]
    lines = ["* cdac node loads", f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}", f"vcm cm 0 {vcm:.9g}"]
    lines += [f"v{node} {node} 0 dc {vcm:.9g} ac 0" for node in nodes]
    lines += instances + [".control"]
    for node in nodes:
        lines += ac_point(f"v{node}", "1", f"load_{node}", f"-imag(i(v{node}))/(2*pi*1meg)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def node_loads(text):
    """{NODE: farads} from the load deck's log."""
    found = {name.upper(): float(value) for name, value in re.findall(r"(?m)^load_(\w+)\s*=\s*(\S+)", text)}
    if set(found) != set(FLOATING) or not all(0 <= value < 1e-12 for value in found.values()):
        raise SystemExit(f"weight_bench: the load run gave no sound capacitance on every floating node: {found}")
    return found


def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)\w*", text.lower())
    if not match:
        raise SystemExit(f"weight_bench: cannot read the value {text}")
    return float(match[1]) * scales.get(match[2], 1.0)


def network_weights(ports, elements, units, step):
    """Weights in LSB of the array's own capacitors by charge balance, as the AC run of cdac_deck measures them."""
    driven = {port for port in ports if port not in ("TOPP", "TOPN", "LSBP", "LSBN")} | {"0", "untied_substrate"}
    nodes = sorted({node for _, a, b, _ in elements for node in (a, b)} - driven)
    index = {node: k for k, node in enumerate(nodes)}

    def solve(sources):
        matrix = np.zeros((len(nodes), len(nodes)))
        rhs = np.zeros(len(nodes))
        for name, a, b, value in elements:
            value = units[name] if value is None else value
            for here, there in ((a, b), (b, a)):
                if here in index:
                    matrix[index[here], index[here]] += value
                    if there in index:
                        matrix[index[here], index[there]] -= value
                    else:
                        rhs[index[here]] += value * sources.get(there, 0.0)
        return dict(zip(nodes, np.linalg.solve(matrix, rhs)))

    weights = []
    for k in range(1, 12):
        fall = solve({f"BP{k}": step / 2})
        rise = solve({f"BN{k}": step / 2})
        weights.append(((fall["TOPP"] - fall["TOPN"]) + (rise["TOPN"] - rise["TOPP"])) / sar.LSB)
    return np.array(weights)


def reduced_couplings(ports, elements, units):
    """The array's network with the run's own unit values, reduced onto its four
    floating nodes: {(node, port): C} in the model's lower-case names, every
    ground-like node taken as vss."""
    floating = ["topp", "topn", "lsbp", "lsbn"]
    driven = [port.lower() for port in ports if port.lower() not in floating]

    def name(node):
        node = node.lower()
        return "vss" if node in ("0", "untied_substrate", "gnd") else node

    internal = sorted({name(node) for _, a, b, _ in elements for node in (a, b)} - set(floating) - set(driven))
    order = floating + driven + internal
    index = {node: k for k, node in enumerate(order)}
    matrix = np.zeros((len(order), len(order)))
    for element, a, b, value in elements:
        value = units[element] if value is None else value
        i, j = index[name(a)], index[name(b)]
        if i != j:
            matrix[i, i] += value
            matrix[j, j] += value
            matrix[i, j] -= value
            matrix[j, i] -= value

    kept = len(floating) + len(driven)
    if internal:
        matrix = matrix[:kept, :kept] - matrix[:kept, kept:] @ np.linalg.solve(matrix[kept:, kept:], matrix[kept:, :kept])
    return {(node, other): -matrix[i, j] for i, node in enumerate(floating)
            for j, other in enumerate(order[:kept]) if j != i}


def model_pairs_on_model(netlist, header, couplings, references, temperature, pair_inputs, code, folder):
    """The test-mode pairs of the transistor run, taken by the real-number model
    with this run's capacitances and the comparator's offset at this corner. The
    model runs noiseless, as the transistor transient does."""
    comparator = model_bench.ngspice(model_bench.comparator_deck(header, netlist, model_bench.corner_lines(header),
                                                                references["vcm"]), "comparator", folder)
    offset, _ = model_bench.comparator_figures(comparator)
    parameters = folder / "model_params.txt"
    model_bench.write_parameters(parameters, couplings, {"temperature": temperature, "comparator_offset": offset,
                                                         "comparator_noise": 0.0, **references})
    image = model_bench.compile_model(folder)
    inputs = [pair_inputs[0]] + [x for x in pair_inputs for _ in range(2)]
    stimulus = [(inputs[0] * sar.LSB, 0, 0)] + [(x * sar.LSB, 1, code) for x in inputs[1:]]
    bits, signs = model_bench.run_model(image, folder, "model_pairs", stimulus, parameters, 1, noiseless=True)
    records = [{"bits": row, "negative": bool(sign)} for row, sign in zip(bits, signs)]
    return transistor_pairs(records), offset


def show_capacitances(log_text):
    """{device: farads} of every 'show c' table in a run's log."""
    found, names = {}, []
    for line in log_text.split("\n"):
        words = line.split()
        if words[:1] == ["device"]:
            names = words[1:]
        elif words[:1] == ["capacitance"]:
            if len(words) - 1 != len(names):
                raise ValueError("a 'show c' row does not match its devices")
            found.update(zip(names, map(float, words[1:])))
            names = []
    return found


def unit_capacitances(log_text):
    """Capacitance of every cap_cmim unit of the array, from the run's 'show c' table."""
    units = {}
    for name, value in show_capacitances(log_text).items():
        match = re.fullmatch(r"c\.xdut\.xarray\.(x[^.]+)\.c1", name)
        if match:
            units[match[1]] = value
    return units


def corner_values(corner):
    """(name, value) of every .param assignment in the corner's lines."""
    return re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)", "\n".join(corner))


def run(deck_text, name, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", text):
        raise SystemExit(f"weight_bench: ngspice failed on {name}; see {log}")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, default=SKIP_C1, help="TEST_CAP code, 1 to 12")
    parser.add_argument("--held", type=float, default=0.0, help="differential input the pairs are held about, in V")
    options = parser.parse_args()
    if not 1 <= options.code <= SKIP_C1:
        raise SystemExit(f"weight_bench: TEST_CAP code {options.code} is not 1 to 12")
    held_lsb = options.held / sar.LSB
    pair_inputs = [held_lsb + x for x in PAIR_INPUTS_LSB]

    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # weights from the CDAC alone
    corner = [line for line in Path(header).read_text().split("\n") if line.lower().startswith(".param")]
    values = {name.lower(): value for name, value in corner_values(corner)}
    references = {name: float(values[name]) for name in ("vrefp", "vrefn", "vcm") if name in values}
    if set(references) != {"vrefp", "vrefn", "vcm"}:
        raise SystemExit("weight_bench: the header sets no vrefp, vrefn and vcm")
    step = references["vrefp"] - references["vrefn"]
    text = run(cdac_deck(header, netlist, step), "cdac_weights", folder)
    found = {f"{side}{k}": float(value) for side, k, value in re.findall(r"(?m)^(fall|rise)(\d+)\s*=\s*(\S+)", text)}
    if len(found) != 22:
        raise SystemExit("weight_bench: the CDAC run printed no step for every bottom plate")
    weights = np.array([(found[f"fall{k}"] + found[f"rise{k}"]) / sar.LSB for k in range(1, 12)])
    for k, weight in enumerate(weights, start=1):
        print(f"cdac_w{k} = {weight:.4f}")

    # load of the other blocks on the floating nodes
    loads = node_loads(run(load_deck(header, netlist, load_instances(), references["vcm"]), "node_loads", folder))
    for node, value in loads.items():
        print(f"load_{node.lower()}_ff = {value * 1e15:.3f}")

    # test mode on transistors
    inputs = [pair_inputs[0]] + [x for x in pair_inputs for _ in range(2)]
    settings = [f".param vd{index}={x * sar.LSB:.9g}" for index, x in enumerate(inputs)]
    settings += [".param test_en=1"] + [f".param tcap{bit}={(options.code >> bit) & 1}" for bit in range(4)]
    # The conversion deck holds default parameters, so the corner's come again after it.
    # The run lists its own capacitors: a separate CDAC run would draw another mismatch sample.
    body = body_of(CONVERSION_DECK).replace(".endc", "show c : capacitance\n.endc")
    deck = "\n".join(["* weight test mode", f".include {header}", f".include {netlist}", body, *corner, *settings, ".end"])
    log = run(deck, "weight_tran", folder)
    ports, elements = array_elements(netlist)
    units = unit_capacitances(log)
    missing = [name for name, _, _, value in elements if value is None and name not in units]
    if missing:
        raise SystemExit(f"weight_bench: the run listed no capacitance for {len(missing)} array units")
    ac_weights, weights = weights, network_weights(ports, elements, units, step)
    for k, weight in enumerate(weights, start=1):
        print(f"run_w{k} = {weight:.4f}")
    print(f"array_check_lsb = {np.max(np.abs(weights - ac_weights)):.4f}")

    # The sampling switches, the comparator and the wiring add about 2% to each top
    # plate, so every step of the macro is that much smaller than the array's own.
    # Charge balance takes them in, or a half near the reach reads a decision apart.
    elements = elements + [(f"load_{node.lower()}", node, "VSS", value) for node, value in loads.items()]
    weights = network_weights(ports, elements, units, step)
    for k, weight in enumerate(weights, start=1):
        print(f"macro_w{k} = {weight:.4f}")
    wave = sar.read_wrdata(folder / "conversion.dat", conversion_post.OUTPUTS + ["v(clk)", "v(done)", "v(vsp)", "v(vsn)", "v(vdd)", "v(test_sign)"])
    records = conversion_post.conversions(wave)
    if len(records) != 1 + 2 * PAIRS:
        raise SystemExit(f"weight_bench: expected {1 + 2 * PAIRS} conversions, found {len(records)}")

    print(f"test_sign_changes = {conversion_post.sign_changes_while_done(wave)}")

    # Both sets of pairs are reconstructed on the macro's own weights, so a pair
    # that leaves the reach saturates alike in both and only lost charge shows.
    pairs = transistor_pairs(records)
    scale = sampling_scale(weights, options.code, step)
    sampled = [x * scale for x in pair_inputs]
    print(f"input_scale = {scale:.5f}")
    transistor = pair_differences(pairs, options.code, weights)
    model = pair_differences(model_pairs(weights, sampled, options.code), options.code, weights)
    print(f"pair_error_lsb = {np.max(np.abs(transistor - model)):.4f}")
    print(f"weight_transistor_lsb = {np.mean(transistor):.4f}")
    print(f"weight_model_lsb = {np.mean(model):.4f}")
    print(f"weight_error_lsb = {abs(np.mean(transistor) - np.mean(model)):.4f}")

    # The real-number model with this run's capacitances, beside the procedure above
    couplings = reduced_couplings(ports, elements, units)
    check = model_bench.transfer_weights(couplings, step)
    print(f"reduced_check_lsb = {np.max(np.abs(check - weights)):.4f}")
    try:
        on_model, offset = model_pairs_on_model(netlist, header, couplings, references,
                                                float(os.environ["SIGNOFF_TEMP"]) + 273.15, pair_inputs, options.code, folder)
    except (model_bench.BenchError, KeyError) as error:
        raise SystemExit(f"weight_bench: the model run failed ({error})")
    print(f"comparator_offset_uv = {offset * 1e6:.1f}")
    rtl_model = pair_differences(on_model, options.code, weights)
    print(f"weight_rtl_model_lsb = {np.mean(rtl_model):.4f}")
    print(f"model_check_lsb = {abs(np.mean(rtl_model) - np.mean(model)):.4f}")

    # An offset (the comparator's, mainly) that the model procedure leaves out,
    # found on the top plates and printed referred to the input
    matched, low, high = input_offset(pairs, weights, sampled, options.code)
    print(f"offset_halves_matched = {matched}")
    print(f"input_offset_lsb = {(low + high) / 2 / scale:.4f}")
    print(f"input_offset_span_lsb = {(high - low) / scale:.4f}")

    # The specification's row: nominal weights, as a tester without the CDAC run would reconstruct
    if options.code == SKIP_C1 and options.held == 0.0:
        transistor_msb = measured_msb(pairs)
        model_msb_value = measured_msb(on_model)
        print(f"msb_transistor_lsb = {transistor_msb:.4f}")
        print(f"msb_model_lsb = {model_msb_value:.4f}")
        print(f"msb_procedure_lsb = {model_msb(weights, sampled):.4f}")
        print(f"msb_error_lsb = {abs(transistor_msb - model_msb_value):.4f}")
    print(f"cpu_s = {conversion_post.cpu_seconds(folder):.1f}")
    print(f"analysis_wall_s = {conversion_post.analysis_seconds(folder / 'weight_tran.log'):.1f}")


if __name__ == "__main__":
    main()
