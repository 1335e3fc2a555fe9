Driven-gate rectifier at schematic level
========================================

This note describes the four-stage driven-gate block as it stands at
schematic level, with its gate drivers and its bias chain, and what each was
measured to do. Each figure names the command that made it. The block starts
from zero and holds its output after the power-on switch at every corner, and
its nominal warm runs settle. It is not finished, because mismatch samples at
tt and ss_cold do not settle within the operating bench, so those rows stay
open in ``signoff/pending`` with the best figures below.

The block
---------

``xschem/driven_gate_rectifier.sch`` holds four stages of the four-transistor
cell of "A High-Efficiency CMOS Rectifier for Low-Power RFID Tags" (Section
II, Figure 2). Each stage has MN (10 fingers of 1 um) and MP (10 fingers of
2 um) at L = 0.13 um, an NMOS and a PMOS gate driver on the stage's own x and y
nodes, and, on stages 2 to 4, Cr = 1 pF from rf_p and rf_n. The bias chain is
fed from vdc. ``make netlists`` writes every schematic in ``xschem/`` into
``build/xschem/``, and rewrites a netlist whenever any schematic or symbol of
the folder changes.

.. list-table:: Cells
   :header-rows: 1

   * - Cell
     - Ports, in order
     - Contents
   * - ``gate_driver_nb``
     - x y vb gx gy vl kx ky
     - C1 (y to gx) = C2 (x to gy) = 150 fF, NMOS pair W 0.5 um, L 0.75 um,
       gates on kx and ky, bodies on vl (stages 1 to 3)
   * - ``gate_driver_pb``
     - x y vb gx gy vh kx ky
     - C1 = C2 = 220 fF, PMOS pair W 7 um, L 0.25 um, gates on kx and ky,
       bodies on vh (stages 2 to 4)
   * - ``gate_driver_n``
     - x y vb gx gy vl
     - C1 = C2 = 150 fF, cross-coupled NMOS pair W 3 um, L 0.75 um, bodies on
       vl (stage 4)
   * - ``gate_driver_p``
     - x y vb gx gy vh
     - C1 = C2 = 220 fF, cross-coupled PMOS pair W 5 um, L 0.25 um, bodies on
       vh (stage 1)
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

The DC point of every bench is taken with the RF off, so each driver output
starts at its tap with its coupling capacitor uncharged. The clamp pair of a
cross-coupled driver then sees only the coupled swing, about 0.165 V at first
and 0.33 V once charged, far below the 0.53 V threshold at ss_cold. The NMOS
drivers of stages 1 to 3 (``gate_driver_nb``) therefore take the gates of
their clamps from x and y of the stage above. That node is in phase with the
stage's own x node and sits about one stage voltage higher, so the clamp sees
about 0.45 V from the first cycle and little or none in the other half cycle.
The PMOS drivers of stages 2 to 4 (``gate_driver_pb``) take theirs from x and
y of the stage below (rf_p and rf_n for stage 2). Stage 4's NMOS driver and
stage 1's PMOS driver have no such neighbour and keep the cross-coupled cells.

The charge times come from
``python3 scripts/driver_sizing.py charge --corners C --cycles N --cores 2-4 --jobs 1 --out DIR``
with N = 3000 at tt, 6000 at ss_cold and 1500 at ff_hot, with the stage
outputs held and ideal taps at Vos = 0.15, 0.20 and 0.10 V in the scratch deck.
A charge time runs from the RF turning on to the end of the first cycle after
which every one-cycle minimum (NMOS) or maximum (PMOS) stays within 10 % of its
settled distance from its tap. The hand model of the swing ratio
(``minrect.models.driver``, C1 at cap_bcs, the Miller-doubled gate load) is
given in brackets.

.. list-table:: Charge time and swing ratio
   :header-rows: 1

   * - Corner
     - NMOS, stages 1 to 3 / stage 4
     - PMOS, stage 1 / stages 2 to 4
     - Ratio, boosted NMOS / PMOS
   * - tt
     - 0.019 to 0.021 / 0.071 us
     - 0.968 / 0.013 to 0.014 us
     - 0.898 (0.880) / 0.839 to 0.842 (0.818)
   * - ss_cold
     - 0.045 to 0.058 / 1.678 us
     - not charged / 0.078 to 0.092 us
     - 0.896 (0.886) / 0.839 to 0.840 (0.832)
   * - ff_hot
     - 0.015 to 0.044 / 0.022 us
     - 0.096 / 0.007 to 0.008 us
     - 0.882 (0.873) / 0.810 to 0.814 (0.804)

Because the second clamp no longer hangs on each output, the NMOS swing ratio
rises from 0.82 to about 0.90. A smaller NMOS pair gave a higher ratio and a
higher PCE at every corner tried (3/0.75, 1/0.75 and 0.5/0.75 um). The pairs
were sized when the plan still asked every driver to charge within 0.1 us at
ss_cold (finding R15): the NMOS pair is the smallest that charged well within
that time, and the PMOS pair the smallest that charged every boosted output
within it (5/0.25 um took up to 0.119 us) while the hand model keeps the ratio
at 0.80 or more at ff_hot (finding R10). The stage-1 PMOS driver cannot meet
that time, so the plan no longer asks it of any driver (finding R20). The warm
benches preset every driver output from its own tap, the zero-state start is
judged by its own benches at every corner, and the charge times above are kept
as data.

Note that the boosted clamp also conducts in part of the other half cycle at
ff_hot, where its gate sits about one stage voltage above the tap. The boosted
NMOS outputs then settle only 23 to 29 mV above their rail with a 100 mV tap,
and the boosted PMOS outputs lose about 29 mV. A longer channel made this
worse.

The cross-coupled sizes of the first design (NMOS 3/0.75 um on every stage,
PMOS 5/0.25 um) charged in 0.58 to 1.71 us (NMOS) at ss_cold, and the PMOS
drivers did not charge within 40 us.

Bias chain
----------

``xschem/bias_chain.sch`` is written by ``scripts/bias_chain_schematic.py``
from the sizes in ``xschem/bias_chain.json``. A long PMOS, MF (0.15/400 um,
gate at v1), gives a nearly corner-independent current of a few nA. It feeds
one short NMOS replica (1.2/0.13 um), so node g0 sits one short-channel Vgs
above gnd, and that Vgs follows the rectifier NMOS threshold. The tap vbn1 is
the midpoint of a follower MT (2.4/4 um, gate at g0) over a diode MB
(0.15/55 um), which puts Vos at about half of that Vgs. Stages 2 and 3 copy
the arrangement with a local replica on VL\ *i* fed by a copy of the
reference current. The PMOS taps of stages 2 to 4 are the mirror image, with
one short PMOS replica and a follower (160/1 um in 8 fingers) over a diode
(3/3 um). vbn4 and vbp1 take a mirrored current into a diode. Every short
replica and every short mirror is 1.2 um wide, eight times the least width, and
every follower eight times as wide as in the first sizing, so that the current
densities and Vos stay where they were while the threshold mismatch of those
devices falls by about the square root of eight (see Mismatch samples at
ss_cold below). The replica gates are held to
their own rails by small capacitors, so a step of vdc does not move them.

