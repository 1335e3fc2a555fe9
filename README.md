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

Sizes are given in um and are drawn on the 5 nm grid. A size that breaks a layout rule is refused with a `RuleError` whose message names the parameter and the rule, and nothing is written. So is a size that is not a finite number (NaN, infinity, None, a string or a bool), a count that is not a whole number of at least 1, and a cell, port or net name that is not a letter followed by letters, digits and underscores, because Magic and SPICE must both take the name as it is. A contact pitch of None takes the least pitch. `python3 -m minrect.build` and `make` print the message after `minrect.build:` and exit non-zero.

| Primitive | Call | Parameters | Ports | A refused input prints, for example |
|---|---|---|---|---|
| Multi-finger MOS | `minrect.primitives.mos` | type (`n` or `p`), W per finger, L, fingers, dummy ends | d g s b | `W per finger = nan is not a finite number of um` |
| Interdigitated cross-coupled pair | `minrect.primitives.pair` | type, W per finger, L, fingers per device (even), cross-connected or driven, dummy ends | d1 d2 s b, or d1 d2 g1 g2 s b when driven | `fingers per device = 3 must be even: the devices alternate in units of two fingers that share one drain` |
| Via stack and strap | `minrect.primitives.via` | bottom and top metal (Metal1 to TopMetal1), width, length | net | `width = None is not a finite number of um` |
| Guard ring | `minrect.primitives.ring` | type (`ptap` or `nwell`), inner width and height, contact pitch | ring | `inner height = inf is not a finite number of um` |
| Isolated NMOS | `minrect.primitives.isolated` (`nmos_iso`) | W per finger, L, fingers, dummy ends, contact pitch | d g s b iso | `cell name 'a b;rm' is refused: a name must be a letter, then letters, digits and underscores, so that Magic and SPICE take it as it is` |
| cap_cmim unit array | `minrect.primitives.mim` | unit width and length, rows, columns | top bottom | `unit width times length = 6400 um2 is above MIM.g (max MIM area per MIM device (um2), 5625 um2, SG13G2 Layout Rules section 6.11)` |
| Series transistor chain | `minrect.primitives.chain` | type, W, L, device count, taps, body (`shared` or `source`), contact pitch | top bottom, t*k* for each tap, then b when the body is shared | `count = True must be a whole number of at least 1` |

The MOS has its source and drain strips on Metal1, the gates joined by a poly bar with a Metal1 strap above the row, the drains strapped on Metal2 above that, the sources on a Metal1 strap below the row, and a body tap row below the sources (an n-well tap inside the well of a PMOS). Dummy ends need an even finger count, so that both ends are source, and each dummy gate is tied to that source.

In the pair, the two devices alternate in units of two fingers that share a drain, and all sources are shared. The gates of device 1 are joined above the row and those of device 2 below it. Metal2 risers carry each strip to its Metal1 strap, d2 above the row and d1 and s below it. Cross-connected, the gate bar of device 1 is tied to d2 and that of device 2 to d1. The pair has no tap row of its own. It sits inside a closed guard ring, which is its body port b: a p-tap ring around an NMOS pair, and an n-tap ring around a PMOS pair whose NWell covers the pair and the ring. The ring's tap lies at least 0.22 um from the pair's shapes (Act.b, pSD.d with pSD.c1, M1.e). The pair's Metal1 ports lie inside the ring, so routing leaves them on Metal2 or above.

A guard ring is a closed tap 0.30 um wide (one contact with its Cnt.c enclosure) with a Metal1 ring over its contacts. The inner width and height are the clear opening inside every layer of the ring. The contacts are spread evenly along each side, corners included, at most the given pitch apart where the contact space allows (the least pitch is 0.34 um, Cnt.a plus Cnt.b). Below a pitch of about 0.5 um a step can come out up to 0.17 um longer, and a side whose corner contacts are less than 0.68 um apart has no contact between them. An n-well ring is 1.0 um of NWell with the tap in its middle. It is that wide because Magic's GDS writer puts nBuLay under every NWell that holds a tap, and nBuLay must be 1.0 um wide (NBL.a). For the same reason its opening must be at least 1.5 um (NBL.b). A p-tap ring's opening must be at least 0.21 um wide and high (Act.b) and hold 0.15 um2 (Act.e).

The isolated NMOS is the MOS without its tap row, inside a p-tap ring (the body b), inside an n-well ring (the isolation iso), all over nBuLay. The NWell lies 0.39 um clear of the body tap (nmosi.c), and the nBuLay reaches 1.39 um beyond it, under the whole n-well ring (nmosi.b and nmosi.d). Its schematic holds one sg13_lv_nmos whose body is b, with s, b and iso three different nets. Magic's extraction, as `signoff` runs it, gives exactly that. In the netlist that `signoff run signoff/primitives.toml` extracts (`build/signoff/primitives/netlists/nmos_iso_*.spice`), the one sg13_lv_nmos has its body on the p-tap ring b, the n-well ring is the net iso, and the substrate is a further node (`untied_substrate`) outside both, and lvs matches b, s and iso as three nets. Note that `signoff`'s lvs of the lone cell cannot tell an isolated body from the substrate. In a copy of the tree whose `nmos_iso` painted no nBuLay, `signoff run --only lvs` still passed on the three cells, because the p-tap ring then ties the substrate and the body is still b (the pex netlist of `nmos_iso_small` there had no `untied_substrate` node). The isolation is therefore held by `make check-rings` and its planted fault `nbulay_removed`.

The cap_cmim array places rows by columns of equal MIM units 0.60 um apart (MIM.b). Each unit is its own cap_cmim device, with the MIM contact over the whole unit, so Magic cuts its Vmim array with the 0.36 um border of MIM.d. One Metal5 plate 0.60 um beyond the units (MIM.c) is the bottom plate of all of them, and one TopMetal1 plate over the units and the spaces between them is the top plate. The netlist has one cap_cmim line per unit, top plate first. A unit must be at least 1.14 um wide and long (MIM.a) and hold from 1.30 um2 (MIM.f) to 5625 um2 (MIM.g). The TopMetal1 plate is widened to 1.64 um (TM1.a) where the array is narrower than that.

The transistor chain is the series string of diode-connected transistors that biases the gate drivers (Section III.B, Transistor Chain, of "A High-Efficiency CMOS Rectifier for Low-Power RFID Tags"). It holds `count` single-finger devices of one type from port top to port bottom. Node 0 is top, node `count` is bottom, and node k lies between devices k and k + 1. Each node that you list in `taps` (a whole number from 1 to count - 1, each once) becomes a port t*k*. The ports come in the order top, bottom, the taps in ascending order, and then b.

| Device k | Drain | Gate | Source | Body |
|---|---|---|---|---|
| NMOS | node k - 1 | node k - 1 | node k | b |
| PMOS | node k | node k | node k - 1 | b, or node k - 1 with body `source` |

With body `shared`, the devices form one row whose diffusion regions are the nodes, inside a closed guard ring that is port b: a p-tap ring for NMOS, and an n-well ring filled with NWell for PMOS. Each gate is joined to its drain through a poly contact outside the row, placed toward that drain, and the contacts alternate above and below the row. The ports are Metal1 strips inside the ring. With body `source`, which is for PMOS only, each device sits in its own n-well with an n-tap below the row tied to its source, and the devices are placed side by side and linked on Metal1. Magic's GDS writer puts nBuLay under every tapped NWell, so neighbouring wells are placed 3.2 um apart (NBL.c) rather than the 1.8 um of NW.b1. Such a chain has no b port and no substrate tie of its own, so the block that uses it must tie the substrate near it. An NMOS chain with body `source` is refused, because each device would need its own isolated p-well, and so is a contact pitch given with body `source`.

