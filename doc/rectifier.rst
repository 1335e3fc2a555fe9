Driven-gate rectifier at schematic level
========================================

This note describes the four-stage driven-gate block as it stands at
schematic level, the gate drivers and the bias chain, and what each was
measured to do. Each figure names the command that made it. The block is not
finished: the gate drivers do not charge fast enough at ss_cold, and the
rows of the specification stay open in ``signoff/pending`` with the best
figures below.

The block
---------

``xschem/driven_gate_rectifier.sch`` holds four stages of the four-transistor
cell of "A High-Efficiency CMOS Rectifier for Low-Power RFID Tags" (Section
II, Figure 2). Each stage has MN (10 fingers of 1 um) and MP (10 fingers of
2 um) at L = 0.13 um, an NMOS and a PMOS gate driver on the stage's own x and y
nodes, and, on stages 2 to 4, Cr = 1 pF from rf_p and rf_n. The bias chain is
fed from vdc. ``make netlists`` writes every schematic in ``xschem/`` into
``build/xschem/``.

.. list-table:: Cells
   :header-rows: 1

   * - Cell
     - Ports, in order
     - Contents
   * - ``gate_driver_n``
     - x y vb gx gy vl
     - C1 (y to gx) = C2 (x to gy) = 150 fF, NMOS pair W 3 um, L 0.75 um,
       bodies on vl
   * - ``gate_driver_p``
     - x y vb gx gy vh
     - C1 = C2 = 220 fF, PMOS pair W 5 um, L 0.25 um, bodies on vh
   * - ``bias_chain``
     - vdc v3 v2 v1 gnd vbn1 vbn2 vbn3 vbn4 vbp1 vbp2 vbp3 vbp4
     - the tap network, fed from vdc
   * - ``driven_gate_rectifier``
     - rf_p rf_n vdc gnd
     - the block

You can probe v1, v2, v3 and vdc, the stage nodes x2 to x4 and y2 to y4
(stage 1 uses rf_p and rf_n), the taps vbn1 to vbn4 and vbp1 to vbp4, and the
driver outputs gnx\ *i*, gny\ *i*, gpx\ *i* and gpy\ *i*.

Gate drivers
------------

Each driver pair was sized at ss_cold to charge its coupling capacitor after
the RF appears, with the swing ratio of equations 1 to 4 checked against the
hand model (``minrect.models.driver``, C1 at cap_bcs, the Miller-doubled gate
load). The figures come from
``python3 scripts/driver_sizing.py charge --corners C --cycles N --out DIR``
with N = 3000 at tt, 6000 at ss_cold and 1500 at ff_hot, with the stage
outputs held, the taps held by ideal sources in the scratch deck, and
``vntol=1e-4`` (see below). The charge time runs from the RF turning on to
the end of the first cycle after which every one-cycle minimum (NMOS) or
maximum (PMOS) stays within 10 % of its settled distance from its tap.

.. list-table:: Driver charge time and swing ratio
   :header-rows: 1

   * - Corner
     - NMOS driver, stage 1 / stages 2 to 4
     - PMOS driver, stage 1 / stages 2 to 4
     - Ratio simulated, NMOS / PMOS
     - Ratio of the hand model, NMOS / PMOS
   * - tt
     - 0.046 / 0.072 us
     - 0.973 / 1.918 us
     - 0.822 to 0.829 / 0.828 to 0.830
     - 0.791 / 0.813
   * - ss_cold
     - 0.576 / 1.710 us
     - not charged after 40 us
     - 0.829 to 0.831 / 0.823
     - 0.823 / 0.821
   * - ff_hot
     - 0.052 / 0.020 us
     - 0.101 / 0.160 us
     - 0.778 to 0.787 / 0.801 to 0.806
     - 0.755 / 0.800

The hand model lies 0.006 to 0.03 below the simulation, on the safe side, and
the PMOS ratio stays at 0.80 or more at every corner (finding R10). The 0.1 us
goal of finding R15 is not met at ss_cold: the NMOS driver is 6 to 17 times
slower, and the PMOS driver does not charge in 40 us. At 0.33 V of drive the
PMOS pair conducts 25 to 100 times less per um than the NMOS pair at ss_cold
(2.16 nA/um at its best length, against 135 nA/um for an NMOS of L = 1 um),
which is the case that the driven-gate paper names in Section II, where it
prefers NMOS drivers.