Every tap has a reservoir, one cap_cmim to the stage's own rail and one to vdc
(NMOS taps) or gnd (PMOS taps). When the RF appears, each driver draws the
charge of its coupling capacitors, 40 to 60 fC, from its tap. The reservoir
holds the sag of the tap to that charge divided by its capacitance, and the
share to the far rail lifts the tap with the rise of the output. The split
between the two rails was set on the zero-state start at ss_cold (below): the
NMOS taps of stages 2 to 4 lean on vdc, and the stage-1 PMOS tap leans on v1.

.. list-table:: Reservoirs, in pF
   :header-rows: 1

   * - Tap
     - vbn1
     - vbn2
     - vbn3
     - vbn4
     - vbp1
     - vbp2
     - vbp3
     - vbp4
   * - To the own rail
     - 1.03
     - 0.70
     - 0.40
     - 0.10
     - 0.65
     - 0.40
     - 0.565
     - 0.65
   * - To the far rail
     - 0.27
     - 0.60
     - 0.90
     - 1.30
     - 0.15
     - 0.50
     - 0.335
     - 0.25

The chain has 32 transistors and 22 cap_cmim units (9.2 pF and 6,098 um2 of
plate, of which the reservoirs are 8.8 pF, by the kit's 1.5 fF/um2 and
0.04 fF/um). The first chain had 183
transistors, 157 of them 0.15/0.13 um devices in series stacks, and the block
then cost about 130 s of one core per simulated microsecond at tt and about
720 s at ss_cold, at a 27 ps step. With one device for each replica, 0.3 us
runs of the block cost 19 to 24 s per microsecond at the bench's 54 ps step,
and the whole operating bench about 19 s per microsecond in CI (below).

The chain's Vos and current come from
``taskset -c 5-7 python3 scripts/bias_chain_corners.py`` on the netlist of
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
     - 158.8, 178.0, 170.6, 184.7 mV
     - 159.9, 153.0, 159.7, 164.5 mV
     - 34.15 nA
     - 0.045 to 0.26 V
   * - ss_cold
     - 217.5, 221.3, 215.0, 229.0 mV
     - 202.8, 204.8, 211.6, 216.4 mV
     - 14.58 nA
     - about 0.19 V and up
   * - ff_hot
     - 115.6, 153.5, 145.4, 148.0 mV
     - 125.1, 109.2, 114.7, 119.0 mV
     - 84.82 nA
     - 0.09 to 0.165 V

Over vdc = 0.9 to 1.25 V every Vos stays inside the study's window at tt
(145.8 to 206.6 mV) and ss_cold (192.0 to 255.0 mV). At ff_hot the range is
104.1 to 173.5 mV, so vos_n2 leaves the window above vdc = 1.15 V (173.5 mV at
1.25 V). The upper edge of that window comes from the PCE, which stays well
above its row at ff_hot (below). The chain current stays at 147.5 nA or less
over the range, 84.82 nA at the 1.00 V of the ``bias_current`` row. With the
first, minimum-width replicas the Vos at ff_hot ran from 92.2 to 155.0 mV and
the chain drew 51.81 nA at 1.00 V; the wider followers draw the rest.

On a supply ramp with even shares (the same command, with the reservoirs of
the zero-state start), the taps reach the following shares of their DC values
when vdc first reaches 0.90 V. The followers carry only 0.1 to 0.4 nA at
ss_cold, so there the reservoirs set the taps. The command exits 1 because
vos_p1 is short at every corner and five more taps at ss_cold, against the
20 % of finding R13. That rule was written for the ramp, and the zero-state
start below is the case that the rows judge.

.. list-table:: Taps at vdc = 0.90 V on a ramp, share of the DC value
   :header-rows: 1

   * - Corner
     - vbn1 to vbn4
     - vbp1 to vbp4
   * - tt (1.35 us)
     - 97, 146, 152, 97 %
     - 18, 105, 102, 98 %
   * - ss_cold (90 us)
     - 68, 113, 116, 78 %
     - 13, 75, 73, 71 %
   * - ff_hot (0.36 us)
     - 128, 164, 173, 118 %
     - 23, 142, 137, 132 %

The reservoirs lower the sag but lengthen the recovery. After the drivers
have drawn their charge, a tap returns at the few nA of its follower, which is
a tail of tens of microseconds. Taps then end 20 to 40 mV below their DC values
and rise by 0.2 to 0.9 mV per 200 cycles, so the settle rule can take a run as
settled before its taps have recovered (``minrect:miss:slow_tap_tail``). A chain
with the reservoirs to the own rails alone settled sooner (2.66 us at tt, 1.74
us at ff_hot), but then no tap was up on a ramp at any corner.

.. list-table:: Reservoir variants tried, operating bench of 4 us from the state files
   :header-rows: 1

   * - Variant
     - tt settled at
     - ff_hot settled at
     - Taps at 0.90 V on a ramp
   * - First chain, no reservoir
     - not within 4 us (vdc 0.954 V)
     - not within 4 us
     - some taps short at every corner
   * - One-device chain, no reservoir
     - not within 4 us (vbn2 Vos down to -20 mV)
     - not within 4 us
     - not run
   * - 1 pF to the own rail (first chain)
     - 2.81 us, 1.1838 V, 64.4 %
     - 2.52 us, 1.1608 V, 42.5 %
     - 0 to 1 %
   * - 1 pF to the far rail (first chain)
     - 3.06 us
     - not within 4 us
     - tt 78 to 105 %
   * - 1.3 / 0.7 pF to the own rail (one-device chain)
     - 2.66 us, 1.1591 V, 70.5 %
     - 1.74 us, 1.1698 V, 52.4 %
     - 0 to 3 %
   * - Split reservoirs (committed)
     - 3.64 us, 1.1690 V, 67.8 %
     - 2.53 us, 1.1644 V, 52.0 %
     - tt 86 to 104 %, ss_cold 67 to 72 %

These runs used the cross-coupled drivers and a 27 ps step.

Operating and quiescent benches
-------------------------------

The operating bench starts warm, as a real tag does after its start. It is the
command ``python3 -m minrect.warm``, which writes and runs two decks in the
run folder, each including the header and the netlist that ``signoff`` gives
it, so that both draw the same mismatch sample. The first deck solves the DC
point with ``.ic`` on the stage outputs and the x and y nodes from
``benches/states/CORNER.toml`` and reads the eight taps there. The second runs
1,000 RF cycles with ``.ic`` on the same nodes, on every tap at the value that
the first deck solved and on every driver output at its tap plus its recorded
offset. A single deck could not serve, because an ``.ic`` line holds its node
in every analysis, and a driver output held at 0.30 V moved the stage-1 NMOS
tap from 0.166 to 0.271 V at tt through its boosted clamp. The taps therefore
never come from a state file, so a broken chain still shows in the first
step. With the ``bias_chain_open`` patch the taps of the first step move by
138, 139 and 72 mV at tt, ss_cold and ff_hot (``tests/test_chain_open.py``).
That step runs at a gmin of 1e-15 S, because at ss_cold the chain carries a
fraction of a nA and with the default 1 pA/V on every junction the DC search
of the open chain fell back to the transient op. The sound chain's taps are
the same to nine digits at either gmin.

