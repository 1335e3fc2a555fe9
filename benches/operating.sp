* rectifier at an RF level: VRF {vrf}, 5 pF, 4 uA
* The source and load of both steps of the warm benches. python3 -m minrect.warm
* adds the design under test as Xdut, the parameter vrf, the header, the netlist,
* the .ic lines and the analysis of each step.

* Floating source; the 1 Gohm reference only gives the DC solution a path to ground
Vrf rf_p rf_n dc 0 sin(0 {vrf} 915meg)
Rref rf_n 0 1g
Cload vdc 0 5p
Iload vdc 0 dc 4u
