* driven-gate rectifier at the operating point: VRF 0.40 V, 5 pF, 4 uA
* The circuit of both steps of the warm operating bench. python3 -m minrect.warm
* adds the header, the netlist, the .ic lines and the analysis of each step.
Xdut rf_p rf_n vdc 0 driven_gate_rectifier

* Floating source; the 1 Gohm reference only gives the DC solution a path to ground
Vrf rf_p rf_n dc 0 sin(0 0.4 915meg)
Rref rf_n 0 1g
Cload vdc 0 5p
Iload vdc 0 dc 4u