The step is 54 ps, a twentieth of the RF period. Against a fortieth, the 54 ps
step moved the output's cycle means by less than 0.1 mV and the PCE by less
than 0.1 % (1 us runs of the block with ideal taps: tt 60.15 against 60.14 %,
ff_hot 52.76 against 52.69 %) at half the cost. The figures are taken from the
first cycle from which the one-cycle means of vdc and of every tap stay within
1 mV across every window of 200 cycles to the end of the run, so that the flat
bottom of a dip that later recovers is never taken as settled. The bench
prints that cycle as ``settled_cycle``.

State files
-----------

``make states`` (``python3 -m minrect.record``) writes the state files. For
each corner it runs the zero-state start with the 4 uA sink behind the
latching switch at 0.90 V for 20 us, then the warm bench from the end of that
start for 4,000 cycles, and reruns it until a run settles within 250 cycles
of its own start (six runs at most). It keeps the state of the run that
settled soonest, and exits 1 naming any corner where the output does not hold
2 us after the switch or where no run settles that quickly. It also records
the labelled nets at the moment the output first reached 0.90 V, for the
switch bench.

A rerun normally starts from the end of the run before. At ss_cold that
overshoots. Each run restarts every tap at its DC value for the recorded
stage outputs, while in operation the taps sit up to about 100 mV away from
it, and they return at the fraction of a nA that the followers carry. A run
from a high output then ends low and the next from there ends high, further
away each time (1.1488 to 1.2059 V, then 1.2059 to 1.0980 V, in the first
``make states`` of the new chain). A rerun therefore starts on the line
through the last two runs where end equals start, never less than 0.15 of
the way from a run's start to its end.

.. list-table:: make states on the netlist of the chain with replicas eight times the least width
   :header-rows: 1

   * - Corner
     - Zero-state start
     - Warm runs
   * - tt
     - 0.90 V at 0.822 us, 1.1784 V 2 us after the switch, 1.2021 V at
       20 us
     - settled at cycle 784, then at cycle 207 (1.2212 V, 64.06 %)
   * - ss_cold
     - 0.90 V at 7.057 us, 1.0370 V 2 us after the switch, 1.1691 V at
       20 us
     - settled at cycles 2203, 2410, 1439, 398 and 3732 (1.1051, 1.1811,
       1.1566, 1.1478 and 1.1632 V), then not in 4,000 cycles, the state
       from the run that settled at cycle 398
   * - ff_hot
     - 0.90 V at 0.198 us, 1.1569 V 2 us after the switch, 1.1836 V at
       20 us
     - settled at cycle 217 (1.1823 V, 38.42 %)

So every corner now starts from zero and holds after the switch, and
``make states`` fails at ss_cold only because no warm run there settles
within 250 cycles (finding R23).

Operating figures
-----------------

The figures below come from ``signoff run signoff/rectifier.toml`` on the
tree of the commit that widened the chain's replicas, with its state files, run
on three cores on 2026-12-24 (its logs in
``build/signoff/rectifier/spec/operating/``), with the 30 mismatch samples at
each corner. "Settled" counts the runs that settled within the 1,000 cycles and
so printed figures.

.. list-table:: Warm operating bench, VRF 0.40 V, 5 pF, 4 uA, 1,000 cycles
   :header-rows: 1

   * - Corner
     - Nominal
     - Mismatch samples settled
     - VDC and PCE of the settled samples
     - vdc at the end of the unsettled runs
   * - tt
     - settled at cycle 200, 1.2208 V, 63.80 %, drift 0.007 mV, ripple
       0.40 mV
     - 30 of 30 (cycles 200 to 722)
     - 1.2074 to 1.2280 V, 59.34 to 66.67 %
     -
   * - ss_cold
     - settled at cycle 689, 1.1464 V, 72.83 %, drift 0.070 mV, ripple
       0.38 mV
     - 5 of 30 (cycles 544 to 970)
     - 1.1355 to 1.1491 V, 72.09 to 74.63 %
     - 1.1003 to 1.1802 V, moving 1.0 to 8.3 mV per 200 cycles
   * - ff_hot
     - settled at cycle 200, 1.1821 V, 38.42 %, drift 0.003 mV, ripple
       0.57 mV
     - 30 of 30 (cycles 200 to 303)
     - 1.1792 to 1.1828 V, 35.33 to 40.89 %
     -

With the first, minimum-width replicas (``.ci/run`` of commit fd84b4f) 23 of
30 samples settled at tt, 6 of 30 at ss_cold, where the unsettled ones ended at
0.9891 to 1.2300 V and moved by up to 33 mV per 200 cycles, and 30 of 30 at
ff_hot. The wider replicas lowered the PCE at ff_hot from 43.46 to 38.42 %,
because the NMOS Vos there rose by 11 to 27 mV.

The nominal rows ``vdc_400``, ``pce_400`` and ``settled`` are met on the
schematic at every corner and gate CI, and so are the mismatch rows at tt
(``vdc_400_mismatch``, ``pce_400_mismatch`` and ``settled_mismatch``). Every
settled run holds ``vdc_400`` and ``pce_400`` with margin, and its drift was
0.070 mV or less. What fails is the settling of mismatch samples at ss_cold,
so the ``_mismatch_extremes`` rows stay open (finding R23). The next section
gives the cause, the attempts and what was changed.

Mismatch samples at ss_cold
---------------------------

In a settled nominal run at ss_cold every tap sits within 10 mV of the value
that the first step solves, so the taps themselves are not what moves. What
moves a mismatch sample is its output. Each sample starts from the nominal
state of its corner, with the taps that its own chain gives there, and its
output then walks towards its own operating point. On the way the taps follow
the output through their reservoirs, not through the chain. A reservoir to the
far rail moves its tap by the share of that capacitance, while the chain's DC
solution moves it much less.

.. list-table:: Motion of each tap per volt of vdc at ss_cold, all stage nodes scaled
   :header-rows: 1

   * - Tap
     - vbn1
     - vbn2
     - vbn3
     - vbn4
     - vbp1
     - vbp2
     - vbp3
     - vbp4
   * - DC solution of the chain
     - 0.05
     - 0.35
     - 0.58
     - 0.86
     - 0.22
     - 0.47
     - 0.71
     - 0.95
   * - Reservoirs alone
     - 0.21
     - 0.61
     - 0.85
     - 0.98
     - 0.23
     - 0.23
     - 0.48
     - 0.72

So a falling output lowers every Vos with it, which lowers the output further.
The chain would restore the taps, but its followers carry about 1 nA into
reservoirs of about 1 pF, a time constant of tens of microseconds. In sample 20
of the landed chain (signoff run of 2026-12-24) the output fell from 1.179 V
to 0.989 V in the 1,000 cycles, every Vos fell by 23 to 56 mV with it, and a
run of 5,000 cycles of the same sample ended at 0.522 V, still falling by
16 mV per 200 cycles. That sample loses its operating point, so it would fail
``vdc_400_mismatch_extremes`` even in a longer run.

