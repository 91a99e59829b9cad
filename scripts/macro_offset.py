# ==============================================================================
# macro_offset.py - offset of the macro's own comparator on a mismatch sample
# ==============================================================================
#
# On a mismatch sample the kit draws each device's deviation in the order the
# netlist is read, so a run of the comparator alone holds another draw than the
# whole circuit. This bench bisects the offset of the comparator inside the
# macro, with the macro as the deck's first instance as in the test-mode run,
# and prints the comparator-alone offset beside it. It also checks that the
# deck's capacitors equal those of a short run of the test-mode deck, which
# shows that both decks hold the same draw.

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
import weight_bench  # noqa: E402


def short_test_mode_deck(header, netlist, corner):
    """The test-mode deck of the weight bench, run for 2 ns only to list its capacitors."""
    body = weight_bench.body_of(weight_bench.CONVERSION_DECK)
    control = body[body.index(".control"):body.index(".endc")]
    body = body.replace(control, ".control\nset num_threads=1\ntran 1n 2n uic\nshow c : capacitance\n")
    return "\n".join(["* test-mode deck, capacitors only", f".include {header}", f".include {netlist}", body, *corner, ".end"])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise SystemExit(f"macro_offset: the signoff environment is incomplete ({error})")
    corner = model_bench.corner_lines(header)
    values = dict(weight_bench.corner_values(corner))
    vcm = float(values["vcm"])
    try:
        macro = model_bench.ngspice(weight_bench.macro_comparator_deck(header, netlist, corner, vcm, model_bench.OFFSET_RANGE,
                                                                       model_bench.OFFSET_STEPS), "macro_offset", folder)
        flip = model_bench.printed(macro, r"offset_flip_uv").get("offset_flip_uv")
        if flip is None:
            raise model_bench.BenchError("the macro's offset run printed no flip")
        offset = model_bench.offset_of_flip(flip)
        test_mode = model_bench.ngspice(short_test_mode_deck(header, netlist, corner), "test_mode_caps", folder)
        alone, _ = model_bench.comparator_figures(model_bench.ngspice(model_bench.comparator_deck(header, netlist, corner, vcm),
                                                                      "comparator", folder))
        ours, theirs = weight_bench.show_capacitances(macro), weight_bench.show_capacitances(test_mode)
    except (model_bench.BenchError, ValueError) as error:
        raise SystemExit(f"macro_offset: {error}")
    common = set(ours) & set(theirs)
    if not common:
        raise SystemExit("macro_offset: the runs listed no common capacitor")
    print(f"macro_comparator_offset_uv = {offset * 1e6:.1f}")
    print(f"comparator_offset_uv = {alone * 1e6:.1f}")
    print(f"capacitors_compared = {len(common)}")
    print(f"capacitors_differing = {sum(ours[name] != theirs[name] for name in common)}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    main()
