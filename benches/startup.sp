* driven-gate rectifier from a start: VRF 0.40 V, 5 pF, 4 uA sink behind a latching switch
* The circuit of the start, startup and switch benches. python3 -m minrect.startup
* and python3 -m minrect.record add the header, the netlist, the parameters phase
* (degrees), sink (A) and level (V), any
* .ic lines and the control block of each bench.
Xdut rf_p rf_n vdc 0 driven_gate_rectifier

* Floating source; the 1 Gohm reference only gives the DC solution a path to ground
Vrf rf_p rf_n dc 0 sin(0 0.4 915meg 0 0 {phase})
Rref rf_n 0 1g
Cload vdc 0 5p

* Power-on switch: the node on charges to 1 once vdc passes the level, and nothing discharges it.
* Once on has left zero it charges on by itself, because a crossing at a ripple peak
* would otherwise leave the switch part closed.
Con on 0 1p
Ron on 0 1e12
Bon 0 on i = 10m * (1 - v(on)) * u(u(v(vdc) - {level}) + u(v(on) - 0.05) - 0.5)
Bsink vdc 0 i = {sink} * v(on)