The block's own mismatch is not the cause. With the chain replaced by ideal
taps at the nominal Vos of ss_cold, each referred to its own rail, samples 20,
26, 13 and 17 settled at cycles 886 to 962 at 1.157 to 1.163 V. The chain's
mismatch is. The 30 samples of the first step gave a spread (one sigma) of 13
to 21 mV on seven taps and 39 mV on vbp1, because every replica and every
mirror was a 0.15/0.13 um device.

The attempts below were run with scratch copies of the netlist at ss_cold. Each
ran the nominal warm bench for 3,000 cycles from the committed state file,
took its end as the state, and then ran eight samples for 1,000 cycles from
it. The drift is the largest move of the output or a tap over the last 200
cycles, for the worst samples. The zero-state start is the startup bench at
ss_cold.

.. list-table:: Attempts on the settling of mismatch samples at ss_cold
   :header-rows: 1

   * - Change to the chain
     - Spread of the taps, 30 samples
     - Worst samples at cycle 1,000
     - Zero-state start at ss_cold
   * - none (landed chain)
     - 13 to 39 mV
     - sample 20 -33.3, 26 -33.3, 13 -18.5 mV (signoff run of 2026-12-24, from
       the committed state)
     - 1.0187 V 2 us after the switch
   * - far reservoirs cut to the share that matches the chain's DC motion
       (NMOS 0.05, 0.09, 0.125, 0.42, PMOS 0.21, 0.10, 0.066, 0.05 of each
       tap's total)
     - unchanged
     - sample 20 -9.4, 26 -9.2, 13 -5.8 mV; samples 17 and 1 settled
     - never reaches 0.90 V
   * - every reservoir halved
     - unchanged
     - sample 20 -33.3, 26 -34.4 mV
     - 0.681 V 2 us after the switch
   * - replicas and mirrors 0.6/0.13 um, followers four times as wide (PMOS in
       4 fingers)
     - 3 to 19 mV
     - sample 20 -6.3, 17 +4.3, 1 +3.1 mV; sample 2 settled
     - not run
   * - replicas and mirrors 1.2/0.13 um, followers eight times as wide (PMOS in
       8 fingers), committed
     - 2 to 13 mV
     - sample 20 -2.0, 13 +3.9 (vbn4), 17 +3.8 mV; sample 4 settled
     - 1.037 V 2 us after the switch

The matched reservoirs remove most of the drag but take away the lift that the
start needs, and halving the reservoirs makes the chain faster without
changing the share that drags the taps. Wider replicas cut the distance that a
sample has to walk, so the committed chain takes them. The PMOS followers must
be split into fingers: a single finger of 80 or 160 um moved the PMOS taps by
50 to 80 mV in the kit's model, against about 13 mV in fingers of 20 um. The
committed chain draws 84.82 nA at ff_hot against the 100 nA of ``bias_current``,
so it cannot be made wider again.

The wider replicas shorten the walk but do not remove the drag. Sample 20 of
the committed chain, run for 5,000 cycles from the committed ss_cold state
(``python3 -m minrect.warm --corner ss_cold --cycles 5000`` with the header
and netlist of its signoff run), ended at 0.9725 V, still falling by 5.9 mV
per 200 cycles, so it too may lose its operating point in a longer run.

In those scratch runs the nominal state itself had not settled (its own output
and vbn4 still moved 2.4 to 2.8 mV per 200 cycles at cycle 3,000), so the
samples' figures above are not those of the bench. The bench's figures with the
state files of ``make states`` are in the table of operating figures above.

The quiescent bench (``benches/quiescent.sp``) gives the chain current of the
``bias_current`` row and the RF-off current of the whole block, the stretch
row ``standby_current``.

.. list-table:: Quiescent bench, from the run of the operating figures above
   :header-rows: 1

   * - Corner
     - chain_current
     - block_current
   * - tt
     - 34.15 nA
     - 14.30 nA
   * - ss_cold
     - 14.58 nA
     - 0.59 nA
   * - ff_hot
     - 84.82 nA
     - 178.18 nA

The chain meets the ``bias_current`` row (100 nA at most) at every corner.
The whole block draws 178 nA at ff_hot with the RF off (151 nA with the first,
minimum-width replicas), against the 100 nA of
the stretch row ``standby_current``, because each stage's transistors sit
about one Vos into weak inversion (finding R1). The bench starts the DC search
of the block's stage nodes at even shares of its output with ``.nodeset``.
Without it the search failed at ss_cold, and ngspice's transient fallback
printed -5779 nA for the chain, which ``signoff`` refused by its sign. At tt
and ff_hot both give the same figures to six digits.

At ss_cold the DC point of the block does not converge at reltol 1e-4 with
ngspice's default vntol of 1 uV, and ngspice then falls back to a transient
operating point that drops every ``.ic``. With ``vntol=1e-4`` it converges,
and at tt and ff_hot the waveforms at both tolerances agreed to 0.36 uV. The
rectifier configuration therefore runs with ``reltol=1e-4 vntol=1e-4``.

Zero-state start
----------------

A tag starts with every node at zero. The start, startup and switch benches
judge that start at every corner, and ``python3 -m minrect.startup BENCH``
runs each of them as a ``command`` bench of ``signoff/rectifier.toml``. They
share ``benches/startup.sp``, which holds the block, the floating source of
0.40 V, the 5 pF output capacitor and the 4 uA sink behind a latching
power-on switch. The switch and the sink are bench elements. The latch closes
when vdc first passes 0.90 V, and once its node has left zero it completes by
itself, so a crossing at the peak of the ripple closes it fully. The latch of
the first ``make states`` closed only in part on such a crossing (to 0.40 of
the sink at ss_cold), which gave its ss_cold start a hold of 0.7108 V instead
of 0.0985 V.

.. list-table:: Benches of the zero-state start
   :header-rows: 1

   * - Bench
     - Run
     - Figures
   * - ``start``
     - zero state, sink off, until vdc first reaches 0.90 V and 50 cycles
       more, 18,300 cycles at most
     - ``i_300``, ``i_600``, ``i_900`` (nA), 5 pF times the least-squares
       slope of the one-cycle means over the 100 cycles centred on each
       crossing, and ``margin``, the least of them
   * - ``startup``
     - zero state, sink behind the latch, until the one-cycle means reach
       90 % of the output in the corner's state file and 2 us have passed
       since the switch, 18,300 cycles at most (ngspice ``stop when`` and
       ``resume``)
     - ``switch_time`` and ``t90`` (us), ``vdc_hold`` (the one-cycle mean
       that begins 2 us after the switch), and at the switch ``share_i``,
       ``vos_n_i``, ``vos_p_i`` and ``tap_lag`` (mV)
   * - ``switch``
     - from every labelled net of the state file's ``[switch]`` table, the
       source in phase with the recorded time, the sink on, 2 us
     - ``vdc_hold``

``tap_lag`` is the largest shortfall of a tap's Vos at the switch below its
Vos at the warm bench's DC step, and the bench names the tap. ``t90`` is
printed only when the output holds 0.90 V at switch plus 2 us and its last
one-cycle mean is still at or above the 90 % level.

The figures below come from the same ``signoff run signoff/rectifier.toml``
as the operating figures above, on the chain with replicas eight times the
least width, whose state files come from the ``make states`` above. The first
chain gave, in the ``.ci/run`` of commit fd84b4f, switch times of 0.811, 7.009
and 0.195 us, a hold of 1.0187 V at ss_cold and ``t90`` of 9.552 us there.

.. list-table:: Zero-state start, VRF 0.40 V, 5 pF
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``start``: i_300, i_600, i_900
     - 5049, 7692, 8079 nA
     - 1073, 1839, 2216 nA
     - 23284, 25150, 18469 nA
   * - ``startup.switch_time``
     - 0.822 us
     - 7.057 us
     - 0.198 us
   * - ``startup.vdc_hold``
     - 1.1784 V
     - 1.0370 V
     - 1.1569 V
   * - ``switch.vdc_hold``
     - 1.1784 V
     - 1.0356 V
     - 1.1569 V
   * - ``startup.t90``
     - 1.078 us
     - 9.083 us
     - 0.276 us
   * - ``startup.tap_lag``
     - 200.0 mV (vbp1)
     - 163.8 mV (vbn4)
     - 135.9 mV (vbp1)

The switch bench agrees with the startup bench to 1.4 mV or better at every
corner. On the netlist before the change below they gave 1.223144 V against
1.223144 V at tt and 0.098497 V against 0.098496 V at ss_cold.

Note that the start at ss_cold is sensitive to the solver. On the earlier
netlist, tightening reltol from 1e-4 to 5e-5 moved the switch from 10.69 to
12.22 us, and adding a 0 V source in series with the load moved the tt
crossings by about 0.6 %. The ss_cold ``t90`` of 9.08 us, which now meets the
10 us of the stretch row ``startup_90``, carries that uncertainty.

Design of the start at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_cold the chain carries 6 nA at vdc = 0.90 V, so during a start of a few
microseconds its followers cannot move the taps. The reservoirs do, as
capacitive dividers between a tap's own rail and its far rail. A divider
gives each tap a Vos that is a fixed share of the voltage between those
rails. For the stage-4 NMOS tap that is a share of stage 4's own share of
the output, and for the stage-1 PMOS tap a share of stage 1's, because no
passive network can put vbn4 above vdc or vbp1 below gnd. The first chain
coupled vbp1 to gnd alone, so the stage-1 PMOS Vos took almost all of stage
1's share (324 mV at the switch, against 261 mV in the warm state held at
0.90 V). Stage 1 then carried the largest share, stage 4 the least, and the
stage-4 NMOS Vos was capped at 23 mV by that share.

