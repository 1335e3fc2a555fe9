#!/usr/bin/env python3
"""Bias chain schematic and symbol writer"""

# Writes xschem/bias_chain.sch (and a plain symbol beside it, which the block does
# not use: the block is drawn against the committed xschem/bias_chain.sym) from
# the parameter set in xschem/bias_chain.json, with the netlist of
# scripts/bias_chain_netlist.py.
# Usage: python3 scripts/bias_chain_schematic.py "$(cat xschem/bias_chain.json)" xschem/bias_chain
import sys, json, re, math
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
from bias_chain_netlist import build
PORTS = ["vdc","v3","v2","v1","gnd","vbn1","vbn2","vbn3","vbn4","vbp1","vbp2","vbp3","vbp4"]
def cmim_side(c_fF):
    # square unit: 1.5 fF/um2 * s^2 + 0.04 fF/um * 4 s = c
    a, b = 1.5, 0.16
    s = (-b + math.sqrt(b*b + 4*a*c_fF)) / (2*a)
    return round(s / 0.005) * 0.005
def fval(v):
    m = re.match(r"([0-9.]+)([fp]?)", v); x = float(m.group(1))
    return x * (1000 if m.group(2) == "p" else 1)
over = json.loads(sys.argv[1]); out = sys.argv[2]
text, P = build(over)
devs = []
for line in text.splitlines():
    w = line.split()
    if not w or w[0].startswith("."): continue
    if w[0].startswith("X"):
        d, g, s_, b, model = w[1:6]
        kv = dict(x.split("=") for x in w[6:])
        devs.append(("m", "M" + w[0][1:], (d, g, s_, b), model, kv["w"], kv["l"], kv.get("ng", "1")))
    elif w[0].startswith("C"):
        devs.append(("c", w[0], (w[1], w[2]), None, fval(w[3]), None, None))
gnd_map = lambda n: n
L = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
TITLE = over.get("_title", [])
L.append('T {bias_chain: threshold-tracking bias taps of the driven-gate rectifier} -400 -520 0 0 0.5 0.5 {}')
L.append('T {written by scripts/bias_chain_schematic.py from xschem/bias_chain.json; do not edit} -400 -545 0 0 0.2 0.2 {}')
for k, t in enumerate(TITLE):
    L.append(f'T {{{t}}} -400 {-470 + 25*k} 0 0 0.25 0.25 {{}}')
for k, p in enumerate(PORTS):
    L.append(f"C {{devices/iopin.sym}} -380 {-200 + 30*k} 0 0 {{name=p{k+1} lab={p} sim_pinnumber={k+1}}}")
lab = 0
def pin(x, y, net, right=True):
    global lab
    lab += 1
    if right:
        L.append(f"N {x} {y} {x+40} {y} {{lab={net}}}")
        L.append(f"C {{devices/lab_pin.sym}} {x+40} {y} 0 1 {{name=l{lab} sig_type=std_logic lab={net}}}")
    else:
        L.append(f"N {x-40} {y} {x} {y} {{lab={net}}}")
        L.append(f"C {{devices/lab_pin.sym}} {x-40} {y} 0 0 {{name=l{lab} sig_type=std_logic lab={net}}}")
col = 0; row = 0
for kind, name, nets, model, w, l, fingers in devs:
    x = col * 260; y = row * 200
    if kind == "m":
        d, g, s_, b = nets
        sym = "sg13_lv_nmos" if model.endswith("nmos") else "sg13_lv_pmos"
        L.append(f"C {{sg13g2_pr/{sym}.sym}} {x} {y} 0 0 {{name={name}\nl={l}\nw={w}\nng={fingers}\nm=1\nmodel={sym}\nspiceprefix=X\n}}")
        top, bot = (d, s_) if sym.endswith("nmos") else (s_, d)
        L.append(f"N {x+20} {y-30} {x+20} {y-60} {{lab={top}}}")
        L.append(f"C {{devices/lab_pin.sym}} {x+20} {y-60} 3 1 {{name=l{lab+1000} lab={top}}}"); lab += 1
        L.append(f"N {x+20} {y+30} {x+20} {y+60} {{lab={bot}}}")
        L.append(f"C {{devices/lab_pin.sym}} {x+20} {y+60} 1 1 {{name=l{lab+1000} lab={bot}}}"); lab += 1
        pin(x - 20, y, g, right=False)
        pin(x + 20, y, b, right=True)
    else:
        top, bot = nets
        s = cmim_side(w)
        L.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name}\nmodel=cap_cmim\nw={s:.3f}e-6\nl={s:.3f}e-6\nm=1\nspiceprefix=X\n}}")
        L.append(f"N {x} {y-30} {x} {y-60} {{lab={top}}}")
        L.append(f"C {{devices/lab_pin.sym}} {x} {y-60} 3 1 {{name=l{lab+1000} lab={top}}}"); lab += 1
        L.append(f"N {x} {y+30} {x} {y+60} {{lab={bot}}}")
        L.append(f"C {{devices/lab_pin.sym}} {x} {y+60} 1 1 {{name=l{lab+1000} lab={bot}}}"); lab += 1
    col += 1
    if col == 8: col = 0; row += 1
open(out + ".sch", "w").write("\n".join(L) + "\n")
# symbol: a box with the ports down both sides in port order
S = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
     'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}"]
left = PORTS[:5]; right = PORTS[5:]
h = 20 * max(len(left), len(right)) + 20
S.append(f"L 4 -100 -20 100 -20 {{}}"); S.append(f"L 4 -100 {h} 100 {h} {{}}")
S.append(f"L 4 -100 -20 -100 {h} {{}}"); S.append(f"L 4 100 -20 100 {h} {{}}")
for k, p in enumerate(PORTS):
    if p in left:
        y = 20 * left.index(p) + 10; x = -120
        S.append(f"L 7 -120 {y} -100 {y} {{}}")
        S.append(f"B 5 {x-2.5} {y-2.5} {x+2.5} {y+2.5} {{name={p} dir=inout pinnumber={k+1}}}")
        S.append(f"T {{{p}}} -95 {y-6} 0 0 0.2 0.2 {{}}")
    else:
        y = 20 * right.index(p) + 10; x = 120
        S.append(f"L 7 100 {y} 120 {y} {{}}")
        S.append(f"B 5 {x-2.5} {y-2.5} {x+2.5} {y+2.5} {{name={p} dir=inout pinnumber={k+1}}}")
        S.append(f"T {{{p}}} 95 {y-6} 0 1 0.2 0.2 {{}}")
S.append(f"T {{@symname}} -60 {h+5} 0 0 0.25 0.25 {{}}")
S.append(f"T {{@name}} -60 -40 0 0 0.25 0.25 {{}}")
open(out + ".sym", "w").write("\n".join(S) + "\n")
print(f"{len(devs)} devices")
