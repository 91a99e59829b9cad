# Reference short in the bottom-plate driver

## Driver

The bottom-plate driver (cdac_switch) has three plate devices and eleven
gate devices, 14 MOSFETs in all. VREFP reaches the plate through a PMOS of
4 um, VREFN through an NMOS of 2 um, and VCM through an NMOS of 8 um in four
fingers. The VCM path has no PMOS half, because a PMOS and the inverse of its
gate would not fit in the 14 devices.

| UP | DN | Plate |
|----|----|-------|
| 1  | 0  | VREFP |
| 0  | 1  | VREFN |
| 0  | 0  | VCM   |
| 1  | 1  | VCM   |

The three gates are interlocked. The VREFP gate is pulled low only through
the VCM gate, so it never falls below the VCM gate, and VREFP turns on only
after the VCM device has turned off. The VREFN
gate is held low by an NMOS on the VCM gate until the VCM gate has fallen. The
VCM gate can rise only from a high VREFP gate, through a PMOS whose gate is
the VREFN gate, so VCM turns on only after both reference devices are off.
UP and DN also serve as rails: the gate charge of the VCM and VREFP gates is
sunk into whichever input is low. In the settling bench at slow, with a
drive-1 flip-flop on each input, that input rose by up to 0.24 V and was back
below 0.1 V about 0.4 ns after the edge.

With UP and DN both high, a PMOS on the inverse of DN holds the VREFP gate at
VDD and the NMOS on the high VCM gate holds the VREFN gate at VSS, so neither
reference device conducts. Both orders of rising inputs were run.

## Cause of the short

In the whole-circuit run at tt the up and down registers of one capacitor
took a late DECP at slightly different moments, and both were set after the
start-up conversion. The previous driver decoded its VREFP gate from UP and
its VREFN gate from DN, each with a delayed VCM-off signal, and nothing in it
kept one reference device off while the other input was high. With both
inputs high it turned both on. The whole circuit then drew 784 uA from VREFP
to VREFN, the current behind 85.8 uW at tt.

In the conversion logic UP and DN now come from one stored decision and its
cycle's flag, so they are never both high. The driver does not rely
on it, since both inputs high select VCM.

## Results

The switch bench drives the driver alone on 12 units (240 fF) with the top
plate held at VCM through 20 ohm, UP and DN through 200 ohm with 200 ps
edges. All figures are from the schematic.

| Figure | tt | slow | fast |
|---|---|---|---|
| VREFP current with UP and DN high, previous driver | 405 uA | 325 uA | not run |
| VREFP current with UP and DN high | 0.13 pA | 0.015 pA | 3.5 pA |
| Settling to 0.5 LSB, VCM to VREFP | 1.46 ns | 1.83 ns | 1.13 ns |
| Settling to 0.5 LSB, VCM to VREFN | 0.79 ns | 1.11 ns | 0.66 ns |
| Settling to 0.5 LSB, VREFP to VCM | 1.95 ns | 19.2 ns | 0.89 ns |
| Settling to 0.5 LSB, VREFN to VCM | 1.15 ns | 5.71 ns | 0.62 ns |
| Overlap charge bound, VCM to VREFP | 0.04 fC | 0.04 fC | 0.13 fC |
| Overlap charge bound, VCM to VREFN | 0.65 fC | 0.40 fC | 1.05 fC |
| Overlap charge bound, VREFP to VCM | 0.11 fC | 0.10 fC | 0.10 fC |
| Overlap charge bound, VREFN to VCM | 0.40 fC | 0.29 fC | 0.57 fC |

The previous driver left the plate at 0.17 V at tt with both inputs high. The
overlap bound counts the charge that one reference sources while another
sinks at the same instant, so it includes the gate feedthrough of the edge.
The waveforms of the VCM to VREFN step at slow and fast show the VCM gate
below the plate voltage before the VREFN gate rises, so the bound there is
feedthrough of the falling VCM gate and not conduction. The load charge of each step is 120 fC.

The return to VCM is slow at the slow corner because the VCM device is an
NMOS with 0.58 V of gate drive near 0.5 V. It has the tracking phase for it.
The settling bench at slow gave 2.0e-5 LSB with this driver and the new
array netlist, against 5.1e-6 LSB with the previous driver, both run by hand
with the other blocks as committed.