These sizes were tried and set aside, with the charge time at ss_cold
(stage 1 / stage 2) and the NMOS swing ratio at ss_cold and ff_hot:

.. list-table:: Driver sizes tried
   :header-rows: 1

   * - Pair, W/L in um
     - Charge time at ss_cold
     - Ratio at ss_cold
     - Ratio at ff_hot
   * - NMOS 8/1
     - 0.266 us (stage 1)
     - 0.720
     -
   * - NMOS 4/1
     - 0.417 us (stage 1)
     - 0.799
     -
   * - NMOS 8/0.75
     - 0.341 us (stage 1)
     - 0.732
     -
   * - NMOS 3/1
     - 0.503 / 1.362 us
     - 0.822
     - 0.757
   * - NMOS 4/0.5
     - 0.729 / 2.219 us
     - 0.815
     - 0.777
   * - NMOS 5/0.5
     - 0.644 / 1.970 us
     - 0.796
     -
   * - PMOS 4/0.25, 6/0.25, 4/0.35, 4/0.5
     - not charged
     -
     - 0.814, 0.792, 0.808, 0.800 (PMOS ratio)

A rough bound from the same runs says that at a swing ratio of 0.8 no C1 lets
the NMOS pair charge in less than about 0.24 us at ss_cold. Stages 2 to 4 are
about three times slower than stage 1, because Cr at cap_bcs (0.9 pF) against
about 85 fF on x\ *i* leaves only about 0.36 V of swing.

Block with ideal taps
---------------------

As a reference for the bias chain, the block was run with ideal taps at
Vos = 0.15 V (tt), 0.20 V (ss_cold) and 0.10 V (ff_hot) in a scratch deck,
at VRF 0.40 V, 5 pF and 4 uA from the DC point with ``.ic`` on the stage
outputs and the x and y nodes, with
``python3 scripts/driver_sizing.py operating --cycles 8000`` (a first pass
from a guessed state, then a second from that state).

.. list-table:: Block with ideal taps
   :header-rows: 1

   * - Corner
     - VDC
     - PCE
     - Settled from / proven at
     - Cost, one core per simulated us
   * - tt
     - 1.1644 V
     - 70.7 %
     - 2.485 / 2.727 us (dips to 0.9935 V at 0.55 us)
     - 17.9 s
   * - ss_cold
     - collapses, never settles
     -
     -
     - 15.9 s
   * - ff_hot
     - 1.1587 V
     - 52.4 %
     - 0.212 / 0.454 us
     - 18.1 s

At ss_cold the output fell below 0.90 V at 0.443 us from a 1.25 V start. With
every driver output preset 0.15 V beyond its tap (a diagnostic, never a
reference), the output settled at 0.800 V with a PCE of 56.0 % and was still
drifting upward at 8.7 us, so even charged drivers with taps at 0.20 V do not
reach 0.90 V at ss_cold with these sizes. The ideal-offset study had no loss
of swing ratio, which this block has.

At ss_cold the DC point of the block does not converge at reltol 1e-4 with
ngspice's default vntol of 1 uV, because of the PMOS driver nodes, and ngspice
then falls back to a transient operating point that drops every ``.ic``. With
``vntol=1e-4`` it converges, and at tt and ff_hot the waveforms at both
tolerances agreed to 0.36 uV. The rectifier configuration therefore runs with
``reltol=1e-4 vntol=1e-4``.

Next attempts
-------------

The driven-gate paper drives PMOS gates from NMOS drivers where it can
(Section II), with the driver's bias at VL\ *i* - Vos,p. That is possible for
stages 2 to 4, whose VL is above ground, and not for stage 1. It changes the
driver interface and the chain's taps, and it was not simulated here. The
other levers are state files that hold the drivers' charge, which finding R15
rejected because a held output hides ``bias_chain_open``, and a higher Vos at
ss_cold.
