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

Bias chain
----------

``xschem/bias_chain.sch`` is written by ``scripts/bias_chain_schematic.py``
from the sizes in ``xschem/bias_chain.json``. A long PMOS, MF (0.15/400 um,
gate at v1, in strong inversion), gives a nearly corner-independent current of
2.6 to 4.1 nA. It feeds a stack of three short NMOS replicas (0.15/0.13 um), so
node g0 sits one short-channel Vgs above gnd, and that Vgs follows the
rectifier NMOS threshold in full. The tap vbn1 is the midpoint of a follower MT
(0.3/8 um, gate at g0) over a diode MB (0.15/40 um), which puts Vos at about
half of that Vgs. Stages 2 and 3 copy the arrangement, with a local replica
stack on VL\ *i* fed by a copy of the reference current. The PMOS taps of
stages 2 to 4 are the mirror image, with a stack of 14 short PMOS replicas and
a follower (8/1 um) over a diode (3/2 um). vbn4 and vbp1 sit within 10 to
25 mV of their rails at ss_cold and 0.9 V, which leaves no room for a follower,
so they take a mirrored current into a diode with 600 fF to vdc or gnd.
Bootstrap capacitors on the replica gates let them follow a supply ramp.

.. list-table:: Bias chain
   :header-rows: 1

   * - Item
     - Value
   * - Transistors
     - 183, of which 157 are 0.15/0.13 um stack devices
   * - Total gate area
     - 166 um2
   * - cap_cmim
     - 8 units, 1.6 pF at cap_typ, 1,058 um2 of plate

The chain's Vos and current come from
``taskset -c 2-7 python3 scripts/bias_chain_corners.py`` on the netlist of
``make netlists``, with the ports held at vdc = 0.9, 1.0 and 1.25 V and v3,
v2, v1 at 3/4, 1/2 and 1/4 of it. The current is the power that the cell draws
divided by vdc, which at 1.00 V is the ``bias_current`` row.

.. list-table:: Vos of every tap and the chain current at vdc = 1.00 V
   :header-rows: 1

   * - Corner
     - Vos,n of stages 1 to 4
     - Vos,p of stages 1 to 4
     - Chain current
     - Window of the study
   * - tt
     - 170.2, 170.9, 169.1, 185.3 mV
     - 193.7, 197.5, 198.7, 200.4 mV
     - 22.91 nA
     - 0.045 to 0.26 V
   * - ss_cold
     - 233.9, 233.3, 229.2, 235.4 mV
     - 238.8, 242.5, 261.9, 263.1 mV
     - 9.46 nA
     - about 0.19 V and up
   * - ff_hot
     - 114.1, 116.6, 114.8, 127.9 mV
     - 133.2, 131.8, 132.6, 134.7 mV
     - 56.00 nA
     - 0.09 to 0.165 V

Over vdc = 0.9 to 1.25 V every Vos stays inside the study's window at its
corner (tt 160.8 to 214.2 mV, ss_cold 215.7 to 276.7 mV, ff_hot 106.7 to
147.6 mV), and the chain current stays at 82 nA or less. Vos moves by about
0.6 of the threshold shift, against the aim of one half, and sits at 0.17 to
0.20 V at tt, above the 0.15 V aim.

The taps are not all up in time (finding R13). On a supply ramp, with each
tap loaded by the drivers' charge, some taps are below 80 % of their DC value
when vdc first reaches 0.90 V: vbn3 (65 %) and vbp1 and vbp2 (69 and 45 %) at
tt, vbn4, vbp1 and vbp2 (64, 55 and 53 %) at ss_cold, and vbn1, vbn3 and vbp2
(43, 61 and 77 %) at ff_hot. The chain cannot supply the drivers' first charge
either: supplying 50 fC within 0.1 us would need about 500 nA. After a start
the taps overshoot, by up to 190 % at ff_hot, and decay at only 10 to
20 mV/us.

These chains were tried before it, with what each gave:

.. list-table:: Bias chains tried
   :header-rows: 1

   * - Chain
     - Result
   * - A long PMOS source (gate at gnd, L 100 um) into a long NMOS diode per
       tap
     - 247 nA at tt, Vos 0.26 to 0.33 V (tt), 0.36 to 0.43 V (ss_cold),
       0.16 to 0.23 V (ff_hot)
   * - The same with the source's gate at v1 or v2
     - Vos rose by 65 to 90 mV from vdc 0.9 to 1.25 V
   * - A current-mode core with constant-current copies to every tap
     - 49 nA and a good DC point, but a block start dragged the NMOS taps of
       stages 2 to 4 to about -0.2 V, and tt stalled at 0.45 V
   * - That core with 300 to 600 fF between taps and to the rails
     - the taps overshot to 0.35 V and were still 0.31 V 1.5 us later
   * - Followers with 300 fF from each tap to its own rail
     - vbn3 at 56 % of its value when vdc reached 0.9 V at tt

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

Sign-off configuration
----------------------

There is no ``signoff/rectifier.toml`` yet. A trial configuration with the
four cells at ``layout = ""`` and the two benches ended SIGNOFF FAIL before any
simulation, because ``signoff`` reports the locked pending rows
``rectifier:drc:*``, ``rectifier:lvs:*`` and the three ``rectifier:faults:*``
rows as stale when no layout and no planted fault exist ("nothing fails under
the pending row ...: remove the row"). Those rows leave ``signoff/pending``
only as they pass, so the configuration waits for the planted faults of the
rectifier and a first layout, or for that conflict to be settled. The benches
``operating`` and ``quiescent`` are ready for it, and the configuration will
need ``[spice] options = "reltol=1e-4 vntol=1e-4"``.

A first run of the two benches on the whole block with the real chain was made
with ``signoff sim`` on a trial configuration (``reltol=1e-4 vntol=1e-4``),
and its nominal decks were rerun alone with ngspice when the mismatch samples
would not fit the session. The quiescent bench gave a chain current of
22.91 nA at tt and 56.00 nA at ff_hot, and a block current (the stretch row
``standby_current``, 100 nA at most) of 36.0 nA at tt and 228.2 nA at
ff_hot. At ss_cold its DC point printed no value. The operating bench, 2 us
from the estimated state files, did not settle at tt or at ff_hot, so it
printed no value there, and the ss_cold run had not finished when this note
was written.