The rule values are held in `minrect/rules.py`, each under its name in the SG13G2 layout rules document with its section.

## Cells

These are the cells of the `primitives` sign-off configuration. The large pairs are the first-cut rectifier pairs. Every pair is in its guard ring, and the isolated NMOS cells use the least contact pitch.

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
| `ring_ptap_small`, `ring_nwell_small` | opening 1.0 by 1.0 um (p-tap) or 1.5 by 1.5 um (n-well), pitch 0.34 um |
| `ring_ptap_medium`, `ring_nwell_medium` | opening 6.0 by 4.0 um, pitch 0.5 um |
| `ring_ptap_large`, `ring_nwell_large` | opening 20 by 12 um, pitch 1.0 um |
| `nmos_iso_small` | W 0.5 um, 1 finger, L 0.13 um |
| `nmos_iso_medium` | W 1.0 um per finger, 4 fingers, L 0.5 um, dummy ends |
| `nmos_iso_large` | W 1.0 um per finger, 10 fingers, L 0.13 um, dummy ends (the first-cut NMOS of stages 2 to 4) |
| `mim_small` | 1 by 2 units of 7.0 by 7.0 um, 149 fF (a C1 of the gate drivers) |
| `mim_medium` | 2 by 2 units of 12.9 by 12.9 um, 1.01 pF (a Cr) |
| `mim_large` | 2 by 4 units of 12.9 by 12.9 um, 2.01 pF |
| `chain_n_small`, `chain_p_small` | 2 devices, W 0.5 um, L 0.13 um, tap 1, shared body |
| `chain_n_medium` | 4 devices, W 1.0 um, L 1.0 um, taps 1, 2 and 3, shared body |
| `chain_n_large` | 8 devices, W 0.5 um, L 5.0 um, taps 2, 4 and 6, shared body |
| `chain_p_medium` | 4 devices, W 1.0 um, L 1.0 um, tap 2, each well tied to its source |
| `chain_p_large` | 6 devices, W 0.5 um, L 5.0 um, taps 2 and 4, each well tied to its source |
| `bridge_stage` | W 1.0 um (NMOS) or 2.0 um (PMOS) per finger, 10 fingers per device, L 0.13 um, both pairs cross-connected with dummy ends, each in its ring |

## Bridge stage

The bridge stage `bridge_stage` is the conventional four-transistor cell of Section II, Figure 1(a), of "A High-Efficiency CMOS Rectifier for Low-Power RFID Tags". It is drawn from the primitives by `minrect.stages.bridge_stage(name, wn, wp, l, fingers)`. It holds the first-cut NMOS pair, M1 and M2 (W 10 um as 10 fingers of 1.0 um, L 0.13 um), and the first-cut PMOS pair, M3 and M4 (W 20 um as 10 fingers of 2.0 um, L 0.13 um). Each pair is cross-connected, has dummy ends and sits in its own guard ring.

The PMOS pair is placed above the NMOS pair, with its NWell 0.50 um from the p-tap ring. That space is set by NBL.f, because Magic's GDS writer puts nBuLay under the whole well. The x drains are joined by Metal3 lines over the NMOS pair, and the y drains by Metal3 lines over the PMOS pair. Each line lands on a Via1 and Via2 pad on the Metal1 drain straps. Metal2 stubs tie each source strap to the bottom side of its ring, under a Metal2 rail that is the port vl or vh. The NMOS pair sits in the substrate, so vl is the substrate tie and the cell serves as a first stage only. The cell is 14.19 by 11.83 um, which `signoff` reports as 167.87 um2.

| Port | Layer | Connection |
|---|---|---|
| x | Metal3 | drains of M1 and M3, gates of M2 and M4 |
| y | Metal3 | drains of M2 and M4, gates of M1 and M3 |
| vl | Metal2 | sources of M1 and M2, the p-tap ring and the substrate |
| vh | Metal2 | sources of M3 and M4, and the n-well ring |

The schematic is `xschem/bridge_stage.sch`, drawn with the kit's `sg13_lv_nmos` and `sg13_lv_pmos` symbols. `make netlists` writes it to `build/xschem/bridge_stage.spice` as `.subckt bridge_stage x y vl vh`, and `signoff` compares the layout with this netlist rather than with the generator's own. xschem exits 0 even when a symbol is missing, so the make step fails when the netlist holds no such subcircuit or names a missing symbol. The step sets PDK to ihp-sg13g2 for xschem, because the kit's xschemrc takes its kit from that variable. A test holds the generator's netlist to the schematic's, device by device. Note that x carries 22.5 fF of wiring to the rails against 14.0 fF on y, which does not matter while an ideal source drives them.

## Hand models

The hand models in `minrect.models` hold the relations of the two reference papers as plain Python functions in SI units (V, A, ohm, F). `minrect.models.driver` gives the output levels of the NMOS and PMOS gate drivers for a coupling capacitor against its gate load. Take the coupling capacitor at the kit's cap_bcs value with `cmim(w, l)` and the Miller-doubled load with `gate_load(...)`. `minrect.models.bridge` predicts the mean output current and PCE of the differential bridge, finds the optimum of the power utilisation, and fits the bridge resistance R and the PMOS threshold from simulation. Every function refuses an input outside the model's range with a `ModelError` (a `ValueError`) that names the input.

| Function | Returns | Source |
|---|---|---|
| `nmos_levels(v_b1, v_drop, v_rf, c1, c_load)` | (V_o,min, V_o,max) of the NMOS driver | driven-gate paper, Section II, eq. 1 and 2 |
| `pmos_levels(v_b2, v_drop, v_rf, c1, c_load)` | (V_o,min, V_o,max) of the PMOS driver, with `v_drop` a magnitude | eq. 3 and 4 |
| `swing_ratio(c1, c_load)`, `gate_load(c_gs, c_gd, c_other, miller=True)` | C1/(C1 + Cload), and the load with Cgd counted twice | eq. 2 and 4 |
| `bias_n(v_l, v_osn)`, `bias_p(v_h, v_osp)` | VB1 and VB2 | eq. 5 and 6 |
| `cmim(w, l, corner="bcs")` | capacitance of one cap_cmim unit, read from the kit's ngspice model | IHP SG13G2 kit |
| `output_current(v_in, v_out, v_thp, r, full_wave=True)` | mean output current (twice eq. 3 when full-wave) | seminar, eq. 3 |
| `pce(delta, chi, r, r_loss)` | PCE as a fraction | seminar, eq. 4 |
| `power_utilisation(k, chi, r_loss=inf, r_r=None, sigma=0, full_wave=True)`, `power_utilisation_slope(k, chi)` | PU and its slope | seminar, eq. 10 and 11 |
| `optimum(chi)`, `optimum_output(chi, u0, r_loss, r_r)` | (k, full-wave PU) at the peak, and V_out there | seminar, eq. 11 and 12 |
| `fit_resistance(v_in, v_out, current, v_thp, full_wave=True)` | R at which eq. 3 gives a measured current | seminar, eq. 3 |
| `threshold(v_gate_source, current, v_drain_source)` | threshold from a \|Vgs\|-\|Id\| sweep at a small \|Vds\|, extrapolated from the point of largest transconductance | |

