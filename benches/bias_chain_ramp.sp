* bias_chain: taps on a supply ramp from zero, with the drivers' charge as capacitors
* written by minrect.post.chain (python3 -m minrect.post.chain --write-deck); do not edit

.include corner.spi
.include bias_chain.spice
.option reltol=1e-4

Xchain vdc v3 v2 v1 0 vbn1 vbn2 vbn3 vbn4 vbp1 vbp2 vbp3 vbp4 bias_chain
Vvdc vdc 0 pwl(0 0 {tramp} 1)
Ev3 v3 0 vdc 0 0.75
Ev2 v2 0 vdc 0 0.5
Ev1 v1 0 vdc 0 0.25

* Drivers' charge on each tap
Cload_vbn1 vbn1 0 3.2e-13
Cload_vbn2 vbn2 v1 3.2e-13
Cload_vbn3 vbn3 v2 3.2e-13
Cload_vbn4 vbn4 v3 3.2e-13
Cload_vbp1 v1 vbp1 4.693e-13
Cload_vbp2 v2 vbp2 4.693e-13
Cload_vbp3 v3 vbp3 4.693e-13
Cload_vbp4 vdc vbp4 4.693e-13

.tran {tramp/400} {2*tramp} 0 {tramp/400} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata bias_chain_ramp.txt v(vdc) v(vbn1) v(vbn2) v(vbn3) v(vbn4) v(vbp1) v(vbp2) v(vbp3) v(vbp4)
.endc
.end