The attempts below were run with a scratch deck of the zero-state start with
the latch and the sink (the same elements as ``benches/startup.sp``), one
sample a cycle, on scratch copies of the netlist, at ss_cold. Shares and Vos
are the values of the sampled point at the switch, in mV, stages 1 to 4.
"Far" and "own" are the reservoirs to the far rail and the own rail, in pF.

.. list-table:: Attempts at ss_cold, zero-state start with the switch
   :header-rows: 1

   * - Change
     - Switch
     - vdc 2 us later
     - Shares
     - Vos,n
     - Vos,p
   * - none (first chain)
     - 10.72 us
     - 0.098 V
     - 353, 266, 212, 69
     - 172, 126, 98, 23
     - 324, 252, 251, 209
   * - vbn4 fed from a node pumped above vdc by a PMOS pair on x4 and y4
       (1 um, 100 fF), with its far reservoir on that node
     - not within 20 us
     -
     - stage 4 negative
     - vbn4 below v3
     -
   * - vbp1: far 0.50, own 0.30
     - 8.46 us
     - 0.279 V
     - 348, 255, 186, 111
     - 176, 131, 108, 55
     - 231, 257, 247, 209
   * - and vbn2, vbn3: far 0.60 and 0.90, own 0.70 and 0.40
     - 8.40 us
     - 0.301 V
     - 346, 302, 167, 85
     - 177, 231, 161, 35
     - 230, 269, 257, 209
   * - and vbn4: far 1.30, own 0.10
     - 8.36 us
     - 0.270 V
     - 345, 298, 155, 102
     - 177, 232, 164, 60
     - 230, 268, 253, 209
   * - and vbp1: far 0.35, own 0.45
     - 7.34 us
     - 0.618 V
     - 334, 276, 181, 109
     - 179, 240, 187, 65
     - 193, 265, 252, 206
   * - and vbp4: far 0.50, own 0.40
     - 7.37 us
     - 0.572 V
     - 334, 277, 182, 108
     - 179, 240, 187, 63
     - 204, 265, 252, 419
   * - vbp1: far 0.25, own 0.55 (NMOS taps as above)
     - 7.05 us
     - 0.899 V
     - 327, 265, 196, 112
     - 180, 245, 200, 67
     - 165, 261, 251, 205
   * - and the clamps of the stage-3 and stage-4 PMOS drivers from two
       stages below
     - 6.69 us
     - 0.979 V
     - 320, 225, 232, 123
     - 182, 249, 232, 73
     - 160, 239, 225, 200
   * - vbp1: far 0.15, own 0.65 (committed)
     - 6.99 us
     - 1.014 V
     - 318, 259, 205, 119
     - 182, 250, 210, 73
     - 133, 256, 249, 205
   * - vbp1: far 0.10, own 0.70
     - 6.99 us
     - 1.028 V
     - 311, 256, 207, 126
     - 183, 253, 217, 79
     - 118, 253, 247, 205

The committed chain leans the stage-1 PMOS tap on v1 and the NMOS taps of
stages 2 to 4 on vdc. Stage 1 then takes a smaller share, the start reaches
0.90 V in 7 us instead of 10.7 us, and the block holds. The PMOS clamps from
two stages below helped less than the reservoirs and were left out, because
at ff_hot a clamp gate one stage further down overdrives the clamp in the
other half cycle. A smaller stage-1 PMOS far reservoir still gained a little
(0.10 pF), so 0.15 pF is not the optimum, but the hold was already above
0.90 V and the change was kept small. At tt and ff_hot the committed chain
started with the switch at 0.81 and 0.20 us and held 1.178 and 1.156 V.

The stage-4 NMOS tap is still capped by stage 4's share (73 mV at the switch
against 183 mV in the warm state, 79 mV with the wider replicas below), and
the stage-1 PMOS tap now lags at tt and ff_hot, where it sits above v1 at the
switch (``tap_lag`` 200 and 116 mV, 200 and 136 mV with the wider replicas)
because its reservoir is mostly on v1. Neither stops the hold. After the
switch at ss_cold the output first dips to 0.878 V, 0.35 us after the switch,
as the NMOS taps follow vdc down through their far reservoirs, and then
recovers to 1.17 V by 20 us. The dip is 22 mV below the switch level, so the
row's 2 us delay is what lets this block pass.

Block with ideal taps
---------------------

As a reference for the chain, the block was run with ideal taps at
Vos = 0.15 V (tt), 0.20 V (ss_cold) and 0.10 V (ff_hot) in a scratch deck
that started from the DC point with every coupling capacitor uncharged,
with ``python3 scripts/driver_sizing.py operating --cycles 8000`` (a first
pass from a guessed state, then a second from that state), 27 ps step.