Equation 3 as printed is read as one conducting path. The seminar's first example (22.4 uA at 579.4 ohm) agrees with it and its second (33.63 uA at 842.8 ohm) with twice it, so the full-wave bridge current is twice equation 3, and likewise the full-wave PU is twice equation 10. At chi = 1 the optimum is k = 0.3942 with a full-wave PU of 0.9226. Run through equation 4, the seminar's worked example gives 73.330 % beside the seminar's 73.33 % (`pytest -s tests/test_models.py` prints both), which is a comparison and never a pass mark. The PMOS driver's upper level is read as V_B2 plus the drop across the conducting PMOS, the mirror image of equation 1.

Pass the threshold sweep as magnitudes, with |Vgs| strictly rising from below the threshold, and at least five points. The sweep is refused as "no conduction" unless its current rises above 1 nA and at least 100 times above its smallest value.

## Bridge bench

The `bridge` bench holds `bridge_stage` against the differential-bridge model of the seminar. `benches/bridge.sp` is written by `python3 -m minrect.post.bridge --write-deck benches/bridge.sp`, and a test fails when the committed deck differs from what the generator writes. The deck first sweeps the gate of one PMOS of the stage at 50 mV of drain-source voltage, with its source and body at 1.0 V and the NMOS sources at the drain voltage, so that only that PMOS conducts into the measured node. It then runs 80 copies of the stage at once, each fed by a floating sine of 0.7 V amplitude at 915 MHz (no coupling capacitors) into its own load of 1 kohm to 250 kohm, spaced evenly on a log scale, with 50 ns / R of capacitance across it. Every output starts at 0.42 V and runs for 0.6 us.

The post script, `python3 -m minrect.post.bridge`, then does the following at each corner.

1. It takes Vthp from the sweep by extrapolating the current at the point of largest transconductance.
2. It takes the one-cycle means of each output. A load counts only once its means move less than 1 mV across 200 cycles, and its output and current are then the means over the next 20 cycles. A load that does not settle gets no value.
3. Of the loads whose output lies above Vthp, it keeps the heavy branch, on which a lighter load gives a higher output, and computes chi = Vthp/Vout for each.
4. It fits R at the load whose chi lies nearest 0.95, and compares the model's current at the simulated output with the simulated current at the loads nearest chi = 0.89 (light), 0.93 (middle) and 0.97 (heavy). A target with no load within 0.02 of it gets no value.

The targets keep every compared load in the range where the seminar says that the fixed-resistor model holds, the output slightly above the PMOS threshold. No parameter is fitted at a compared load. The bench simulates the netlist of `make extracted`, which is Magic's extraction of the layout with its wiring capacitance and with the ten fingers of each transistor merged into one device (`extracted` in `signoff/primitives.toml`). Magic's own netlist, with 44 devices in each of the 81 stages, ran for more than 17 minutes of one core at each corner without finishing. `tests/test_merge.py` simulates a stage with and without merged fingers and finds the same output to 0.01 %.

These figures are from `signoff run signoff/primitives.toml` of 2026-12-24 (`build/signoff/primitives/spec/bridge/CORNER/post.log`).

| Corner | Vthp | R | Light: load, chi, error | Middle: load, chi, error | Heavy: load, chi, error |
|---|---|---|---|---|---|
| tt | 0.464 V | 883 ohm | 8.14 kohm, 0.887, 8.5 % | 6.60 kohm, 0.930, 2.3 % | 5.74 kohm, 0.967, 2.4 % |
| ss_cold | 0.567 V | 1410 ohm | 142.9 kohm, 0.890, 12.6 % | 46.7 kohm, 0.930, 1.2 % | 30.7 kohm, 0.967, 1.4 % |
| ff_hot | 0.372 V | 646 ohm | 2.31 kohm, 0.897, 4.4 % | 2.16 kohm, 0.923, 2.2 % | 1.88 kohm, 0.981, 2.3 % |

The limit of each row is 20 %. The error grows as chi moves away from the fitting load. In a first exploration on the schematic with a source of 1.0 V, where the outputs lie far above the threshold, the model was off by 100 % and more at most loads, because it lets current flow from Vthp upward while the stage conducts only above Vout. That is why the source is 0.7 V and the loads are chosen by chi. The bench takes about 110 s of one core at each corner.

## Driven-gate rectifier

The driven-gate block is drawn in xschem as `xschem/driven_gate_rectifier.sch`, with its cells beside it, and `make netlists` writes each into `build/xschem/`. It holds four four-transistor stages, an NMOS and a PMOS gate driver on each stage's own x and y nodes, Cr = 1 pF on stages 2 to 4, and the bias chain fed from vdc. `signoff/rectifier.toml` holds the block and its cells at schematic level until the layout exists. `doc/rectifier.rst` describes the block, the drivers, the chain and the attempts that did not meet the specification, with the command behind each figure.

| Cell | Ports, in order | Contents |
|---|---|---|
| `gate_driver_nb` | x y vb gx gy vl kx ky | C1 (y to gx) = C2 (x to gy) = 150 fF, NMOS pair W 0.5 um, L 0.75 um, gates on kx and ky, bodies on vl |
| `gate_driver_pb` | x y vb gx gy vh kx ky | C1 = C2 = 220 fF, PMOS pair W 7 um, L 0.25 um, gates on kx and ky, bodies on vh |
| `negative_clamp` | x y kx ky gnd | C1 (x to kx) = C2 (y to ky) = 150 fF, NMOS diodes W 10 um, L 0.13 um from kx and ky to gnd |
| `positive_clamp` | x y kx ky vh | C1 (x to kx) = C2 (y to ky) = 150 fF, PMOS diodes W 10 um, L 0.13 um from kx and ky to vh |
| `gate_driver_n` | x y vb gx gy vl | C1 = C2 = 150 fF, cross-coupled NMOS pair W 3 um, L 0.75 um, bodies on vl; not used by the block |
| `gate_driver_p` | x y vb gx gy vh | C1 = C2 = 220 fF, cross-coupled PMOS pair W 5 um, L 0.25 um, bodies on vh; not used by the block |
| `bias_chain` | vdc v3 v2 v1 gnd vbn1 vbn2 vbn3 vbn4 vbp1 vbp2 vbp3 vbp4 | the tap network, fed from vdc, 32 transistors and a reservoir on every tap |
| `driven_gate_rectifier` | rf_p rf_n vdc gnd | the block |
| `four_transistor_rectifier` | rf_p rf_n vdc gnd | the peer: the block's rectifier transistors and Cr with each gate cross-connected to the other node of its stage, no drivers and no chain |

Every driver is a boosted cell. Each takes the gates of its clamp pair from x and y of the neighbouring stage (the stage above for an NMOS driver, the stage below for a PMOS driver, so rf_p and rf_n for stage 2), which are in phase with its own stage's x and y and lie one stage voltage further out. The edge stages have no such neighbour, so the block makes one from rf_p and rf_n: `negative_clamp` couples them onto x0 and y0 and holds the top of each near gnd, for the stage-1 PMOS driver, and `positive_clamp` couples them onto x5 and y5 and holds the bottom of each near vdc, for the stage-4 NMOS driver. No driver is cross-coupled, so none can latch, and each output's level is set by its own clamp. The cross-coupled cells `gate_driver_n` and `gate_driver_p` stay in the library and in `signoff/rectifier.toml`, but the block does not use them.

Every rectifier bench runs with `reltol=1e-4 vntol=1e-6`, the `[spice]` options of `signoff/rectifier.toml` and the default of `minrect.spice.corner_header` for the runs outside `signoff`. The kit's transistors are compiled OSDI models, for which ngspice tests no branch current, so a time step is accepted on its node voltages alone. At `vntol=1e-4` that left an error of about a nA on the block's high-impedance nodes (driver outputs, taps, the clamp nodes), which at ss_cold is more than the clamps and the chain carry. At a vntol of 1e-6, 1e-7 and 1e-8 the same runs agree, and at tt and ff_hot the two tolerances give the same figures within a few mV (`doc/rectifier.rst`).

