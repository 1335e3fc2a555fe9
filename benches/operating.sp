* driven-gate rectifier at the operating point: VRF 0.40 V, 5 pF, 4 uA
* Starts from the DC point with .ic on the stage outputs and the x and y nodes
* only; the taps and the driver outputs come from the DC solution.

* Take the state of the corner, told apart by the kit's oxide scale of its process
* (1.04 at ss, 0.96 at ff, 1.00 at tt)
.if (sg13g2_lv_nmos_toxo > 1.02)
.include $ROOT/benches/states/operating_ss_cold.ic
.elseif (sg13g2_lv_nmos_toxo < 0.98)
.include $ROOT/benches/states/operating_ff_hot.ic
.else
.include $ROOT/benches/states/operating_tt.ic
.endif
Xdut rf_p rf_n vdc 0 driven_gate_rectifier

* Floating source; the 1 Gohm reference only gives the DC solution a path to ground
Vrf rf_p rf_n dc 0 sin(0 0.4 915meg)
Rref rf_n 0 1g
Cload vdc 0 5p
Iload vdc 0 dc 4u

.control
set wr_singlescale
set wr_vecnames
* Step at a twentieth of the RF period: against a fortieth, the output's cycle
* means moved by less than 0.1 mV and the PCE by less than 0.1 % at half the cost
tran 54p 2.5u
wrdata operating.txt v(vdc) v(rf_p,rf_n) i(vrf) v(xdut.vbn1) v(xdut.vbn2) v(xdut.vbn3) v(xdut.vbn4) v(xdut.vbp1) v(xdut.vbp2) v(xdut.vbp3) v(xdut.vbp4)
.endc
