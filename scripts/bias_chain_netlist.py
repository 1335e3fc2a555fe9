"""Bias chain netlist with its sizes as parameters"""

# Used by scripts/bias_chain_schematic.py, which draws its lines as a schematic
DEFAULT=dict(Lf=300, gf="v1", Wd=0.15, Ld=0.13, Kd=3, Kdp=10, Ldp=0.13, Kc=1,
       Wt=0.3, Lt=4, Wb=0.15, Lb=30, Wtp=5, Ltp=1, Ftp=1, Wbp=3, Lbp=1,
       Wm=0.3, Lm=10, Wmn=0.15, Lmn=0.13, Kmn=4, Cg0="100f", Cn4="600f", Cp1="600f", Cgs="40f", Cgp="80f", Ch0="60f", Lr=60, Wrp=1.5, Wpc4=0.6, Wnc1=0.3,
       boot="vdc", Cn_own=["0"]*4, Cn_far=["0"]*4, Cp_own=["0"]*4, Cp_far=["0"]*4)
def stack(prefix, top, gate, bottom, body, typ, w, l, k):
    nd=[top]+[f"{prefix.lower()}_{j}" for j in range(1,k)]+[bottom]
    return [f"X{prefix}{j} {nd[j]} {gate} {nd[j+1]} {body} sg13_lv_{typ}mos w={w}u l={l}u" for j in range(k)]
