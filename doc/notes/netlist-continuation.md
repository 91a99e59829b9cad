# xschem netlist of a long port list

The first netlist of cdac_array lost its last three ports, and ngspice stopped
with "Too many parameters for subcircuit type cdac_array". xschem writes the
top cell's .subckt line as a comment (**.subckt) and continues a long port list
on a commented line (*+). Uncommenting only the first line dropped the rest.

Fix: the Makefile also turns "*+" into "+" when it makes the top cell a real
subcircuit.
