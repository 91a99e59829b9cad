# ==============================================================================
# weight_bench.py - MSB weight on transistors against the model procedure
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import conversion_post  # noqa: E402
import sar  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONVERSION_DECK = ROOT / "benches" / "conversion.sp"
PAIRS = 4
SKIP_C1 = 12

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


def measured_msb(pairs, weights=sar.NOMINAL_WEIGHTS):
    """Half the mean pair difference, reconstructed with C1 taken out. pairs: [(bits+, bits-)]."""
    reduced = np.array(weights, float)
    reduced[0] = 0.0
    if not pairs:
        raise ValueError("no complete pair")
    return float(np.mean([(sar.reconstruct(plus, reduced) - sar.reconstruct(minus, reduced)) / 2 for plus, minus in pairs]))


def model_msb(true_weights, inputs=PAIR_INPUTS_LSB):
    """The four-pair C1 procedure run on weights taken from the CDAC simulation."""
    pairs = [(convert(x + true_weights[0], true_weights, skip=(0,)), convert(x - true_weights[0], true_weights, skip=(0,)))
             for x in inputs]
    return measured_msb(pairs)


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
        if line.strip().lower() != ".end":
            lines.append(line)
    return "\n".join(lines)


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
        lines += [f"alter @vbp{k}[acmag] = {step / 2:.9g}",
                  "ac lin 1 1meg 1meg",
                  f"let fall{k} = real(v(topp)-v(topn))",
                  f"print fall{k}",
                  f"alter @vbp{k}[acmag] = 0",
                  f"alter @vbn{k}[acmag] = {step / 2:.9g}",
                  "ac lin 1 1meg 1meg",
                  f"let rise{k} = real(v(topn)-v(topp))",
                  f"print rise{k}",
                  f"alter @vbn{k}[acmag] = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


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
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # weights from the CDAC alone
    corner = [line for line in Path(header).read_text().split("\n") if line.lower().startswith(".param")]
    references = dict(re.findall(r"(?im)^\.param\s+(vrefp|vrefn)\s*=\s*(\S+)", "\n".join(corner)))
    if set(references) != {"vrefp", "vrefn"}:
        raise SystemExit("weight_bench: the header sets no vrefp and vrefn")
    step = float(references["vrefp"]) - float(references["vrefn"])
    text = run(cdac_deck(header, netlist, step), "cdac_weights", folder)
    found = {f"{side}{k}": float(value) for side, k, value in re.findall(r"(?m)^(fall|rise)(\d+)\s*=\s*(\S+)", text)}
    if len(found) != 22:
        raise SystemExit("weight_bench: the CDAC run printed no step for every bottom plate")
    weights = np.array([(found[f"fall{k}"] + found[f"rise{k}"]) / sar.LSB for k in range(1, 12)])
    for k, weight in enumerate(weights, start=1):
        print(f"cdac_w{k} = {weight:.4f}")

    # test mode on transistors, C1 measured and left at VCM
    inputs = [PAIR_INPUTS_LSB[0]] + [x for x in PAIR_INPUTS_LSB for _ in range(2)]
    settings = [f".param vd{index}={x * sar.LSB:.9g}" for index, x in enumerate(inputs)]
    settings += [".param test_en=1"] + [f".param tcap{bit}={(SKIP_C1 >> bit) & 1}" for bit in range(4)]
    # The conversion deck holds default parameters, so the corner's come again after it.
    deck = "\n".join(["* weight test mode", f".include {header}", f".include {netlist}", body_of(CONVERSION_DECK), *corner, *settings, ".end"])
    run(deck, "weight_tran", folder)
    wave = sar.read_wrdata(folder / "conversion.dat", conversion_post.OUTPUTS + ["v(clk)", "v(done)", "v(vsp)", "v(vsn)", "v(vdd)", "v(test_sign)"])
    records = conversion_post.conversions(wave)
    if len(records) != 1 + 2 * PAIRS:
        raise SystemExit(f"weight_bench: expected {1 + 2 * PAIRS} conversions, found {len(records)}")

    print(f"test_sign_changes = {conversion_post.sign_changes_while_done(wave)}")
    transistor = measured_msb(transistor_pairs(records))
    model = model_msb(weights)
    print(f"msb_transistor_lsb = {transistor:.4f}")
    print(f"msb_model_lsb = {model:.4f}")
    print(f"msb_error_lsb = {abs(transistor - model):.4f}")
    print(f"cpu_s = {conversion_post.cpu_seconds(folder / 'weight_tran.log'):.1f}")


if __name__ == "__main__":
    main()