.. list-table:: Block with ideal taps
   :header-rows: 1

   * - Drivers
     - tt
     - ss_cold
     - ff_hot
   * - Cross-coupled, first design
     - 1.1644 V, 70.7 %, settled from 2.485 us
     - collapses
     - 1.1587 V, 52.4 %, settled from 0.212 us
   * - Boosted (committed)
     - 1.1749 V, 69.6 %, settled from 1.279 us
     - collapses to 0.453 V, 0.653 V at 8.74 us
     - 1.1544 V, 48.2 %, settled from 0.567 us

With the taps at the Vos that the chain gives (``--vos-n 0.17 --vos-p 0.197``
at tt, ``0.118 / 0.133`` at ff_hot) the boosted block gave 1.2099 V and
62.8 % at tt and 1.1683 V and 43.0 % at ff_hot.

ss_cold
-------

These attempts date from the operating bench that started from the DC point
with every coupling capacitor uncharged, which a real tag never meets (finding
R20). From that start the block did not reach 0.90 V at ss_cold with any
driver tried, even with ideal taps. The warm operating bench above holds the
block at ss_cold without any of these changes. The three attempts, each with
its best figure, are kept because the stage-1 PMOS driver still does not
charge on its own there, which matters for the zero-state start.

1. Cross-coupled drivers sized at ss_cold (NMOS 3/0.75 um, PMOS 5/0.25 um).
   The NMOS drivers charged in 0.58 to 1.71 us and the PMOS drivers not in
   40 us. With ideal taps the output fell below 0.90 V at 0.443 us from a
   1.25 V start. With every driver output preset 0.15 V beyond its tap (a
   diagnostic), it settled at 0.800 V and 56.0 %.
2. Boosted drivers on every stage that has a neighbour. Six of the eight
   drivers then charge within 0.1 us, but with ideal taps the output still
   collapses to 0.453 V, and is back at only 0.653 V after 8.74 us. The DC
   point leaves the stage-1 PMOS driver outputs about 0.1 V above their tap,
   so MP1 has about 0.2 V of drive, v1 falls, and the output goes down at about
   0.65 V/us from the first cycles. Presetting only those two outputs (a
   diagnostic) gave a dip to 0.738 V, and presetting the stage-4 NMOS outputs
   as well a dip to 0.917 V, so the stage-1 PMOS driver comes first and the
   stage-4 NMOS driver second.
3. Other drives for the stage-1 PMOS gates (scratch decks, ideal taps):
   the plain four-transistor gate connection, forward body bias, each body on
   its gate (also with a wider pair), clamps gated from rf_p and rf_n, both of
   those together, and a tap at gnd. The output fell to between 0.19 and 0.45
   V in each, and with the bodies on the gates it recovered to 1.017 V only
   after 17.5 us. The tap at gnd also gave only 23.2 % PCE at ff_hot.

The arrangement that worked needs a tap the chain cannot give. It drives the
stage-1 PMOS gates from an NMOS driver (``gate_driver_nb`` with its clamp gates
on rf_p and rf_n) at VB = -Vos,p, as Section II of the driven-gate paper
describes for NMOS-only drivers. With an ideal -0.25 V source and the taps at
the chain's ss_cold Vos (0.23 and 0.25 V), the block settled at 1.1772 V and
74.2 % at ss_cold, but only after 5.5 us and a dip to 0.874 V. When the
stage-4 NMOS pair also had each body on its gate (one isolated p-well for each
transistor), it never fell below 1.064 V. At tt and ff_hot that arrangement
gave 1.1746 V and 66.9 %, and 1.1485 V and 44.4 %. A real version needs a tap
below gnd (-0.10 V at ff_hot, -0.15 V at tt, -0.20 to -0.25 V at ss_cold),
fed by a negative generator from the RF that charges within about 0.1 us from
the DC point, and an isolated p-well for that NMOS pair. Neither was designed.
``python3 scripts/driver_sizing.py operating --variant stage1-nmos-driver stage4-dtmos``
writes these scratch netlists.

The peer
--------

``xschem/four_transistor_rectifier.sch`` is the conventional four-stage
rectifier that the block is judged against. It holds exactly the block's
rectifier transistors (MN 10 fingers of 1 um, MP 10 fingers of 2 um, L = 0.13 um,
the same instance names, wells and rails) and its Cr = 1 pF on stages 2 to 4,
with each gate cross-connected to the other node of its stage, as in the
four-transistor cell. It has no gate driver and no bias chain, and its ports
are those of the block in the same order. ``scripts/peer_schematic.py`` writes
the schematic, and ``tests/test_peer.py`` holds it to the block device by
device. It is a cell of ``signoff/rectifier.toml`` with no layout yet.

Warm runs away from the operating point
---------------------------------------

The sensitivity and sweep benches run the warm bench at other RF levels, and
the sensitivity bench runs the peer as well. ``benches/operating.sp`` now holds
only the source and the load, and ``python3 -m minrect.warm`` adds the design
under test as ``Xdut`` and the level as the parameter ``vrf``. The peer has no
taps, so its runs have no first step, and the second holds ``.ic`` on the stage
outputs and the x and y nodes alone.

Each run starts from a state file of its own design, corner and level.
``benches/points.toml`` lists the levels, and ``make states`` records a file
for each of them beside the block's operating state
(``benches/states/CORNER-DESIGN-MV.toml``, for example ``tt-peer-465.toml``).
The block walks out from its operating state at 0.40 V, one level after the
other, so that each level starts from the end of its neighbour. The peer
starts at its highest level from even shares of 0.90 V and walks down. At
each level the warm runs of 4,000 cycles repeat, as for the operating state,
until one settles within 250 cycles of its own start, six runs at most.

Sensitivity bench
-----------------

``python3 -m minrect.sensitivity`` runs each design warm at the three levels
that ``benches/points.toml`` gives for the corner, each from its own state
file, for 1,000 cycles with the operating bench's settle rule. The crossing of
a design is interpolated on the straight line between the first pair of
neighbouring levels whose outputs lie below and at or above 0.90 V, both
settled. Levels that do not bracket 0.90 V, or a bracket with an unsettled
run, give no value. The bench prints ``vrf_driven`` and ``vrf_peer`` (V),
``margin``, the peer's crossing less the block's (mV), and ``drift``, the
largest drift of the six runs (mV), which has no value when a run did not
settle. The bench names both cells in ``signoff/rectifier.toml``, because a
command bench receives in ``$SIGNOFF_NETLIST`` only the cells that it names:
with the block alone every run of the peer failed on an unknown subcircuit
(``.ci/run`` of commit 4d5afe5).

