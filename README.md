# Minrect

Minrect is a four-stage driven-gate UHF rectifier for the microwatt core of a passive cold-chain sensor tag, and the Python library of layout primitives that draws it. It is designed on IHP SG13G2 with the standard-threshold 1.2 V devices sg13_lv_nmos and sg13_lv_pmos and the cap_cmim capacitor. The library paints every shape itself and writes a Magic Tcl script for each cell, together with the SPICE subcircuit that LVS compares the layout against. It never calls the kit's device generators and copies no kit cell.

The specification is the pair of locked limit files in `signoff/`. What is not built or not met yet is listed in `signoff/pending`, one row for each item.

## Required tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| Magic | Runs the generated Tcl and saves each layout |
| Netgen, KLayout | Called by `signoff` for LVS and DRC; KLayout's Python module also runs the project's own layout checks |
| ngspice | Simulation of the benches |
| xschem | Schematics and testbenches |
| OpenVAF | Compiles the Verilog-A model |
| Python 3.11, GNU make, patch | The library, the build and the planted faults |

The IHP SG13G2 kit must be installed under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`).

## Running on a new machine

From a clone, you need exactly two commands. The first installs the Python packages and runs the tests:

    python3 -m pip install -e ".[test]" && make test

The second installs the Python packages, builds every layout and netlist from source, runs the own checks and then `signoff run` on every configuration in `signoff/`:

    python3 -m pip install -e . && make signoff

`make signoff` fails when a configuration ends SIGNOFF FAIL or SIGNOFF ERROR. `.ci/run` checks that the tools are on the path, runs both commands and prints `signoff/pending`.

## Primitives

Sizes are given in um and are drawn on the 5 nm grid. A size that breaks a layout rule is refused with a message that names the parameter and the rule, and nothing is written.

| Primitive | Call | Parameters | Ports |
|---|---|---|---|
| Multi-finger MOS | `minrect.primitives.mos` | type (`n` or `p`), W per finger, L, fingers, dummy ends | d g s b |
| Interdigitated cross-coupled pair | `minrect.primitives.pair` | type, W per finger, L, fingers per device (even), cross-connected or driven, dummy ends | d1 d2 s b, or d1 d2 g1 g2 s b when driven |
| Via stack and strap | `minrect.primitives.via` | bottom and top metal (Metal1 to TopMetal1), width, length | net |

The MOS has its source and drain strips on Metal1, the gates joined by a poly bar with a Metal1 strap above the row, the drains strapped on Metal2 above that, the sources on a Metal1 strap below the row, and a body tap row below the sources (an n-well tap inside the well of a PMOS). Dummy ends need an even finger count, so that both ends are source, and each dummy gate is tied to that source.

In the pair, the two devices alternate in units of two fingers that share a drain, and all sources are shared. The gates of device 1 are joined above the row and those of device 2 below it. Metal2 risers carry each strip to its Metal1 strap, d2 above the row and d1 and s below it. Cross-connected, the gate bar of device 1 is tied to d2 and that of device 2 to d1.

The rule values are held in `minrect/rules.py`, each under its name in the SG13G2 layout rules document with its section.

## Cells

These are the cells of the `primitives` sign-off configuration. The large pairs are the first-cut rectifier pairs.

| Cell | Size |
|---|---|
| `mos_n_small`, `mos_p_small` | W 0.5 um (NMOS) or 1.0 um (PMOS), 1 finger, L 0.13 um |
| `mos_n_medium`, `mos_p_medium` | W 1.0 or 2.0 um per finger, 4 fingers, L 0.5 um, dummy ends |
| `mos_n_large`, `mos_p_large` | W 1.0 or 2.0 um per finger, 10 fingers, L 0.13 um, dummy ends |
| `pair_n_small`, `pair_p_small` | W 0.5 or 1.0 um per finger, 2 fingers per device, L 0.13 um, cross-connected, dummy ends |
| `pair_n_medium`, `pair_p_medium` | W 1.0 or 2.0 um per finger, 4 fingers per device, L 0.13 um, driven, dummy ends |
| `pair_n_large`, `pair_p_large` | W 1.0 or 2.0 um per finger, 10 fingers per device, L 0.13 um, cross-connected, dummy ends |
| `via_small` | Metal1 to Metal2, 0.3 by 1.0 um |
| `via_medium` | Metal1 to Metal4, 0.6 by 2.0 um |
| `via_large` | Metal1 to TopMetal1, 1.64 by 4.0 um |

## Build targets

| Target | What it does |
|---|---|
| `make` or `make layouts` | Writes `build/tcl` and `build/netlist` with `python3 -m minrect.build`, then runs Magic on each script into `build/mag` |
| `make gds` | Writes `build/gds` from the saved layouts |
| `make checks` | Runs the own checks (`check-vias`) |
| `make signoff` | Builds, runs the own checks and signs off every configuration |
| `make test` | Runs pytest |

Nothing under `build/` is committed.

## Sign-off status

`signoff run signoff/primitives.toml` passes drc, lvs and pex on the 12 transistor cells, drc and pex on the 3 via cells, and catches the planted fault `pair_metal_spacing` (a Metal1 gap of 0.17 um in `pair_n_medium`, found by the M1.b rule). The verdict is SIGNOFF OPEN. The open rows are the three bridge rows, whose stage and bench are not built yet, and the lvs of the via cells. `signoff` refuses to judge the lvs of a cell whose schematic holds no device, and a via stack is metal alone, so `make check-vias` stands in for it. That check passes when the metal of the cell forms one net from the bottom to the top layer, with a cut on every via layer between and the port label on the top metal.

## Run times

These times were measured on 2026-12-23 on a fresh clone of this tree, each command held to two cores with `taskset -c 0,1`. Python, klayout and pytest were already installed.

| Command | Time |
|---|---|
| `env HOME=$(mktemp -d) bash .ci/run` | 40 s |
| `make signoff` from a clean tree (`make clean` first) | 29 s |
| `signoff run signoff/primitives.toml` alone, on a built tree | 25 s |
| `make test` | 2.4 s |

In the `.ci/run` run, `signoff` reported drc 10 s, lvs 4 s, pex 4 s and faults 13 s for its checks, which run side by side.