### Warm operating bench

A real tag reaches its operating point through a start in which every coupling capacitor charges. The operating bench therefore starts warm, in two ngspice decks that `python3 -m minrect.warm` writes and runs in the run folder (`step1.sp` and `step2.sp`, each with its log). Both include `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so both draw the same mismatch sample from the run's seed, and both hold the block as `Xdut` and the circuit of `benches/operating.sp` (the floating source at 915 MHz, 0.40 V for this bench, 5 pF and the 4 uA sink).

1. Step 1 solves the DC point with the RF off and with `.ic` on the four stage outputs and the eight x and y nodes, taken from the corner's state file, and on nothing else. It reads the eight bias taps at that point.
2. Step 2 is the transient of 1,000 RF cycles at a step of 54 ps. It has `.ic` on the same nodes, on every tap at the value that step 1 solved, and on every driver output at its tap plus the offset that the state file records.

The taps never come from a state file, so a broken chain still shows in step 1. The two steps must be two decks, because an `.ic` line holds its node in every analysis of a deck, and a held driver output would drag its tap through a boosted clamp. The bench takes its figures from the first cycle from which the one-cycle means of vdc and of every tap stay within 1 mV across every window of 200 cycles to the end of the run, and then prints `settled_cycle`, `drift`, `vdc`, `pce`, `ripple` and each tap. A run that does not settle prints no value, only the output's last cycle mean and the series that moved most over the last 200 cycles. A step whose log holds ngspice's warning of an `.ic` on a non-existent node is void, and so is a DC point that converged only by ngspice's transient fallback, which drops every `.ic`. The command then prints `operating: FAIL` and exits 1.

You can run the bench outside `signoff` too, for example with a longer run:

    python3 -m minrect.warm --corner ss_cold --folder RUN --header HEADER --netlist build/xschem/driven_gate_rectifier.spice --cycles 8000 --record

where HEADER holds the kit's sections of the corner (`minrect.spice.corner_header`), and `SPICE_USERINIT_DIR` names a folder with the `.spiceinit` of `minrect.spice.write_spiceinit`. `--record` also writes every stage output, x and y node, tap and driver output to `nets.txt`.

### State files

`benches/states/CORNER.toml` holds, for each corner, the four stage outputs and the eight x and y nodes, the offset of each of the 16 driver outputs (its cycle mean less its tap in a settled operating run), and the block's labelled nets at the moment the output first reached 0.90 V in the zero-state start, for the switch bench. Each file records the SHA-256 hash of the netlist that it was written from (`build/xschem/driven_gate_rectifier.spice`, its comment lines left out, because xschem writes its own path there) and the command that wrote it. `make check-states` (part of `make checks`, so of `make signoff`) fails when a file's hash differs from the netlist just built, when a file names a node that the netlist lacks, or when a file is missing a node or holds a garbled number.

`make states` writes the files, outside CI. For each corner it runs the zero-state start at VRF 0.40 V with the 4 uA sink behind a latching switch that closes when the output first reaches 0.90 V (bench elements, not part of the block), for 18,300 RF cycles (20 us). It then runs the warm operating bench from the end of that start for 4,000 cycles and reruns it, six runs at most, until a run settles within 250 cycles of its own start. Each rerun starts from the end of the run before, or, where the output's end moved against its start the other way (as at ss_cold), from a point part of the way there, set by the line through the last two runs. The state is taken over the last 20 cycles of the run that settled soonest. Where the output does not hold at 0.90 V or more 2 us after the switch, the state comes from a warm run of 10,000 cycles started from estimates instead (stage outputs at even shares, driver offsets of +0.18 V and -0.168 V), the file says so in its header and `source`, and `make states` exits 1 naming the corner. Set `STATES_CORES` to spread the three corners over cores, for example `make states STATES_CORES=2-4`. It takes about 20 minutes, and every bench's figures change with its output, so commit the files that it writes.

These are the runs of `make states` on the netlist of this tree, as the state files record them.

| Corner | Output first at 0.90 V | Output 2 us after the switch | State taken from |
|---|---|---|---|
| tt | 0.972 us | 1.1859 V | the zero-state start, then two warm runs (the second settled at cycle 236, 1.2289 V, 62.78 %) |
| ss_cold | not within 20 us (0.2812 V at 20 us) | no value | five warm runs from estimates; the fifth settled at cycle 200 (1.1582 V, 77.31 %) |
| ff_hot | 0.197 us | 1.1625 V | the zero-state start, then one warm run (settled at cycle 200, 1.1904 V, 37.52 %) |

So tt and ff_hot start from zero and hold after the switch. `make states` fails at ss_cold, because its zero-state start does not reach the switch within 20 us, so the ss_cold file has no `[switch]` table. The warm state that the file holds is one that the warm bench holds. At ss_cold no warm run at 0.30, 0.375 or 0.38 V settled within 250 cycles of its own start, and those files say so.

The sweep and sensitivity benches run the warm bench at other RF levels, and the sensitivity bench runs the peer too, so `make states` then records a state file for each design at each level of `benches/points.toml` (`benches/states/CORNER-DESIGN-MV.toml`, such as `tt-peer-465.toml`, with `design` and `vrf` in the file). The block walks out from its operating state at 0.40 V, one level after the other, so that each level starts from the end of its neighbour. The peer starts at its highest level from even shares of 0.90 V and walks down. Each level reruns warm runs of 4,000 cycles until one settles within 250 cycles of its own start, six runs at most, and a void rerun (a DC point that converged only by ngspice's transient fallback) keeps the state of the run before. `python3 -m minrect.record --levels-only --levels-missing --cores 2-4` records only the levels that have no state file from the netlist just built. The peer has no taps, so its warm runs have no first step, and the second holds `.ic` on the stage outputs and the x and y nodes alone. `benches/operating.sp` holds only the source and the load, and `python3 -m minrect.warm` adds the design under test as `Xdut` and the level as the parameter `vrf`.

### Start, startup and switch benches

The start from zero is judged by three `command` benches, `python3 -m minrect.startup start|startup|switch`, which share the circuit of `benches/startup.sp`: the block, the floating 0.40 V source, 5 pF and the 4 uA sink behind a latching power-on switch that closes when vdc first passes 0.90 V. The switch and the sink are bench elements.

| Bench | Run | Figures |
|---|---|---|
| `start` | zero state, sink off, until vdc first reaches 0.90 V and 50 cycles more, 20 us at most | `i_300`, `i_600`, `i_900` and `margin` (nA): 5 pF times the slope of the one-cycle means over the 100 cycles centred on each crossing |
| `startup` | zero state, sink behind the switch, until the means reach 90 % of the state file's output and 2 us have passed since the switch, 20 us at most | `switch_time`, `t90` (us), `vdc_hold` (V) 2 us after the switch, and at the switch each stage's `share_i`, `vos_n_i`, `vos_p_i` and `tap_lag` (mV) |
| `switch` | from the labelled nets of the state file's `[switch]` table, source in phase, sink on, 2 us | `vdc_hold` (V) |

`t90` is printed only when the output holds after the switch. A run that never reaches 0.90 V prints no value. These are the figures on the schematic from `signoff run signoff/rectifier.toml` on this tree with its state files, run on two cores on 2026-12-25 (in `build/signoff/rectifier/spec/`). The start time of each corner is `switch_time`, the time at which the output first reaches 0.90 V.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| start time (`startup.switch_time`) | 0.972 us | no value | 0.197 us |
| `startup.t90` (stretch `startup_90`, 10 us at most) | 1.397 us | no value | 0.277 us |
| `startup.vdc_hold` (`startup_hold`, 0.90 V at least) | 1.1859 V | no value | 1.1625 V |
| `switch.vdc_hold` (`switch_hold`, 0.90 V at least) | 1.1859 V | no value | 1.1625 V |
| `start.margin` (`start_margin`, 10 nA at least) | 4472 nA | no value | 18983 nA |
| `startup.tap_lag` | 181 mV (vbp1) | | 132 mV (vbp1) |

At ss_cold the zero-state start does not reach 0.90 V within the benches' 20 us (0.2812 V at 20 us), so the start and startup benches print no value, `make states` records no `[switch]` table there and the switch bench fails, and all three rows fail at ss_cold. The long runs below follow that start to 70 us at finer steps, where its outcome changes with the step.

The design of the chain's reservoirs for this start, with every attempt at ss_cold, is in `doc/rectifier.rst`.

### Long runs

The benches of CI run for microseconds, while the block's slow nodes move over tens of microseconds at ss_cold. `make longrun` (`python3 -m minrect.longrun`) therefore runs the zero-state start of `benches/startup.sp` (the 4 uA sink behind the latching switch at 0.90 V) for 64,050 RF cycles, which is 70 us, for every case of `benches/longrun.toml`, outside CI. Each case runs in its own folder under `build/longrun/` on its own core (`make longrun LONGRUN_CORES=0-7`), and the target then writes `doc/longrun.txt` from their figures, failing when a case misses a row.

| Case | Corner | Largest step | Source | Mismatch seed |
|---|---|---|---|---|
| `ss_cold_20ps`, `ss_cold_10ps`, `ss_cold_5ps` | ss_cold | 20, 10 and 5 ps | on at once | none |
| `ss_cold_ramp` | ss_cold | 20 ps | amplitude rising from 0 to 0.40 V over 10 us | none |
| `ss_cold_seed1` to `ss_cold_seed4` | ss_cold | 20 ps | on at once | 1 to 4 |
| `tt_20ps`, `ff_hot_20ps` | tt, ff_hot | 20 ps | on at once | none |

Waveforms of 3.5 million steps would fill files of gigabytes, so the deck integrates the output, the switch, the source power and the recorded nets in ngspice and writes one point a cycle, from which every one-cycle mean is exact. ngspice still holds the saved vectors in memory during a run, about 1 GB for a case with its nets recorded. It prints `switch_time` (us), `hold` (V, the first whole cycle 2 us after the switch), `low` (V, the lowest one-cycle mean from there to the end), `vdc` (V) and `pce` (%) over the last 400 cycles, and `drift` (mV, the move of the one-cycle mean over the last 20 cycles). A case holds when `vdc`, `pce` and `drift` meet `vdc_400`, `pce_400` and `settled`, and `hold` and `low` meet `startup_hold`. Every 2,000 cycles a line gives vdc, pce, x0, y0, x5 and y5, and each driver output's offset from its tap. A test holds the reduction to the power of a resistor and the mean of a known node in a second ngspice run.

These are the long runs of this netlist, run on 2026-12-25, the first five cases of the table file by `make longrun LONGRUN_CORES=3-7` and the others one by one with `python3 -m minrect.longrun --one CASE` (the command that `make longrun` runs for each case) and written to `doc/longrun.txt` with `python3 -m minrect.longrun --report`.

| Case | Output first at 0.90 V | `hold` | `low` | `vdc` | `pce` | `drift` | Verdict |
|---|---|---|---|---|---|---|---|
| `ss_cold_20ps` | 22.07 us | 0.504 V | -0.814 V | -0.8137 V | -90.47 % | 0.001 mV | fails pce_400, startup_hold, vdc_400 |
| `ss_cold_10ps` | 8.99 us | 1.101 V | 1.101 V | 1.1423 V | 69.79 % | 0.031 mV | holds every row |
| `ss_cold_5ps` | 6.75 us | 1.001 V | 0.982 V | 0.9822 V | 51.22 % | 0.275 mV | holds every row |
| `ss_cold_ramp` | 28.53 us | 0.562 V | 0.562 V | 1.0136 V | 67.22 % | 0.050 mV | fails startup_hold |
| `ss_cold_seed1` | 22.11 us | 0.550 V | 0.550 V | 1.0115 V | 67.02 % | 0.054 mV | fails startup_hold |
| `ss_cold_seed2` | 21.52 us | 0.531 V | -0.814 V | -0.8138 V | -99.42 % | 0.004 mV | fails pce_400, startup_hold, vdc_400 |
| `ss_cold_seed3` | 21.89 us | 0.540 V | -0.814 V | -0.8136 V | -87.96 % | 0.015 mV | fails pce_400, startup_hold, vdc_400 |
| `ss_cold_seed4` | 22.08 us | 0.506 V | -0.814 V | -0.8137 V | -87.64 % | 0.003 mV | fails pce_400, startup_hold, vdc_400 |
| `tt_20ps` | 0.96 us | 1.188 V | 1.188 V | 1.2226 V | 63.39 % | 0.017 mV | holds every row |
| `ff_hot_20ps` | 0.20 us | 1.162 V | 1.162 V | 1.1902 V | 37.60 % | 0.037 mV | holds every row |

At ss_cold the outcome changes with the largest step and does not converge. The 17.5 us cases of `benches/longrun_steps.toml` (`python3 -m minrect.longrun CASE --cases-file benches/longrun_steps.toml`) first reach 0.90 V at 10.05 us at 2.5 ps (0.827 V 2 us later, 1.116 V at 17.5 us), and mismatch samples 1 and 2 at 10 ps hold (1.074 and 1.106 V). So at ss_cold `startup_hold`, and from the zero-state start `vdc_400`, `pce_400` and `settled`, are not met: the 10 ps and 5 ps starts meet them (the 5 ps output still falling about 0.6 mV per us at 70 us), but the 20 ps start and three of its four mismatch samples collapse, and the 2.5 ps start misses `startup_hold`. `doc/rectifier.rst` (Start at ss_cold) gives the step study and the attempts. At tt and ff_hot every case holds every row.

### Figures

These are the block's figures at schematic level from the same `signoff run signoff/rectifier.toml` (warm operating bench of 1,000 cycles, 30 mismatch samples at each corner), in `build/signoff/rectifier/spec/`. The nominal rows and the mismatch rows at tt are met in this warm bench and gate CI; from the zero-state start at ss_cold `vdc_400`, `pce_400` and `settled` are not met (Long runs, above). The `_mismatch_extremes` rows stay open in `signoff/pending`, because most ss_cold samples do not settle.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vdc, nominal run (`vdc_400`, 0.90 V at least) | 1.2285 V | 1.1594 V | 1.1903 V |
| pce, nominal run (`pce_400`, 25 % at least) | 62.55 % | 77.70 % | 37.66 % |
| settled at cycle, nominal run | 200 | 200 | 200 |
| drift, nominal run (`settled`, 1 mV at most) | 0.009 mV | 0.073 mV | 0.003 mV |
| mismatch samples settled | 30 of 30, at cycles 200 to 949 | 5 of 30, at cycles 238 to 385 | 30 of 30, at cycles 200 to 392 |
| vdc and pce of the settled samples | 1.2049 to 1.2350 V, 53.78 to 66.86 % | 1.1579 to 1.1626 V, 76.39 to 77.65 % | 1.1857 to 1.1912 V, 31.56 to 41.40 % |
| vdc at the end of the unsettled samples | | 1.0626 to 1.2206 V | |
| chain_current (`bias_current`, 100 nA at most) | 34.15 nA | 14.58 nA | 84.82 nA |
| block_current (stretch `standby_current`, 100 nA at most) | 14.44 nA | 0.65 nA | 178.32 nA |

Every settled run held `vdc` at 1.1579 V or more and `pce` at 31.56 % or more, with a drift of 0.091 mV or less. The ss_cold samples that do not settle are still moving by 1.2 to 17.2 mV per 200 cycles at cycle 1,000. This is finding R23: a sample starts from the nominal state, its chain's own offsets move its operating point, and on the way the reservoirs drag the taps with the output faster than the chain's followers, which carry about a nA at ss_cold, can restore them. `doc/rectifier.rst` gives the attempts. The warm state of ss_cold comes from warm runs started from estimates, because its zero-state start does not reach 0.90 V within 20 us (State files, above). The quiescent bench (`benches/quiescent.sp`) prints `chain_current` and `block_current` in nA. Tests hold PCE to V^2/2R, ripple to I/(2fC) and the chain current to a resistor network, each on a stand-in simulated with ngspice.

To run one bench at one corner while you design, use `signoff sim signoff/rectifier.toml operating --corner ss_cold --schematic --samples 0 --out build/signoff/NAME`. Without `--samples 0` it also runs the 30 mismatch samples.

The bias chain's schematic is written by `python3 scripts/bias_chain_schematic.py "$(cat xschem/bias_chain.json)" xschem/bias_chain` from the sizes in `xschem/bias_chain.json`, and a test fails when the committed schematic differs from what it writes. The script also writes a plain `xschem/bias_chain.sym`, while the block is drawn against the committed symbol, so restore that file with `git checkout xschem/bias_chain.sym` afterwards. To characterise the chain, run `make netlists` and then `taskset -c 2-7 python3 scripts/bias_chain_corners.py`. It runs a DC deck and a supply-ramp deck at tt, ss_cold and ff_hot in `build/bias_chain/CORNER/`, prints Vos of every tap and the chain current at vdc = 0.9, 1.0 and 1.25 V, and prints each tap's share of its DC value when vdc first reaches 0.90 V on the ramp. It exits 1 when a tap is more than 20 % short, which vbp1 is at every corner today (its reservoir is mostly on v1), and six taps at ss_cold. To see which series holds back an operating run, run `python3 -m minrect.post.taps --folder RUN` on its folder.

| Chain parameter in `xschem/bias_chain.json` | Meaning |
|---|---|
| `boot` | "rail" holds each replica gate to its own rail; "vdc" couples it to vdc |
| `Cn_own`, `Cp_own` | reservoir of taps 1 to 4 to the stage's own rail (VL for NMOS, VH for PMOS) |
| `Cn_far`, `Cp_far` | reservoir of taps 1 to 4 to vdc (NMOS) or gnd (PMOS) |
| `Wd`, `Wmn`, `Wnc1` | width in um of the short replicas and mirrors (L 0.13 um) |
| `Wt`, `Wtp`, `Ftp` | width in um of the NMOS and PMOS followers, and the finger count of the PMOS followers |

To rerun the driver sizing, run `make netlists` and then, for example, `python3 scripts/driver_sizing.py charge --corners ss_cold --cycles 6000 --out RUNS`. The `charge` mode prints each driver output's charge time and swing ratio beside the hand model, and the `operating` mode prints VDC, PCE, the settling time and the cost per simulated microsecond. Both put ideal taps in their scratch decks, which are no part of any cell, and use `vntol=1e-4`, because at ss_cold the DC point does not converge otherwise. You can resize a driver cell's pair with `--driver-n`, `--driver-p`, `--driver-nb` or `--driver-pb` (W,L in um) and its coupling capacitors with `--cap-n`, `--cap-p`, `--cap-nb` or `--cap-pb` (side in um). `--netlist` takes another netlist of the block, and `--cores` and `--jobs` set the taskset core list and the number of runs at once. `--variant` rewrites the edge-stage drivers in the scratch deck only, and every result line names the variants it ran with.

### Peer, sensitivity, sweep and leakage benches

The peer `four_transistor_rectifier` (`xschem/four_transistor_rectifier.sch`, written by `scripts/peer_schematic.py`) holds exactly the block's rectifier transistors and Cr, with each gate cross-connected to the other node of its stage, and no drivers or chain. Three more `command` benches use the warm runs:

| Bench | Run | Figures |
|---|---|---|
| `sensitivity` (`python3 -m minrect.sensitivity`) | both designs warm at the three levels of `benches/points.toml` around their 0.90 V crossing, from their state files, 1,000 cycles each | `vrf_driven`, `vrf_peer` (V), interpolated between the first bracketing pair of settled runs, `margin` (mV) and `drift` (mV, largest of the six runs); no value without a settled bracket |
| `sweep` (`python3 -m minrect.sweep`) | the block at 0.30, 0.375 and 0.45 V with the 4 uA load, from the state files | one line per level, `pce_peak`, `vrf_peak`, `vdc_300` and `drift` |
| `leakage` (`python3 -m minrect.leakage`) | the block's eight drivers, each with its x and y on fitted sines, its rail held and its bias node on a DC source at its tap, 3,000 cycles | `bias_node` (nA), the largest one-cycle mean tap current once every driver moves less than 0.1 nA across 200 cycles |

These are the figures on the schematic from the `signoff run signoff/rectifier.toml` of this tree on 2026-12-25 (in `build/signoff/rectifier/spec/`).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| `sensitivity.vrf_driven` | 0.3397 V | no value (0.38 V run not settled) | 0.3268 V |
| `sensitivity.vrf_peer` | 0.4689 V | 0.5788 V | 0.3786 V |
| `sensitivity.margin` (`sensitivity`, 50 mV at least) | 129.23 mV | no value | 51.72 mV |
| `sensitivity.drift` (`sensitivity_settled`, 1 mV at most) | 0.093 mV | no value | 0.007 mV |
| `sweep.pce_peak` (stretch, 40 % at least) | 67.91 % at 0.375 V | no value (bench void) | 54.94 % at 0.30 V |
| `sweep.vdc_300` (stretch, 0.60 V at least) | -0.700 V | no value (bench void) | 0.767 V |
| `sweep.drift` (`sweep_settled`, 1 mV at most) | 0.004 mV | no value (bench void) | 0.010 mV |
| `leakage.bias_node` (stretch `bias_leakage`, 8 nA at most) | 0.011 nA | 0.104 nA | 0.070 nA |

The block collapses at 0.30 V at tt and ss_cold with the 4 uA load, and at ss_cold the DC point of that collapsed state does not converge, so the sweep bench voids its run there. `sensitivity` is met at tt and ff_hot. At ss_cold the block's run at 0.38 V, next to its crossing, does not settle within 1,000 cycles (0.6877 V at the end, rising 21.5 mV per 200 cycles; finding R23), so the bench has no bracket; `doc/rectifier.rst` gives every run.

`make sweep` runs both designs from 0.25 to 0.70 V in steps of 25 mV outside CI and writes `doc/sweep.txt`, with the command, the netlists' hashes and how its walks were run. Its table was made on the netlist before the clamps (cross-coupled stage-1 PMOS and stage-4 NMOS drivers) at `vntol=1e-4` and was not rerun for this one. This is the block's part of it at every 50 mV (vdc and PCE; "not settled" means that no run of the level settled within three runs of 2,000 cycles):

| VRF | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.25 V | not settled | not settled | not settled |
| 0.30 V | not settled | not settled | 0.766 V, 54.5 % |
| 0.35 V | not settled | not settled | 0.992 V, 48.3 % |
| 0.40 V | 1.221 V, 63.8 % | not settled | 1.182 V, 38.4 % |
| 0.45 V | 1.413 V, 47.1 % | 1.423 V, 61.1 % | 1.350 V, 27.1 % |
| 0.50 V | 1.577 V, 34.8 % | 1.608 V, 50.6 % | 1.507 V, 20.4 % |
| 0.55 V | 1.732 V, 25.3 % | 1.779 V, 44.1 % | 1.658 V, 15.4 % |
| 0.60 V | 1.882 V, 18.6 % | 1.933 V, 32.6 % | 1.805 V, 11.9 % |
| 0.65 V | 2.029 V, 14.0 % | 2.082 V, 23.6 % | 1.949 V, 9.3 % |
| 0.70 V | 2.172 V, 10.8 % | 2.226 V, 17.5 % | 2.092 V, 7.5 % |

The block has no limiter. From VRF 0.50 V with the 4 uA sink (1.608 V at ss_cold), and at lower levels with a lighter sink, its output passes 1.6 V, the VDS_MAX and VDB_MAX of sg13_lv_nmos and sg13_lv_pmos in the kit's models, and the bias chain's devices take the whole output, so the levels above that point are simulated beyond the device rating and are not operating points.

## Build targets

| Target | What it does |
|---|---|
| `make` or `make layouts` | Writes `build/tcl` and `build/netlist` with `python3 -m minrect.build`, runs Magic on each script into `build/mag`, and netlists each schematic into `build/xschem` |
| `make netlists` | Writes `build/tcl` and `build/netlist`, and netlists each schematic in `xschem/` into `build/xschem` with xschem in batch mode |
| `make gds` | Writes `build/gds` from the saved layouts |
| `make extracted` | Extracts the cells that the benches simulate (`bridge_stage`) with Magic into `build/extracted`, and merges the fingers of each transistor with `python3 -m minrect.merge` |
| `make checks` | Runs the own checks (`check-vias`, `check-rings`, `check-rules` and `check-states`) |
| `make check-states` | Holds every state file in `benches/states/` to the block's netlist just built |
| `make states` | Records the state of every corner and of every level of `benches/points.toml` into `benches/states/`, outside CI (above) |
| `make sweep` | Sweeps both designs from 0.25 to 0.70 V and writes `doc/sweep.txt`, outside CI (below) |
| `make longrun` | Runs the 70 us zero-state starts of `benches/longrun.toml` and writes `doc/longrun.txt`, outside CI (Long runs, above); set `LONGRUN_CORES` |
| `make check-rings` | Runs the closed-ring check on the GDS of every cell (below) |
| `make check-rules` | Runs the latch-up tie check and the wide-metal spacing check on the GDS of every cell (below) |
| `make mim-density` | Prints the capacitance and the area per pF of each MIM array, from the last `signoff run signoff/primitives.toml` |
| `make signoff` | Builds, runs the own checks and signs off every configuration |
| `make test` | Runs pytest |

Nothing under `build/` is committed.

## Closed-ring check

`make check-rings` runs `minrect.checks.rings` with `$PYTHON_EXE` (or `python3`) on the GDS of every built cell, and fails unless each cell passes. It reads the GDS layers Activ, GatPoly, Cont, pSD, NWell, nBuLay and Metal1, and it judges every cell as follows.

| Cells | Must hold |
|---|---|
| every cell | each isolated well (nBuLay outside NWell) lies in the hole of a closed NWell ring over nBuLay, with nBuLay under the whole hole, and holds its own closed p-tap ring with a contact, inside whose hole lies every other Activ of the well |
| `pair_*` and `bridge_stage` (`--pairs`) | at least one transistor row, and each row in the hole of a closed tap ring of its own kind with a contact (p-tap for NMOS, n-tap in NWell for PMOS) |
| `nmos_iso_*` (`--wells`) | at least one isolated well |
| `ring_*` (`--rings`) | exactly one closed tap ring with contacts, and the label `ring` on Metal1 over one of them |

A ring is closed when its merged shape has a hole, so a ring drawn as overlapping pieces passes and a gap of one grid step fails. The check prints what it found in each cell and the reason for each failure. A missing or unreadable GDS, a cell that is not in its GDS, and a crash each fail.

## Latch-up tie check

The kit's maximal KLayout deck (`sg13g2_maximal.drc`) holds no LU.b rule, so `make check-rules` runs `minrect.checks.latchup` with `$PYTHON_EXE` (or `python3`) on the GDS of every built cell. Every part of an N+ Activ area outside NWell must lie within 20.00 um of a substrate tie in the same p-well. You can run it on chosen cells too:

    python3 -m minrect.checks.latchup --gds-dir build/gds mos_n_small pair_n_medium

It reads Activ (1/0), Cont (6/0), pSD (14/0), NWell (31/0) and nBuLay (32/0), and it uses the following terms.

| Term | Meaning in the check |
|---|---|
| N+ Activ | Activ that is not under pSD and not in NWell, channels included |
| Tie | P+ Activ (Activ under pSD) outside NWell that holds at least one Cont. P+ Activ without a Cont ties nothing, and the check lists it. |
| Isolated well | a region enclosed by NWell with nBuLay under any part of it, either drawn or derived by the kit under NWell of 3.0 um or more |
| Substrate | everything else outside NWell, including the hole of an NWell ring with no nBuLay under it, because that hole joins the substrate from below |
| Distance | Euclidean, from each point of the N+ Activ to the nearest tie of its own well. Exactly 20.000 um passes. |

For each well that holds N+ Activ, the check prints the number of N+ areas and ties and the worst distance with its place, then the worst distance of the cell and its margin to the limit. Each area beyond the limit is printed with its bounding box and its own worst distance. A cell with no N+ Activ outside NWell prints "no N+ Activ outside NWell" and passes. A well whose N+ Activ has no tie fails, with the likely cause (no pSD, no Cont, no P+ Activ, or P+ Activ without a Cont). A missing or unreadable GDS, a cell that is not in its GDS, shapes on the PWell or nSD layers (which the check does not model), a crash and a run with no cell each fail.

The distance is found on a 0.1 nm grid. The ties are grown by the convex hull of every grid point within a radius, which lies inside the circle and falls short of it by less than 1.5 grid steps, and the radius is bisected down to one grid step, so the printed distance is within about 0.25 nm of the true one. The pass or fail is decided apart from that search: only N+ Activ inside the ties grown by the 20 um hull passes, so a point 5 nm too far cannot pass. Note that the distance is taken to the edge of the contacted P+ area, not to its contact, and that LU.a, LU.c and LU.d1 are not checked.

## Wide-metal spacing check

`make check-rules` also runs `minrect.checks.widemetal` on the GDS of every built cell. It judges the wide-line spacing rules of the SG13G2 layout rules on the drawing datatype of each layer.

| Layer (GDS) | Line wider than | Run above | Least space | Rule |
|---|---|---|---|---|
| Metal1 (8/0) | 0.3 um | 1.0 um | 0.22 um | M1.e |
| Metal1 (8/0) | 10.0 um | 10.0 um | 0.60 um | M1.f |
| Metal2 to Metal5 (10, 30, 50, 67/0) | 0.39 um | 1.0 um | 0.24 um | Mn.e |
| Metal2 to Metal5 (10, 30, 50, 67/0) | 10.0 um | 10.0 um | 0.60 um | Mn.f |
| TopMetal2 (134/0) | 5.0 um | 50.0 um | 5.0 um | TM2.bR |

The width is measured straight across the line at each point, and only the part of a line wider than the limit counts. The space is the distance straight out from the line's edge to the nearest metal of the same layer, another shape or a notch of the same polygon, whatever its net. The run is the length along the wide line over which other metal lies within the space. It is taken as one stretch across jogs in either edge that are lower than the rule's space, however many edges make it up. A violation is reported for each stretch where the space stays below the rule for longer than the run limit, with the greatest space along the stretch and the nearest point in parentheses. Both limits are strict and measured exactly on the 1 nm grid. For each layer and rule the check prints the number of wide-line edges judged, the number of runs above the limit, and the least space with its width, run and place, then every violation and `CELL: PASS` or `CELL: FAIL`. A layer that a cell does not use is listed as absent. A cell with no metal on any of these layers fails, and so do a missing or unreadable GDS, a cell that is not in its GDS, a slanted edge, a database unit other than 1 nm and a crash.

Note that any break in the facing metal, however narrow, ends a run, that metal wrapping around a corner of a wide line is judged as a separate run on each side, and that TM2.bR is also applied inside IND regions, where the rules document does not check it.

## MIM area per pF

`make mim-density` measures each MIM array on the netlist that `signoff` extracted (`build/signoff/primitives/netlists/CELL.spice`). It drives the top plate with ngspice at 1 MHz at the typical capacitance corner, reads the current into the bottom plate, and divides the cell area that `signoff` reports by the capacitance. These figures are from `make mim-density` after the `signoff run signoff/primitives.toml` of 2026-12-23.

| Cell | Capacitance | Area | Area per pF |
|---|---|---|---|
| `mim_small` | 150.28 fF | 129.56 um2 | 862.1 um2 |
| `mim_medium` | 1010.15 fF | 761.76 um2 | 754.1 um2 |
| `mim_large` | 2019.95 fF | 1506.96 um2 | 746.0 um2 |

The extracted capacitance includes 1 to 7 fF of wiring between the plates, which lies over the spaces between the units. On the schematic netlist of `mim_medium` the same measurement gives 1006.72 fF, which is the kit model's 1.5 fF/um2 and 0.04 fF/um of four 12.9 um units, and a test holds it to that hand calculation.

## Sign-off status

`signoff run signoff/primitives.toml` passes drc and pex on all 34 cells and lvs on the 25 cells with devices (the MOS, the pairs in their rings, the isolated NMOS, the MIM arrays, the transistor chains and the bridge stage). The three bridge rows are met at tt, ss_cold and ff_hot on the extracted bridge stage. It catches the five planted faults.

| Fault | What the patch does | Caught by |
|---|---|---|
| `pair_metal_spacing` | leaves a Metal1 gap of 0.17 um in `pair_n_medium` | drc, rule M1.b |
| `ring_segment_removed` | drops the left side of the guard ring of `pair_n_medium` | `make check-rings` ("is not inside a closed p-tap ring") |
| `nbulay_removed` | drops the nBuLay of `nmos_iso_medium` | `make check-rings` ("isolated wells: found none") |
| `latchup_tie_far` | keeps only the left side of the p-tap ring of `chain_n_large`, 43.56 um from the far end of its NMOS row | `make check-rules` ("beyond the LU.b limit") |
| `wide_metal_gap` | runs a Metal1 line 0.20 um beside the 1.64 um Metal1 of `via_large` over 4.0 um | `make check-rules` ("Metal1 M1.e space 0.200 um") |

The verdict is SIGNOFF OPEN. The only open rows of the configuration are the lvs of the via and ring cells. `signoff` refuses to judge the lvs of a cell whose schematic holds no device. A via stack is metal alone, so `make check-vias` stands in for it. That check passes when the metal of the cell forms one net from the bottom to the top layer, with a cut on every via layer between and the port label on the top metal. A guard ring is a tap and its metal alone, so `make check-rings` stands in for it with its `--rings` test.

`signoff run signoff/rectifier.toml` holds the rectifier's nine cells at schematic level (`layout = ""`): the block, its gate drivers and clamps (with the unused cross-coupled `gate_driver_n` and `gate_driver_p`), the chain and the peer. It runs the warm operating bench, the quiescent bench, the start, startup and switch benches and the sensitivity, sweep and leakage benches at tt, ss_cold and ff_hot, with the 30 mismatch samples of each mismatch row, and it plants the three rectifier faults in the schematics. The verdict is SIGNOFF OPEN. The schematic meets `vdc_400`, `pce_400`, `settled` and `bias_current` at every corner in the warm bench and the mismatch rows at tt, and those items gate CI. `start_margin`, `startup_hold` and `switch_hold` are met at tt and ff_hot, but each row is one item over the three corners, and at ss_cold the zero-state start does not reach 0.90 V within the benches' 20 us, so all three stay open in `signoff/pending` with the long runs above. `start_spread` is open because the perturbed starts of the operating bench are not built. The `_mismatch_extremes` rows, `sensitivity` (met at tt and ff_hot, no value at ss_cold) and `sweep_settled` stay open with their best figures. `driver_c1_cut` and `vbn_short_vdc` are caught by `vdc_400` and gate CI, and `bias_chain_open` stays open until its `sensitivity` row is met without it. With no layout, `signoff` judges nothing under the locked rows `rectifier:drc:*` and `rectifier:lvs:*` and refuses a row under which nothing fails, so both rows were dropped, and the first layout of the rectifier must come in DRC- and LVS-clean.

## Run times

These times were measured on 2026-12-25 on a fresh clone of commit 71dcd2d, with `.ci/run` held to two cores by `taskset -c 0,1` while one long run of `make longrun` used a third core. Python, klayout and pytest were already installed.

| Command | Time |
|---|---|
| `env HOME=$(mktemp -d) bash .ci/run` | 40 min 0 s |

In that run the tests took 133 s, `signoff` reported drc 120 s, lvs 112 s, pex 112 s, spec 213 s and faults 64 s for the primitives, and spec 1724 s and faults 232 s for the rectifier. At ss_cold each start bench of the rectifier runs its full 20 us, because its start does not reach 0.90 V there.

The earlier `.ci/run` of commit 4d5afe5, on a fresh clone held to two cores by `taskset -c 6,7` while other runs shared the remaining cores, took 42 min 31 s. In that run `signoff` reported drc 154 s, lvs 144 s, pex 144 s, spec 258 s and faults 70 s for the primitives, whose checks run side by side, and spec 1744 s and faults 268 s for the rectifier. The rectifier's spec check is 93 warm operating runs of 1,000 cycles (1.09 us each, after the DC step), three quiescent runs, at each corner a start, a startup and a switch run (about 22 us of simulated time at ss_cold, 7 us at tt and 6 us at ff_hot), the sensitivity bench (six warm runs of 1,000 cycles), the sweep bench (three) and the leakage bench (a recorded warm run of 60 cycles and 3,000 cycles of the eight drivers, about 130 s of one core). In that run the sensitivity bench failed on the peer, which its netlist did not hold; the bench now names both cells, which adds the peer's nine runs, about 1.5 minutes of one core. The `.ci/run` of commit af20ef2, before the peer and its benches, took 36 min 4 s on the same two cores, and the one of commit fd84b4f, before the chain's replicas were widened, 33 min 22 s on two cores.
