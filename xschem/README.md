# Schematic views

The SPICE subcircuits in `cells/` are what we simulate and sign off. The xschem schematics here
draw the same circuits for people to read: one schematic and one symbol for each block, and the
top `theda.sch`, which places the five blocks (theda_ls twice). Every device sits on the kit's
`sg13g2_pr` symbols with the W, L and ng of its SPICE line and the same instance name, and the
reasons for its size are written beside it. Signal flow runs left to right, with VDD at the top
and VSS at the bottom.

`make views` netlists each schematic with xschem in batch and matches it against `cells/` with
netgen, block by block and then the top with every block under it. A change to a cell therefore
needs the same change in its view, or the check fails.

## Files

| File | Contents |
|---|---|
| theda_ls, theda_bias, theda_gm, theda_out (`.sch`, `.sym`) | hand-drawn block views |
| theda_fb.sch | divider view, written by `make_fb.py` (do not edit it by hand) |
| theda.sch, theda.sym | top level, and a symbol for testbenches |
| xschemrc | the kit's xschemrc with this folder added to the symbol path |

To open a view, start xschem from this folder with `xschem --rcfile xschemrc theda.sch`.

## What the check compares

The netgen setup is `scripts/views_setup.tcl`. It loads the kit's setup and makes it stricter,
so that a view matches only when it has the same devices as its cell, one for one.

| Item | Rule |
|---|---|
| devices | same type and count, with no parallel or series merging |
| connectivity | every terminal, bulks included. MOS source and drain may be swapped, and so may the two ends of an rppd. |
| MOS | w and l within 1e-4 (relative), ng exactly |
| rppd | w and l within 1e-4, b ignored |
| cap_cmim | area and perimeter within 1e-4, so w and l may be exchanged |
| C (wire loads) | value within 1e-4 |
| m | m=1 is the same as no m |
| ports | same names, in any order |
| nets and instances | names are free |

A MOS written in `cells/` without ng is taken as ng=1. Instance names that differ are printed
as a note but do not fail the check. Reports and netlists are left in `build/views/`.

## Drawing notes

The cap_cmim widths and lengths are written as plain numbers (`5e-6`), because the symbol
computes the C it displays only from those. The `value` of each rppd is the typical resistance,
shown on the drawing and never netlisted. The rppd substrate terminal is set by its `body`
attribute (VSS). The internal nodes of the divider string carry no labels, so they netlist as
net1 and up rather than s01 to s49. Every other net has its name from `cells/`.

Note that the kit's xschemrc follows the `PDK` environment variable. The project xschemrc sets
it to ihp-sg13g2 first, so a shell left on another kit still finds the right symbols.