def build(over={}):
    P=dict(DEFAULT); P.update(over)
    Kd,Kdp,Kmn,Kc=int(P['Kd']),int(P['Kdp']),int(P['Kmn']),int(P['Kc'])
    s=[".subckt bias_chain vdc v3 v2 v1 gnd vbn1 vbn2 vbn3 vbn4 vbp1 vbp2 vbp3 vbp4"]
    # reference current and NMOS replica
    s.append(f"XF g0 {P['gf']} vdc vdc sg13_lv_pmos w=0.15u l={P['Lf']}u")
    # boot="vdc" couples the replica gates to vdc, "rail" holds each to its own stage rail
    rail = P['boot'] == "rail"
    if P['Cg0']!="0": s.append(f"CG0 g0 gnd {P['Cg0']}" if rail else f"CG0 vdc g0 {P['Cg0']}")
    s+=stack("D","g0","g0","gnd","gnd","n",P['Wd'],P['Ld'],Kd)
    # copy into the PMOS replica
    s+=stack("FC","h0","g0","gnd","gnd","n",P['Wd'],P['Ld'],Kd)
    s+=stack("DP","h0","h0","vdc","vdc","p",P['Wd'],P['Ldp'],Kdp)
    if P['Ch0']!="0": s.append(f"CH0 h0 vdc {P['Ch0']}" if rail else f"CH0 h0 gnd {P['Ch0']}")
    # stage 1 NMOS tap: core follower
    s.append(f"XT1 vdc g0 vbn1 gnd sg13_lv_nmos w={P['Wt']}u l={P['Lt']}u")
    s.append(f"XR1 pm vbn1 gnd gnd sg13_lv_nmos w={P['Wb']}u l={P['Lr']}u")
    s.append(f"XB1 vbn1 vbn1 gnd gnd sg13_lv_nmos w={P['Wb']}u l={P['Lb']}u")
    s.append(f"XPM pm pm vdc vdc sg13_lv_pmos w={P['Wm']}u l={P['Lm']}u")
    # stages 2, 3 NMOS taps: local replica and follower
    for i,vl in ((2,"v1"),(3,"v2")):
        s+=stack(f"PG{i}_",f"gn{i}","h0","vdc","vdc","p",P['Wd'],P['Ldp'],Kdp*Kc)
        s+=stack(f"DN{i}_",f"gn{i}",f"gn{i}",vl,vl,"n",P['Wd'],P['Ld'],Kd*Kc)
        s.append(f"XT{i} vdc gn{i} vbn{i} {vl} sg13_lv_nmos w={P['Wt']}u l={P['Lt']}u")
        s.append(f"XB{i} vbn{i} vbn{i} {vl} {vl} sg13_lv_nmos w={P['Wb']}u l={P['Lb']}u")
        if P['Cgs']!="0": s.append(f"CGN{i} gn{i} {vl} {P['Cgs']}" if rail else f"CGN{i} vdc gn{i} {P['Cgs']}")
    # stage 4 NMOS tap: current copy
    s.append(f"XPC4 vbn4 pm vdc vdc sg13_lv_pmos w={P['Wpc4']}u l={P['Lm']}u")
    s.append(f"XB4 vbn4 vbn4 v3 v3 sg13_lv_nmos w={P['Wb']}u l={P['Lb']}u")
    if P['Cn4']!="0": s.append(f"CN4 vbn4 v3 {P['Cn4']}" if rail else f"CN4 vdc vbn4 {P['Cn4']}")
    # stage 4 PMOS tap: core follower
    s.append(f"XTP4 gnd h0 vbp4 vdc sg13_lv_pmos w={P['Wtp']}u l={P['Ltp']}u ng={int(P['Ftp'])}")
    s.append(f"XRP4 nm vbp4 vdc vdc sg13_lv_pmos w={P['Wrp']}u l={P['Lbp']}u")
    s.append(f"XBP4 vbp4 vbp4 vdc vdc sg13_lv_pmos w={P['Wbp']}u l={P['Lbp']}u")
    s+=stack("NM","nm","nm","gnd","gnd","n",P['Wmn'],P['Lmn'],Kmn)
    # stages 3, 2 PMOS taps: local replica and follower
    for i,vh in ((3,"v3"),(2,"v2")):
        s+=stack(f"NG{i}_",f"gp{i}","g0","gnd","gnd","n",P['Wd'],P['Ld'],Kd*Kc)
        s+=stack(f"DQ{i}_",f"gp{i}",f"gp{i}",vh,vh,"p",P['Wd'],P['Ldp'],Kdp*Kc)
        s.append(f"XTP{i} gnd gp{i} vbp{i} {vh} sg13_lv_pmos w={P['Wtp']}u l={P['Ltp']}u ng={int(P['Ftp'])}")
        s.append(f"XBP{i} vbp{i} vbp{i} {vh} {vh} sg13_lv_pmos w={P['Wbp']}u l={P['Lbp']}u")
        if P['Cgp']!="0": s.append(f"CGP{i} gp{i} {vh} {P['Cgp']}" if rail else f"CGP{i} gp{i} gnd {P['Cgp']}")
    # stage 1 PMOS tap: current copy
    s+=stack("NC1_","vbp1","nm","gnd","gnd","n",P['Wnc1'],P['Lmn'],Kmn)
    s.append(f"XBP1 vbp1 vbp1 v1 v1 sg13_lv_pmos w={P['Wbp']}u l={P['Lbp']}u")
    if P['Cp1']!="0": s.append(f"CP1 vbp1 v1 {P['Cp1']}" if rail else f"CP1 vbp1 gnd {P['Cp1']}")
    # reservoirs: each tap to its own stage rail and to the far rail (vdc for NMOS taps, gnd for PMOS taps)
    for i,(low,high) in enumerate((("gnd","v1"),("v1","v2"),("v2","v3"),("v3","vdc")),start=1):
        if P['Cn_own'][i-1]!="0": s.append(f"CRN{i} vbn{i} {low} {P['Cn_own'][i-1]}")
        if P['Cn_far'][i-1]!="0": s.append(f"CFN{i} vbn{i} vdc {P['Cn_far'][i-1]}")
        if P['Cp_own'][i-1]!="0": s.append(f"CRP{i} vbp{i} {high} {P['Cp_own'][i-1]}")
        if P['Cp_far'][i-1]!="0": s.append(f"CFP{i} vbp{i} gnd {P['Cp_far'][i-1]}")
    s.append(".ends")
    return "\n".join(s)+"\n", P
def gate_area(P):
    Kd,Kdp,Kmn,Kc=int(P['Kd']),int(P['Kdp']),int(P['Kmn']),int(P['Kc'])
    a=0.15*P['Lf'] + 2*Kd*P['Wd']*P['Ld'] + Kdp*P['Wd']*P['Ldp']
    a+=3*P['Wt']*P['Lt'] + 4*P['Wb']*P['Lb'] + 2*P['Wm']*P['Lm'] + 2*Kc*(Kdp*P['Wd']*P['Ldp']+Kd*P['Wd']*P['Ld'])
    a+=P['Wb']*P['Lr']+P['Wrp']*P['Lbp']
    a+=3*P['Wtp']*P['Ltp'] + 4*P['Wbp']*P['Lbp'] + 2*Kmn*P['Wmn']*P['Lmn'] + 2*Kc*(Kd*P['Wd']*P['Ld']+Kdp*P['Wd']*P['Ldp'])
    return a