.. list-table:: Sensitivity bench on the schematic (signoff sim signoff/rectifier.toml sensitivity --schematic, 2026-12-25)
   :header-rows: 1

   * - Corner
     - Block, vdc at its three levels
     - Peer, vdc at its three levels
     - Figures
   * - tt
     - 0.335 V not settled (0.8421 V at the end, vbn4 rising 2.05 mV per
       200 cycles), 0.35 V 0.9621 V, 0.365 V 1.0528 V
     - 0.45 V 0.4658 V, 0.465 V 0.8227 V, 0.48 V 1.1175 V
     - ``vrf_peer`` 0.4689 V, no ``vrf_driven``, ``margin`` or ``drift``
   * - ss_cold
     - 0.365 V not settled (0.1855 V, rising 9.7 mV per 200 cycles),
       0.38 V not settled (0.8882 V, falling 31 mV), 0.395 V 1.0884 V
     - 0.575 V 0.7836 V, 0.59 V 1.2456 V, 0.605 V 1.6278 V
     - ``vrf_peer`` 0.5788 V, no ``vrf_driven``, ``margin`` or ``drift``
   * - ff_hot
     - 0.315 V 0.8303 V, 0.33 V 0.9029 V, 0.345 V 0.9695 V
     - 0.37 V 0.7977 V, 0.385 V 0.9767 V, 0.40 V 1.1135 V
     - ``vrf_driven`` 0.3294 V, ``vrf_peer`` 0.3786 V, ``margin``
       49.18 mV, ``drift`` 0.013 mV

The ``sensitivity`` row (50 mV at least) misses at ff_hot by 0.8 mV. A
quadratic through the three levels of each design gives 48.7 mV, so a finer
set of levels would not change the verdict. The ideal-offset study found
55 to 64 mV at ff_hot for a Vos of 0.10 to 0.15 V. The chain now gives 116 to
154 mV of NMOS Vos at ff_hot, and the block needs 0.329 V where the study's
block needed 0.315 V, while the peer's crossing (0.379 V) matches the study's.
No design change was tried on this row in this session. At tt and ss_cold the
block near its crossing does not settle within the 1,000 cycles from its state
file, because ``make states`` found no state there that settles within 250
cycles (finding R23, at the lower levels as at 0.40 V). If the tt run at
0.335 V had settled at its last value, the margin there would be about 127 mV.

Sweep bench
-----------

``python3 -m minrect.sweep`` runs the block warm with the 4 uA load at the
short list of ``benches/points.toml`` (0.30, 0.375 and 0.45 V), each from its
own state file. It prints one line for each level (``vdc``, ``pce`` and
``drift``, or that the run did not settle), then ``pce_peak`` and ``vrf_peak``
over the settled levels, ``vdc_300`` from the level at exactly 0.30 V (the
bench fails without it) and ``drift``, the largest of any level, with no value
when a level did not settle.

``make sweep`` (``python3 -m minrect.sweep --full``) runs both designs over
the full list from 0.25 to 0.70 V in steps of 25 mV, outside CI, and writes
``doc/sweep.txt``. Each level starts from the end of its neighbour: the block
walks up and down from its operating state at 0.40 V, and the peer walks down
from 0.70 V, where it starts from even shares of 0.90 V. A level runs 2,000
cycles and reruns from its own end, three runs at most, until a run settles.
Set ``SWEEP_CORES`` to spread the six walks over cores.

The short list in CI gave the following (``.ci/run`` of commit 4d5afe5, held to
two cores).

.. list-table:: Sweep bench on the schematic, 4 uA
   :header-rows: 1

   * - Corner
     - 0.30 V
     - 0.375 V
     - 0.45 V
     - Figures
   * - tt
     - -0.7001 V (the block collapses), drift 0.002 mV
     - 1.1058 V, 68.52 %
     - 1.4129 V, 50.73 %
     - ``pce_peak`` 68.52 % at 0.375 V, ``vdc_300`` -0.700 V, ``drift``
       0.006 mV
   * - ss_cold
     - void: the DC point of the state at 0.30 V fell back to ngspice's
       transient op
     -
     -
     - none, the bench fails
   * - ff_hot
     - 0.7491 V, 54.85 %
     - 1.0901 V, 43.59 %
     - 1.3523 V, 29.07 %
     - ``pce_peak`` 54.85 % at 0.30 V, ``vdc_300`` 0.749 V, ``drift``
       0.026 mV

At ss_cold the block collapses at 0.30 V as well (the state file records
-0.8128 V), and the DC point of that collapsed state does not converge, so the
bench voids its run and ``sweep_settled`` has no value there. The stretch row
``vdc_300`` (0.60 V) is met at ff_hot only, and ``pce_peak`` (40 %) at tt and
ff_hot.

``doc/sweep.txt`` holds the full sweep of both designs. ``make sweep
SWEEP_CORES=0-2`` ran the walks on 2026-12-24 and 2026-12-25. The walk of the
block at ss_cold stopped on a void run at 0.30 V, so it was rerun with
``python3 -m minrect.sweep --walk ss_cold --design driven_gate_rectifier``
after the walks learned to carry on past a void run, and the table was then
written with ``python3 -m minrect.sweep --full --keep-walks``, which keeps
each walk's own results. The block's highest PCE in the full sweep is 67.34 %
at 0.375 V at tt, 62.85 % at 0.425 V at ss_cold (the levels from 0.35 to
0.40 V did not settle within three runs of 2,000 cycles there) and 54.47 % at
0.30 V at ff_hot. Below its crossing the peer cannot supply the 4 uA, and the
bench's ideal sink pulls its output to -5 to -6 V, which a real load would not
do.

Note that the settle rule watches the output and the taps but not the driver
outputs. In the walks of ``make states`` at 0.45 V and tt, three runs ended
at 1.4096, 1.4129 and 1.4129 V with a PCE of 42.21, 50.36 and 50.73 %,
because the coupling capacitors were still charging after the first run had
passed the rule. A figure from a run that starts near its own state, as every
CI run does, is not affected, but a PCE from a run started far from its state
can read low.

Leakage bench
-------------

``python3 -m minrect.leakage`` places each of the block's eight driver
instances on its own in one deck, with its x and y (and, for a boosted cell,
kx and ky) driven by bench sources that reproduce its stage's nodes at the
operating point, its rail held at the stage's DC level, and its bias node on a
DC source at the tap of the warm bench's first step. The x and y sources are
sines at the state file's DC level, with the amplitude and phase fitted to a
recorded warm run of 60 cycles that the bench runs first, and the stage
transistors whose gates hang on the driver outputs are copied onto the same
sources as gate loads. A driver's figure is the one-cycle mean of the current
drawn from its bias node (positive when drawn from the node), taken over 20
cycles once it moves less than 0.1 nA across 200 cycles. The run is 3,000
cycles at 80 steps a cycle, and ``bias_node`` is the largest magnitude of the
eight. Against a resistor of known value on one bias node in a second deck
the bench's measurement agreed to five digits (``tests/test_leakage.py``).

.. list-table:: Leakage bench on the schematic (``.ci/run`` of commit 4d5afe5)
   :header-rows: 1

   * - Corner
     - ``bias_node``
     - Largest driver
   * - tt
     - 0.1063 nA
     - Xdp1 (vbp1)
   * - ss_cold
     - 0.4545 nA
     - Xdp4 (vbp4)
   * - ff_hot
     - 0.0841 nA
     - Xdp1 (vbp1)

Every corner meets the stretch row ``bias_leakage`` (8 nA). Note that at
ss_cold the stage-3 and stage-4 PMOS drivers are still decaying over about
1,300 cycles when the 0.1 nA rule takes them as settled, and in runs of 6,000
cycles they fell to about 0.02 nA, so the ss_cold figure is the level of a slow
tail, not a steady leakage. The run takes about 130 s of one core at each
corner.

