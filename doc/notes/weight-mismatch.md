# Test-mode weight on mismatch samples

## Run

The weight bench ran at tt on four fixed-seed mismatch samples of the kit
(schematic blocks, extracted CDAC array), with the command of `make mismatch`
and four samples in place of its three:

    signoff sim benches/mismatch.toml weight --corner tt --samples 4

Its nominal run was stopped, since the nominal tt figure comes from the
whole-circuit run. Each sample's model procedure takes the unit capacitances
that its own transient run lists (`show c`), so the transistors and the
procedure see the same draw. Runs of 2026-12-23, 4,006 to 4,114 CPU-s each, with
the conversion deck's earlier 0.8 GHz step limit (timestep-stops.md).

| Sample | Transistors | Model procedure | Error (row: 0.5 LSB) | On own weights | Worst pair |
|---|---|---|---|---|---|
| 1 | 191.625 LSB | 190.750 LSB | 0.875 LSB, missed | 0.181 LSB | 0.574 LSB |
| 2 | 191.750 LSB | 191.375 LSB | 0.375 LSB | 0.011 LSB | 0.618 LSB |
| 3 | 191.750 LSB | 191.500 LSB | 0.250 LSB | 0.104 LSB | 0.580 LSB |
| 4 | 191.500 LSB | 190.875 LSB | 0.625 LSB, missed | 0.060 LSB | 0.455 LSB |

The row's figure reconstructs both sets of pairs with nominal weights, as a
tester would before calibration. "On own weights" reconstructs them with the
sample's own capacitor weights.

## Cause: an input offset the procedure leaves out

The model procedure converts each held input with an ideal comparator. On a
mismatch sample the comparator's input pair and the two sampling switches
differ, so the transistors convert the held input plus an offset. With nominal
weights the reconstruction is not linear, so an offset of a fraction of an LSB
moves a half across a code boundary and changes the pair difference. That
does not happen on the sample's own weights.

A shift of every held input by one offset was fitted to each sample after
the runs. This is `input_offset` of scripts/weight_bench.py, which the bench now prints
as input_offset_lsb. It was applied to the stored waveforms of these four runs
and not run again with the bench. With the offset, the procedure gives all
eight halves of every sample bit for bit:

| Sample | Offset that matches all eight halves | Procedure with it | Transistors |
|---|---|---|---|
| 1 | 0.688 to 0.781 LSB | 191.625 LSB | 191.625 LSB |
| 2 | 0.250 to 0.375 LSB | 191.750 LSB | 191.750 LSB |
| 3 | 1.625 to 1.781 LSB | 191.750 LSB | 191.750 LSB |
| 4 | 2.219 to 2.281 LSB | 191.500 LSB | 191.500 LSB |

These are 0.6 to 4.4 mV at the input. So shown: the whole disagreement is
one fixed input offset per sample. No charge is lost and no decision is wrong.
Not shown: how that offset splits between the comparator and the sampling
switches, since no offset run of the comparator alone was made.

## Fix

The weight bench now compares the transistors with the real-number model
(model/ortolan_analog.sv) around the same logic, given the run's own unit
capacitances reduced onto the four floating nodes and the comparator's offset
at the corner. The model runs noiseless, as the transistor transient does, and
the Python procedure stays beside it as a check (model_check_lsb).

That offset comes from a run of the comparator alone. On a mismatch sample
the kit draws each device's deviation in the order the netlist is read, so the
comparator of that run is not the whole circuit's comparator, and its offset
is a different draw. For sample 1 the comparator alone gives 1.455 mV (0.745
LSB), inside the offsets fitted above. With that offset and the array of the
model bench's own sample 1, also a separate draw, the model's four pairs gave
191.625 LSB, the transistor figure of sample 1. That was a check of the path
by hand, not a run of the sample. For sample 2 it gives -0.830 mV against a
fit of +0.25 to +0.375 LSB. The whole-circuit samples were not run again with
the model. The row on samples stays on the pending list (weight_mismatch)
until the model can take the offset of the whole circuit's own comparator.

## Offset of the macro's own comparator

`make mismatch-offset` (benches/mismatch.toml, bench macro_offset, outside CI) bisects the
offset of the comparator inside the macro on the four samples above. Its deck holds the macro as
its first instance, as the test-mode deck does, holds the top plates and CLKC with sources after
it, and starts from zero with the supplies ramping in 10 ns, since the macro has no DC operating
point with its boot capacitors uncharged. Each decision is read 20 ns after CLKC rises, because
the comparator integrates for about 7 ns at tt. The same bench runs the test-mode deck for 2 ns
and compares the two decks' capacitor tables: all 561 capacitors listed by both are equal on
every sample (row macro_offset_draw), while 160 of them differ between samples 1 and 2, so the
offset deck holds the test-mode run's draw. Runs of 2026-12-24, 278 to 293 CPU-s a sample.

| Sample | Macro's comparator | Comparator alone | Input offset fitted to the transistor halves |
|---|---|---|---|
| 1 | 4.502 mV | 1.455 mV | 1.34 to 1.53 mV |
| 2 | -1.904 mV | -0.830 mV | 0.49 to 0.73 mV |
| 3 | 1.240 mV | 4.385 mV | 3.17 to 3.48 mV |
| 4 | 2.588 mV | -1.748 mV | 4.33 to 4.45 mV |

The model decides on (TOPP - TOPN) plus its offset, so its offset and the fitted input offset
should agree if the comparator were the only source. They differ by 1.8 to 3.1 mV in every
sample, so the two sampling switches add an offset of that size: the charge that each switch
leaves on its top plate at the sampling edge differs with its devices' draw. So the model needs
the macro's whole input-referred offset, which only a run that samples (a bisection on VINP -
VINN over the macro's first decision, about 250 ns of the whole circuit a step) gives; none was
built, and the whole-circuit samples were not run again.
