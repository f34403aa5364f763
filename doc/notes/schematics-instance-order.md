# Schematics: instance order moved the trim figures

## 1. Observation

A first redraw of phase_generator with wires gave a netlist with the same devices, nets and parameters as before, listed in another order. The trim bench at typical then gave 10.132 MHz untrimmed and a trim error of -0.719% against 10.137 MHz and -0.809% before (`signoff sim signoff/fringepump.toml trim --corner typical --samples 0 --at vdd=1.2`). The ready detector's redraw moved switch_share_out_pct in its fifth digit in the same way.

## 2. Cause

xschem writes the devices in the order of their component lines, and ngspice's matrix ordering and its time steps follow the order of the devices. The circuit is the same, but the numerical path through it is not, so figures that rest on small differences move within the simulator's tolerances.

## 3. Fix

Every redrawn schematic lists its devices in their former order, so each netlist is unchanged byte for byte (checked with `cmp` against the netlist of the former schematic for all six cells). The trim bench then gave exactly the former figures.
