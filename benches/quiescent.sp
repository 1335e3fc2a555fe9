* bias chain and block currents with the RF off
* chain_current: the power that the bias_chain cell draws with vdc at 1.00 V and its
* stage-node ports at 0.75, 0.50 and 0.25 V, divided by 1.00 V, in nA.
* block_current: the current that the whole block draws from its output held at
* 1.00 V with the RF source at zero, in nA.

Xchain cvdc cv3 cv2 cv1 0 cbn1 cbn2 cbn3 cbn4 cbp1 cbp2 cbp3 cbp4 bias_chain
Vc4 cvdc 0 dc 1.0
Vc3 cv3 0 dc 0.75
Vc2 cv2 0 dc 0.5
Vc1 cv1 0 dc 0.25

Xblock brf_p brf_n bvdc 0 driven_gate_rectifier

* Start the DC search of the block's stage nodes at even shares of its output.
* With the RF off they hang on off transistors, and at ss_cold the search failed
* without this and fell back to a transient that printed nonsense for both figures.
.nodeset v(xblock.v1)=0.25 v(xblock.v2)=0.5 v(xblock.v3)=0.75 v(brf_p)=0.125 v(brf_n)=0.125
.nodeset v(xblock.x2)=0.375 v(xblock.y2)=0.375 v(xblock.x3)=0.625 v(xblock.y3)=0.625
.nodeset v(xblock.x4)=0.875 v(xblock.y4)=0.875
Vb bvdc 0 dc 1.0
Vrf brf_p brf_n dc 0
Rref brf_n 0 1g

.control
op
let chain_current = -(1.0 * i(vc4) + 0.75 * i(vc3) + 0.5 * i(vc2) + 0.25 * i(vc1)) / 1.0 * 1e9
let block_current = -i(vb) * 1e9
print chain_current
print block_current
.endc
