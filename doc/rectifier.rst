Driven-gate rectifier at schematic level
========================================

This note describes the four-stage driven-gate block as it stands at
schematic level, with its gate drivers and its bias chain, and what each was
measured to do. Each figure names the command that made it. The block starts
from zero and holds its output after the power-on switch at tt and ff_hot,
and its nominal warm runs settle at every corner. It is not finished: at
ss_cold its zero-state start does not reliably hold after the switch (its
outcome changes with the simulation's time step), and most
mismatch samples there do not settle within the operating bench, so those
rows stay open in ``signoff/pending`` with the best figures below.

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
       gates on kx and ky, bodies on vl (every stage)
   * - ``gate_driver_pb``
     - x y vb gx gy vh kx ky
     - C1 = C2 = 220 fF, PMOS pair W 7 um, L 0.25 um, gates on kx and ky,
       bodies on vh (every stage)
   * - ``negative_clamp``
     - x y kx ky gnd
     - C1 (x to kx) = C2 (y to ky) = 150 fF, NMOS diodes W 10 um, L 0.13 um
       from kx and ky to gnd (x0 and y0 for the stage-1 PMOS driver)
   * - ``positive_clamp``
     - x y kx ky vh
     - C1 (x to kx) = C2 (y to ky) = 150 fF, PMOS diodes W 10 um, L 0.13 um
       from kx and ky to vh (x5 and y5 for the stage-4 NMOS driver)
   * - ``gate_driver_n``
     - x y vb gx gy vl
     - C1 = C2 = 150 fF, cross-coupled NMOS pair W 3 um, L 0.75 um, bodies on
       vl; not used by the block
   * - ``gate_driver_p``
     - x y vb gx gy vh
     - C1 = C2 = 220 fF, cross-coupled PMOS pair W 5 um, L 0.25 um, bodies on
       vh; not used by the block
   * - ``bias_chain``
     - vdc v3 v2 v1 gnd vbn1 vbn2 vbn3 vbn4 vbp1 vbp2 vbp3 vbp4
     - the tap network, fed from vdc
   * - ``driven_gate_rectifier``
     - rf_p rf_n vdc gnd
     - the block

You can probe v1, v2, v3 and vdc, the stage nodes x2 to x4 and y2 to y4
(stage 1 uses rf_p and rf_n), the clamp nodes x0, y0, x5 and y5, the taps
vbn1 to vbn4 and vbp1 to vbp4, and the driver outputs gnx\ *i*, gny\ *i*,
gpx\ *i* and gpy\ *i*.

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
stage 1's PMOS driver have no such neighbour, so the block makes one from
rf_p and rf_n. ``negative_clamp`` couples rf_p and rf_n onto x0 and y0 through
150 fF and holds the top of each near gnd with an NMOS diode, so x0 and y0
swing below ground in phase with x and y of stage 1, as x and y of a stage 0
would. ``positive_clamp`` does the same above vdc with PMOS diodes for x5 and
y5. The stage-1 PMOS driver and the stage-4 NMOS driver are then boosted
cells like the others, and no driver is cross-coupled. A cross-coupled pair
regenerates any difference between its two outputs, and at ss_cold, where
its clamps saw only the 0.33 V coupled swing, the stage-1 PMOS pair held its
two outputs apart for tens of microseconds. The diodes conduct only
sub-threshold currents at ss_cold, so from the zero state x5 and y5 lag vdc
by about 0.19 V when the output first reaches 0.90 V (Start at ss_cold,
below), while in operation they sit 0.23 V above vdc and x0 and y0 0.19 V
below gnd (``benches/states/ss_cold.toml``).

The charge times come from
``python3 scripts/driver_sizing.py charge --corners C --cycles N --cores 2-4 --jobs 1 --out DIR``
with N = 3000 at tt, 6000 at ss_cold and 1500 at ff_hot, with the stage
outputs held and ideal taps at Vos = 0.15, 0.20 and 0.10 V in the scratch deck.
A charge time runs from the RF turning on to the end of the first cycle after
which every one-cycle minimum (NMOS) or maximum (PMOS) stays within 10 % of its
settled distance from its tap. The hand model of the swing ratio
(``minrect.models.driver``, C1 at cap_bcs, the Miller-doubled gate load) is
given in brackets. The table was measured at ``vntol=1e-4`` on the cells
before the clamps, where the stage-4 NMOS and stage-1 PMOS drivers were the
cross-coupled ``gate_driver_n`` and ``gate_driver_p``, and it was not rerun
for the clamped drivers.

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

.. list-table:: make states on the netlist of this tree
   :header-rows: 1

   * - Corner
     - Zero-state start
     - Warm runs
   * - tt
     - 0.90 V at 0.972 us, 1.1859 V 2 us after the switch, 1.2038 V at
       20 us
     - settled at cycle 792, then at cycle 236 (1.2289 V, 62.78 %)
   * - ss_cold
     - 0.2812 V at 20 us, no switch
     - from estimates: not settled in 10,000 cycles, then settled at cycles
       2863, 1912, 755 and 200 (1.2056, 1.1648, 1.1565 and 1.1582 V), the
       state from the last
   * - ff_hot
     - 0.90 V at 0.197 us, 1.1625 V 2 us after the switch, 1.1906 V at
       20 us
     - settled at cycle 200 (1.1904 V, 37.52 %)

So tt and ff_hot start from zero and hold after the switch, and ``make
states`` fails at ss_cold, because there the zero-state start does not reach
0.90 V within 20 us (Start at ss_cold, below). The x and y nodes of a state
file include x0, y0, x5 and y5, the nodes of the clamps, so the warm benches
start them at their recorded level as they do the x and y nodes of the stages.

Operating figures
-----------------

The figures below come from ``signoff run signoff/rectifier.toml`` on this
tree with its state files, run on two cores on 2026-12-25 (its logs in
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
     - settled at cycle 200, 1.2285 V, 62.55 %, drift 0.009 mV, ripple
       0.44 mV
     - 30 of 30 (cycles 200 to 949)
     - 1.2049 to 1.2350 V, 53.78 to 66.86 %
     -
   * - ss_cold
     - settled at cycle 200, 1.1594 V, 77.70 %, drift 0.073 mV, ripple
       0.27 mV
     - 5 of 30 (cycles 238 to 385)
     - 1.1579 to 1.1626 V, 76.39 to 77.65 %
     - 1.0626 to 1.2206 V, moving 1.2 to 17.2 mV per 200 cycles
   * - ff_hot
     - settled at cycle 200, 1.1903 V, 37.66 %, drift 0.003 mV, ripple
       0.62 mV
     - 30 of 30 (cycles 200 to 392)
     - 1.1857 to 1.1912 V, 31.56 to 41.40 %
     -

The nominal rows ``vdc_400``, ``pce_400`` and ``settled`` are met on the
schematic in the warm bench at every corner and gate CI (from the zero-state
start at ss_cold they are not; Start at ss_cold, below), and so are the
mismatch rows at tt
(``vdc_400_mismatch``, ``pce_400_mismatch`` and ``settled_mismatch``). Every
settled run holds ``vdc_400`` and ``pce_400`` with margin, and its drift was
0.091 mV or less. What fails is the settling of mismatch samples at ss_cold,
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
     - 14.44 nA
   * - ss_cold
     - 14.58 nA
     - 0.65 nA
   * - ff_hot
     - 84.82 nA
     - 178.32 nA

The chain meets the ``bias_current`` row (100 nA at most) at every corner.
The whole block draws 178 nA at ff_hot with the RF off, against the 100 nA of
the stretch row ``standby_current``, because each stage's transistors sit
about one Vos into weak inversion (finding R1). The bench starts the DC search
of the block's stage nodes at even shares of its output with ``.nodeset``.
Without it the search failed at ss_cold, and ngspice's transient fallback
printed -5779 nA for the chain, which ``signoff`` refused by its sign. At tt
and ff_hot both give the same figures to six digits.

The quiescent bench converges at the benches' ``vntol`` of 1 uV at every
corner (see Solver tolerance below).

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
as the operating figures above, run on two cores on 2026-12-25 with the state
files of this tree.

.. list-table:: Zero-state start, VRF 0.40 V, 5 pF
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``start``: i_300, i_600, i_900
     - 4472, 6075, 5527 nA
     - no value
     - 23329, 25643, 18983 nA
   * - ``startup.switch_time``
     - 0.972 us
     - no value
     - 0.197 us
   * - ``startup.vdc_hold``
     - 1.1859 V
     - no value
     - 1.1625 V
   * - ``switch.vdc_hold``
     - 1.1859 V
     - no value
     - 1.1625 V
   * - ``startup.t90``
     - 1.397 us
     - no value
     - 0.277 us
   * - ``startup.tap_lag``
     - 181.5 mV (vbp1)
     -
     - 132.2 mV (vbp1)

At ss_cold the output reaches only 0.2812 V in the benches' 20 us, so the
start and startup benches print no value, the state file has no ``[switch]``
table, and the switch bench fails. The rows ``start_margin``,
``startup_hold`` and ``switch_hold`` are therefore open at ss_cold in
``signoff/pending``.

Solver tolerance
~~~~~~~~~~~~~~~~

Every rectifier bench runs at ``reltol=1e-4 vntol=1e-6``. The kit's
transistors are OSDI models, and ngspice's OSDI interface sets no convergence
test on device currents (``src/osdi/osdiinit.c`` of ngspice fills no
``DEVconvTest``), so a Newton step is accepted on node voltages alone. At the
``vntol=1e-4`` that the configuration used before, the error left at each time
step on the block's high-impedance nodes (driver outputs, taps, the clamp
nodes) acted like a current of about a nA, more than the clamps and the chain
carry at ss_cold. At
``vntol`` of 1e-6, 1e-7 and 1e-8 the same runs agree: the block's start
at ss_cold had 0.0647 V at 6.56 us at 1e-6 and at 1e-7, and the negative clamp
alone, driven by a 0.2 V sine, gave the same cycle means to 1 uV at 1e-6, 1e-7
and 1e-8 over 20 us. At tt and ff_hot the tolerance hardly matters: 20,000-cycle
zero-state starts of this netlist gave 1.2106 and 1.2042 V at tt and 1.1906
and 1.1906 V at ff_hot at the two tolerances, and cost 8 % more at 1e-6. The
DC step of the warm benches alone is solved at ``vntol=1e-4``
(``minrect.warm.DC_OPTIONS``), because at 1 uV the DC search from a collapsed
ss_cold state fell back to ngspice's transient operating point, and the taps
that it reads need no more. The start figures of ss_cold in earlier versions of
this note came from ``vntol=1e-4`` and do not hold. At ``vntol=1e-6`` the
outcome of that start still changes with the largest time step (Start at
ss_cold, below).

Start at ss_cold
~~~~~~~~~~~~~~~~

At ss_cold the RF swing on every clamp node is about 0.33 V against
thresholds near 0.55 V, the chain carries 6 nA at vdc = 0.90 V, and every
coupled level forms through sub-threshold currents of pA to nA. The start is
slow, and the simulation does not settle its outcome: the time at which the
output first reaches 0.90 V, and whether the output holds after the switch,
change with the largest time step and do not converge as the step shrinks.
These are zero-state starts of this netlist with the sink behind the switch,
the 70 us cases of ``make longrun`` (``doc/longrun.txt``) and the 17.5 us
cases of ``benches/longrun_steps.toml`` (``python3 -m minrect.longrun CASE
--cases-file benches/longrun_steps.toml``).

.. list-table:: Zero-state start at ss_cold against the largest step
   :header-rows: 1

   * - Largest step
     - Output first at 0.90 V
     - One-cycle mean 2 us later
     - End of the run
   * - 54 ps (the startup bench)
     - not within 20 us (0.2812 V at 20 us)
     -
     -
   * - 20 ps (``ss_cold_20ps``)
     - 22.07 us
     - 0.504 V
     - collapsed, -0.814 V at 70 us
   * - 10 ps (``ss_cold_10ps``)
     - 8.99 us
     - 1.101 V
     - 1.1423 V, 69.79 %, drift 0.031 mV at 70 us
   * - 5 ps (``ss_cold_5ps``)
     - 6.75 us
     - 1.001 V
     - 0.9822 V, 51.22 %, drift 0.275 mV at 70 us, down from 1.0922 V at
       10.9 us and still falling about 0.6 mV per us
   * - 2.5 ps (``c2p5``)
     - 10.05 us
     - 0.827 V
     - 1.1162 V, 57.80 % at 17.5 us
   * - 10 ps, mismatch sample 1 (``seed1_10ps``)
     - 9.05 us
     - 1.074 V
     - 1.1259 V, 67.50 % at 17.5 us
   * - 10 ps, mismatch sample 2 (``seed2_10ps``)
     - 8.83 us
     - 1.106 V
     - 1.1384 V, 68.26 % at 17.5 us

At 20 ps the ramp case and mismatch sample 1 dip to 0.56 and 0.55 V after
the switch and recover to about 1.01 V by 70 us, while the nominal block and
mismatch samples 2 to 4 collapse. At 10 ps the nominal block and samples 1
and 2 hold. Steps of 20 ps and more thus start late and mostly collapse, and
steps of 10 ps and less start within 6.75 to 10.05 us, but the hold 2 us
after the switch still ranges from 0.827 to 1.106 V. So the start at ss_cold
sits on an edge, where a difference as
small as one step's integration error decides whether the output holds
0.90 V after the switch, and no step gives a trajectory that a finer one
repeats. The warm operating point moves with the step as well: from
``benches/states/ss_cold.toml``, the operating bench at its 54 ps step
settles at 1.1594 V at cycle 200 and holds 1.1582 V at cycle 3,000, while
the same bench at a 10 ps and a 5 ps step (scratch runs of ``minrect.warm``
with ``STEP`` set, 3,000 cycles) rises from 1.1836 and 1.1766 V at cycle
1,000 to 1.2133 and 1.2058 V at the end, not settled, with vbn4 still moving
1.36 and 1.75 mV per 200 cycles; the PCE of the last 400 cycles is 77.12,
76.90 and 76.82 %. The ss_cold figures
of every bench are those of its own step and are not shown to be converged
(``minrect:miss:ss_cold_step``).

At the switch the start is skewed: stage 4 carries almost none of the
output, the stage-4 NMOS tap is at or below v3 and the stage-1 PMOS tap at
v1, and x5 and y5 lag vdc, because their diodes have not charged their
coupling capacitors. The block then delivers less than the 4 uA of the sink,
and the output falls until the slow nodes catch up or the block collapses.
The netlist before the clamps, with the cross-coupled stage-1 PMOS and
stage-4 NMOS drivers, is as marginal: its zero-state start at ss_cold
switched at 38.69 us and collapsed at a 54 ps step, and switched at 15.49 us
and held 1.1285 V at 70 us at a 20 ps step (``python3 -m minrect.longrun``
on its netlist, commit 33695b0).

The attempts below ran the zero-state start with the sink behind the switch
at ss_cold and ``vntol=1e-6``, 54 ps step, on scratch copies of this netlist
(``python3 -m minrect.longrun`` with ``--netlist``). Shares and Vos are the
one-cycle means over the 20 cycles before the switch, in mV, stages 1 to 4.

.. list-table:: Attempts at ss_cold, zero-state start with the switch, vntol 1e-6
   :header-rows: 1

   * - Change
     - Switch
     - vdc 2 us later
     - Shares
     - Vos,n
     - Vos,p
   * - this netlist (the clamps of x0, y0, x5 and y5 on diodes)
     - 36.33 us
     - -0.079 V, collapsed
     - 258, 329, 297, 16
     - 149, 235, 177, -6
     - -2, 200, 204, 167
   * - the far reservoir of vbn4 on v3
     - 37.97 us
     - -0.009 V, collapsed
     - 262, 330, 297, 11
     - 149, 234, 174, -20
     - 0, 202, 206, 168
   * - and the far reservoir of vbp1 on v1
     - 38.48 us
     - -0.008 V, collapsed
     - 231, 329, 307, 33
     - 149, 245, 195, -20
     - -41, 191, 201, 167
   * - x5 and y5 coupled from x4 and y4, diodes 40 um wide
     - not within 45 us (0.48 V)
     -
     -
     -
     -
   * - and both far reservoirs as above
     - not within 45 us (0.57 V)
     -
     -
     -
     -
   * - x0, y0, x5 and y5 restored by stacks of four 0.3/0.13 um switches gated
       by gny1, gnx1, gpy4 and gpx4 in place of the diodes
     - 35.05 us
     - -0.035 V, collapsed
     - 231, 325, 305, 38
     - 147, 245, 196, 13
     - -6, 190, 199, 165

None of them holds at that step. With these attempts and the step study,
``startup_hold``, ``start_margin`` and ``switch_hold`` stay unmet at ss_cold,
and from the zero-state start so do ``vdc_400``, ``pce_400`` and ``settled``:
the 20 ps and 54 ps starts collapse, and the 10 ps start, the best, holds
1.101 V after the switch and 1.1423 V and 69.79 % at 70 us, and the 5 ps
start holds 1.001 V and ends at 0.9822 V and 51.22 %, still falling, but the
2.5 ps start misses the hold (0.827 V). A start that holds needs stage 4 and the edge taps to
carry their share before the output reaches 0.90 V, with a margin that no
step of the integration can undo, which the chain cannot give within the
``bias_current`` row, and is not designed yet.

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

.. list-table:: Sensitivity bench on the schematic (signoff run signoff/rectifier.toml, 2026-12-25)
   :header-rows: 1

   * - Corner
     - Block, vdc at its three levels
     - Peer, vdc at its three levels
     - Figures
   * - tt
     - 0.335 V 0.8658 V, 0.35 V 0.9756 V, 0.365 V 1.0644 V
     - 0.45 V 0.4669 V, 0.465 V 0.8233 V, 0.48 V 1.1179 V
     - ``vrf_driven`` 0.3397 V, ``vrf_peer`` 0.4689 V, ``margin``
       129.23 mV, ``drift`` 0.093 mV
   * - ss_cold
     - 0.365 V 0.8045 V, 0.38 V not settled (0.6877 V at the end, rising
       21.5 mV per 200 cycles), 0.395 V 1.1199 V
     - 0.575 V 0.7836 V, 0.59 V 1.2457 V, 0.605 V 1.6278 V
     - ``vrf_peer`` 0.5788 V, no ``vrf_driven``, ``margin`` or ``drift``
   * - ff_hot
     - 0.315 V 0.8445 V, 0.33 V 0.9148 V, 0.345 V 0.9798 V
     - 0.37 V 0.7977 V, 0.385 V 0.9767 V, 0.40 V 1.1135 V
     - ``vrf_driven`` 0.3268 V, ``vrf_peer`` 0.3786 V, ``margin``
       51.72 mV, ``drift`` 0.007 mV

The ``sensitivity`` row (50 mV at least) is met at tt and ff_hot. At ss_cold
the block's run at 0.38 V does not settle within the 1,000 cycles from its
state file (finding R23), so the first pair that brackets 0.90 V has an
unsettled run and the bench gives no value.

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

The short list gave the following in the ``signoff run
signoff/rectifier.toml`` of this tree on 2026-12-25.

.. list-table:: Sweep bench on the schematic, 4 uA
   :header-rows: 1

   * - Corner
     - 0.30 V
     - 0.375 V
     - 0.45 V
     - Figures
   * - tt
     - -0.6995 V (the block collapses), drift 0.002 mV
     - 1.1157 V, 67.91 %
     - 1.4185 V, 49.44 %
     - ``pce_peak`` 67.91 % at 0.375 V, ``vdc_300`` -0.700 V, ``drift``
       0.004 mV
   * - ss_cold
     - void: the DC point of the state at 0.30 V fell back to ngspice's
       transient op
     -
     -
     - none, the bench fails
   * - ff_hot
     - 0.7670 V, 54.94 %
     - 1.0987 V, 42.74 %
     - 1.3608 V, 28.59 %
     - ``pce_peak`` 54.94 % at 0.30 V, ``vdc_300`` 0.767 V, ``drift``
       0.010 mV

At ss_cold the block collapses at 0.30 V as well (the state file records
-0.8128 V), and the DC point of that collapsed state does not converge, so the
bench voids its run and ``sweep_settled`` has no value there. The stretch row
``vdc_300`` (0.60 V) is met at ff_hot only, and ``pce_peak`` (40 %) at tt and
ff_hot.

``doc/sweep.txt`` holds the full sweep of both designs, made on the netlist
before the clamps at ``vntol=1e-4`` and not rerun for this one. ``make sweep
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

.. list-table:: Leakage bench on the schematic (signoff run of 2026-12-25)
   :header-rows: 1

   * - Corner
     - ``bias_node``
     - Largest driver
   * - tt
     - 0.0106 nA
     - Xdp1 (vbp1)
   * - ss_cold
     - 0.1042 nA
     - Xdp2 (vbp2)
   * - ff_hot
     - 0.0701 nA
     - Xdp1 (vbp1)

Every corner meets the stretch row ``bias_leakage`` (8 nA). In this run the
last driver to pass the 0.1 nA rule was Xdp2 at ss_cold, at cycle 532. With
the earlier cells the ss_cold figure was the level of a tail that was still
decaying when the rule took it; that was not rechecked with 6,000-cycle runs
for the clamped drivers.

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

These tables were made on the first chain and the cross-coupled drivers at
``vntol=1e-4``. On this netlist, the faults run of the same ``signoff run`` as
the operating figures gave, for ``driver_c1_cut``, 1.2023 V settled at cycle
976 at tt, 1.1106 V at the end of an unsettled run at ss_cold and 1.1731 V
settled at cycle 624 at ff_hot, and for ``vbn_short_vdc`` 0.6115, 0.2864 and
1.0493 V at the end of unsettled runs. The zero-state start was not rerun with
the faults on this netlist.

``vbn_short_vdc`` drives the warm output below 0.90 V at tt and ss_cold, and
the zero-state start at ss_cold never reaches the switch, so ``startup_hold``
and ``start_margin`` would catch it there too. ``driver_c1_cut`` moves the
output by 17 to 49 mV and fails ``vdc_400`` only through its ss_cold run, which
does not settle, so it stays a listed miss
(``minrect:miss:driver_c1_cut_uncaught``).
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

``signoff/rectifier.toml`` lists nine cells (the block, the four driver
cells and two clamp cells, of which ``gate_driver_n`` and ``gate_driver_p``
are no longer used, the chain and the peer) with ``layout = ""`` and runs the
operating, quiescent, start, startup, switch, sensitivity, sweep and leakage
benches at the three corners, with the 30 mismatch samples of the mismatch
rows at tt and of the ``*_mismatch_extremes`` rows at ss_cold and ff_hot, 93
operating runs in all, at ``reltol=1e-4 vntol=1e-6``. Until the layout
exists, ``signoff`` holds the schematic to each row as the item
ROW/schematic. The rows ``vdc_400``, ``pce_400``, ``settled`` and
``bias_current`` are met on the schematic in the warm bench, so their
pending rows cover the layout item alone and their schematic items gate CI.
``start_margin``, ``startup_hold`` and ``switch_hold`` are met at tt and
ff_hot but fail at ss_cold, and each is one item over the three corners, so
they are open under star rows. With ``vdc_400`` met, ``signoff`` simulates
the faults aimed at it, and it catches ``driver_c1_cut`` and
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
naming both cells adds the peer's nine runs, about 1.5 minutes of one core.
The ``make signoff`` of this tree on 2026-12-25, held to two cores while the
long runs filled the other six, reported the rectifier's spec check at 2946 s
and its faults at 308 s; at ss_cold each start bench now runs its full 20 us.
The ``.ci/run`` of commit 71dcd2d on a fresh clone, held to two cores
(``taskset -c 0,1``), took 40 min 0 s, with the rectifier's spec check at
1724 s and its faults at 232 s.
The verdict is SIGNOFF OPEN, with every failing item under a row of
``signoff/pending``.