Planted faults at schematic level
---------------------------------

The three faults of the rectifier are planted in the schematics until the
layout exists, as patches in ``tests/faults/`` that ``signoff`` applies to a
copy of the project before ``make netlists``. The ``driver_c1_cut`` patch
gives Xdn2 a copy of ``gate_driver_nb`` of its own (``gate_driver_nb_c1cut``)
and cuts only its C1, because ``gate_driver_nb`` serves the NMOS drivers of
stages 1 to 3 (finding R25). Each fault was run at every corner on a clone of
the tree at commit e197c83 with the patch applied and netlisted by the make
rule, with the warm operating bench of 1,000 cycles from the committed state
files (``python3 -m minrect.warm --corner C --netlist COPY --header HEADER``,
the header from ``minrect.spice.corner_header``, ss_cold from the state file
of commit 14f7a6d) and with the scratch deck of the zero-state start and the
switch that the attempts above used (4 us at tt and ff_hot, 12 us at
ss_cold). A warm run that does not settle prints no value, so its row fails,
and the table gives its output at the end.

.. list-table:: Effect of each fault on the warm operating bench
   :header-rows: 1

   * - Fault
     - What the patch does
     - tt
     - ss_cold
     - ff_hot
   * - none
     -
     - 1.2152 V, settled at cycle 200
     - 1.1693 V, settled at cycle 808
     - 1.1772 V, settled at cycle 200
   * - ``driver_c1_cut``
     - C1 of the stage-2 NMOS driver alone at 2 fF
     - not settled, 1.1857 V at the end, falling 1.4 mV per 200 cycles
     - not settled, 1.1204 V at the end
     - 1.1551 V, settled at cycle 768
   * - ``vbn_short_vdc``
     - vbn1 shorted to gnd by a rsil strip of about 6 ohm
     - not settled, 0.7662 V at the end, falling 67 mV per 200 cycles
     - not settled, 0.5393 V at the end
     - not settled, 1.0358 V at the end
   * - ``bias_chain_open``
     - the strap from MF to g0 opened
     - not settled, 0.7196 V at the end, falling 97 mV per 200 cycles
     - void: the DC search of the transient fell back to the transient op
     - not settled, 1.0396 V at the end

.. list-table:: Effect of each fault on the zero-state start with the switch
   :header-rows: 1

   * - Fault
     - tt
     - ss_cold
     - ff_hot
   * - none
     - 0.90 V at 0.81 us, 1.178 V 2 us later
     - 0.90 V at 6.99 us, 1.014 V 2 us later
     - 0.90 V at 0.20 us, 1.156 V 2 us later
   * - ``driver_c1_cut``
     - 0.86 us, 1.153 V
     - 6.63 us, 0.957 V
     - 0.25 us, 1.131 V
   * - ``vbn_short_vdc``
     - 0.86 us, 1.069 V
     - never reaches 0.90 V (0.122 V at 12 us)
     - 0.21 us, 1.109 V
   * - ``bias_chain_open``
     - 0.82 us, 1.178 V
     - 7.03 us, 0.943 V
     - 0.20 us, 1.156 V

These tables were made on the first chain. On the chain with replicas eight
times the least width, the faults run of the same ``signoff run`` as the
operating figures gave, for ``driver_c1_cut``, 1.1937 V at the end of an
unsettled run at tt, 1.0979 V unsettled at ss_cold and 1.1641 V settled at
cycle 636 at ff_hot, and for ``vbn_short_vdc`` 0.6656, 0.2973 and 1.0293 V at
the end of unsettled runs. The zero-state start was not rerun with the faults
on that chain.

``vbn_short_vdc`` drives the warm output below 0.90 V at tt and ss_cold, and
the zero-state start at ss_cold never reaches the switch, so ``startup_hold``
and ``start_margin`` would catch it there too. ``driver_c1_cut`` moves the
output by 18 to 49 mV and fails ``vdc_400`` only through the runs that do not
settle, so it stays a listed miss (``minrect:miss:driver_c1_cut_uncaught``).
``bias_chain_open`` hardly changes the zero-state start, because the
reservoirs, not the chain, move the taps during a start of a few
microseconds, but it moves the taps of the warm bench's first step by 72 to
139 mV (``tests/test_chain_open.py``), and the warm output falls at tt and
ff_hot. It is aimed at the ``sensitivity`` row. On the chain with replicas
eight times the least width, the sensitivity bench on a patched copy
(``tests/faults/bias_chain_open.patch`` applied to a clone, ``make netlists``,
then ``python3 -m minrect.sensitivity`` at each corner with the block's and
the peer's netlists in one file) gave no settled run of the block at any
level and any corner (at tt its output fell by about 90 mV per 200 cycles),
so ``vrf_driven`` and ``margin`` have no value and the row fails, while the
peer's runs were those of the sound design (``vrf_peer`` 0.4689 V at tt).
``signoff`` simulates a fault only once its target row passes without it, so
``rectifier:faults:bias_chain_open`` stays pending while ``sensitivity`` is
open.

Sign-off configuration
----------------------

``signoff/rectifier.toml`` lists the seven cells (the block, its five cells
and the peer) with ``layout = ""`` and runs the operating, quiescent, start,
startup, switch, sensitivity, sweep and leakage benches at the three corners, with the 30 mismatch samples of the mismatch rows at tt and of the
``*_mismatch_extremes`` rows at ss_cold and ff_hot, 93 operating runs in all.
Until the layout exists, ``signoff`` holds the schematic to each row as the
item ROW/schematic. The rows ``vdc_400``, ``pce_400``, ``settled``,
``start_margin``, ``startup_hold``, ``switch_hold`` and ``bias_current`` are
met on the schematic, so their pending rows now cover the layout item alone
and their schematic items gate CI. With ``vdc_400`` met, ``signoff`` now
simulates the faults aimed at it, and it catches ``driver_c1_cut`` and
``vbn_short_vdc``.

With no layout, ``signoff`` judges no cell in drc and lvs and reports the
locked pending rows ``rectifier:drc:*`` and ``rectifier:lvs:*`` as rows under
which nothing fails, which it refuses. Both rows were therefore dropped. The
first layout of the rectifier must then be DRC- and LVS-clean when it is
added to the configuration, because only ``tool:`` rows may be added to the
pending list.

The ``.ci/run`` of commit af20ef2 (the widened chain), held to two cores
(``taskset -c 6,7``) while other runs shared the remaining cores, took 36 min
4 s, with the rectifier's spec check at 1454 s and its faults at 81 s. The
``.ci/run`` of commit 4d5afe5, which added the peer and the sensitivity, sweep
and leakage benches, took 42 min 31 s on the same two cores (the rectifier's spec check 1744 s, its faults 268 s). In that run the
sensitivity bench failed on the peer, which the bench's netlist did not hold;
naming both cells adds the peer's nine runs, about 1.5 minutes of one core. The verdict is SIGNOFF OPEN, with every failing item under
a row of ``signoff/pending``.
