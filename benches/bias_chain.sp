* bias_chain: tap offsets and chain current with the ports held
* written by minrect.post.chain (python3 -m minrect.post.chain --write-deck); do not edit

* Kit models, temperature and the chain's netlist, all from the run folder
.include corner.spi
.include bias_chain.spice
.option reltol=1e-4

Xchain vdc v3 v2 v1 0 vbn1 vbn2 vbn3 vbn4 vbp1 vbp2 vbp3 vbp4 bias_chain
Vvdc vdc 0 dc 1
Vv3 v3 0 dc 0.75
Vv2 v2 0 dc 0.5
Vv1 v1 0 dc 0.25

.control
echo "points 3" > bias_chain_dc.txt
alter Vvdc 0.9
alter Vv3 0.675
alter Vv2 0.45
alter Vv1 0.225
op
let value = v(vdc)
echo "0 0.9 v vdc $&value" >> bias_chain_dc.txt
let value = v(v3)
echo "0 0.9 v v3 $&value" >> bias_chain_dc.txt
let value = v(v2)
echo "0 0.9 v v2 $&value" >> bias_chain_dc.txt
let value = v(v1)
echo "0 0.9 v v1 $&value" >> bias_chain_dc.txt
let value = v(vbn1)
echo "0 0.9 v vbn1 $&value" >> bias_chain_dc.txt
let value = v(vbn2)
echo "0 0.9 v vbn2 $&value" >> bias_chain_dc.txt
let value = v(vbn3)
echo "0 0.9 v vbn3 $&value" >> bias_chain_dc.txt
let value = v(vbn4)
echo "0 0.9 v vbn4 $&value" >> bias_chain_dc.txt
let value = v(vbp1)
echo "0 0.9 v vbp1 $&value" >> bias_chain_dc.txt
let value = v(vbp2)
echo "0 0.9 v vbp2 $&value" >> bias_chain_dc.txt
let value = v(vbp3)
echo "0 0.9 v vbp3 $&value" >> bias_chain_dc.txt
let value = v(vbp4)
echo "0 0.9 v vbp4 $&value" >> bias_chain_dc.txt
let value = i(Vvdc)
echo "0 0.9 i vdc $&value" >> bias_chain_dc.txt
let value = i(Vv3)
echo "0 0.9 i v3 $&value" >> bias_chain_dc.txt
let value = i(Vv2)
echo "0 0.9 i v2 $&value" >> bias_chain_dc.txt
let value = i(Vv1)
echo "0 0.9 i v1 $&value" >> bias_chain_dc.txt
alter Vvdc 1
alter Vv3 0.75
alter Vv2 0.5
alter Vv1 0.25
op
let value = v(vdc)
echo "1 1 v vdc $&value" >> bias_chain_dc.txt
let value = v(v3)
echo "1 1 v v3 $&value" >> bias_chain_dc.txt
let value = v(v2)
echo "1 1 v v2 $&value" >> bias_chain_dc.txt
let value = v(v1)
echo "1 1 v v1 $&value" >> bias_chain_dc.txt
let value = v(vbn1)
echo "1 1 v vbn1 $&value" >> bias_chain_dc.txt
let value = v(vbn2)
echo "1 1 v vbn2 $&value" >> bias_chain_dc.txt
let value = v(vbn3)
echo "1 1 v vbn3 $&value" >> bias_chain_dc.txt
let value = v(vbn4)
echo "1 1 v vbn4 $&value" >> bias_chain_dc.txt
let value = v(vbp1)
echo "1 1 v vbp1 $&value" >> bias_chain_dc.txt
let value = v(vbp2)
echo "1 1 v vbp2 $&value" >> bias_chain_dc.txt
let value = v(vbp3)
echo "1 1 v vbp3 $&value" >> bias_chain_dc.txt
let value = v(vbp4)
echo "1 1 v vbp4 $&value" >> bias_chain_dc.txt
let value = i(Vvdc)
echo "1 1 i vdc $&value" >> bias_chain_dc.txt
let value = i(Vv3)
echo "1 1 i v3 $&value" >> bias_chain_dc.txt
let value = i(Vv2)
echo "1 1 i v2 $&value" >> bias_chain_dc.txt
let value = i(Vv1)
echo "1 1 i v1 $&value" >> bias_chain_dc.txt
alter Vvdc 1.25
alter Vv3 0.9375
alter Vv2 0.625
alter Vv1 0.3125
op
let value = v(vdc)
echo "2 1.25 v vdc $&value" >> bias_chain_dc.txt
let value = v(v3)
echo "2 1.25 v v3 $&value" >> bias_chain_dc.txt
let value = v(v2)
echo "2 1.25 v v2 $&value" >> bias_chain_dc.txt
let value = v(v1)
echo "2 1.25 v v1 $&value" >> bias_chain_dc.txt
let value = v(vbn1)
echo "2 1.25 v vbn1 $&value" >> bias_chain_dc.txt
let value = v(vbn2)
echo "2 1.25 v vbn2 $&value" >> bias_chain_dc.txt
let value = v(vbn3)
echo "2 1.25 v vbn3 $&value" >> bias_chain_dc.txt
let value = v(vbn4)
echo "2 1.25 v vbn4 $&value" >> bias_chain_dc.txt
let value = v(vbp1)
echo "2 1.25 v vbp1 $&value" >> bias_chain_dc.txt
let value = v(vbp2)
echo "2 1.25 v vbp2 $&value" >> bias_chain_dc.txt
let value = v(vbp3)
echo "2 1.25 v vbp3 $&value" >> bias_chain_dc.txt
let value = v(vbp4)
echo "2 1.25 v vbp4 $&value" >> bias_chain_dc.txt
let value = i(Vvdc)
echo "2 1.25 i vdc $&value" >> bias_chain_dc.txt
let value = i(Vv3)
echo "2 1.25 i v3 $&value" >> bias_chain_dc.txt
let value = i(Vv2)
echo "2 1.25 i v2 $&value" >> bias_chain_dc.txt
let value = i(Vv1)
echo "2 1.25 i v1 $&value" >> bias_chain_dc.txt
.endc
.end
