"""Y3: B1's capacitor ratios by hand from the extracted netlist's couplings (Cw lines and MIM devices),
P and N in antiphase, against the caps deck's."""
import re, sys
path = sys.argv[1]
ca, dw = 2e-15, 0.15      # kit, typical: F/um^2, um
caps = {}                  # (a, b) sorted -> F
for line in open(path):
    w = line.split()
    if not w or line.startswith('*'):
        continue
    if w[0].startswith('Cw'):
        a, b, c = w[1], w[2], float(w[3])
    elif w[0].startswith('X') and 'cap_mim_m3_1' in line:
        a, b = w[1], w[2]
        kv = dict(re.findall(r'(\w+)=([\d.eE+-]+)', line))
        m = float(kv.get('m', 1))
        c = ca * (float(kv['w']) + dw) * (float(kv['l']) + dw) * m
    else:
        continue
    if a == b:
        continue
    k = tuple(sorted((a, b)))
    caps[k] = caps.get(k, 0.0) + c
def coup(t, d):
    return caps.get(tuple(sorted((t, d))), 0.0)
def diff(tp, tn, drive, sign):
    ip = sum(coup(tp, d) * s for d, s in drive.items())
    iN = sum(coup(tn, d) * s for d, s in drive.items())
    inph = sum(coup(tp, d) + coup(tn, d) for d in drive) / 2
    return sign * (ip - iN) / 2, inph
# run a: AP +1, AN -1; nets the p1 switches join to them
run_a = {'AP': 1, 'AN': -1, 'B1BIN': 1, 'B1BIP': -1, 'xa1_b3n': 1, 'xa1_b3p': -1}
# run y: YP +1, YN -1
run_y = {'YP': 1, 'YN': -1, 'xb1_b3n': 1, 'xb1_b3p': -1, 'A1BYP': 1, 'A1BYN': -1}
cin, cin_ip = diff('B1TP', 'B1TN', run_a, -1)
c3, c3_ip = diff('B1TP', 'B1TN', run_y, -1)
c2, c2_ip = diff('B1SP', 'B1SN', run_y, 1)
print(f"hand sum (differential): Cin {cin*1e15:.2f} fF, C3 {c3*1e15:.2f} fF, C2 {c2*1e15:.2f} fF; "
      f"Cin/C2 {cin/c2:.5f}, C3/C2 {c3/c2:.5f}")
print(f"hand sum (every coupling to a driven net added, in phase): Cin/C2 {cin_ip/c2_ip:.5f}, C3/C2 {c3_ip/c2_ip:.5f}")
for (tp, tn, run, name) in (('B1TP', 'B1TN', run_a, 'Cin'), ('B1TP', 'B1TN', run_y, 'C3'), ('B1SP', 'B1SN', run_y, 'C2')):
    terms = [(t, d, coup(t, d) * 1e15) for t in (tp, tn) for d in run if coup(t, d) > 0]
    print(name, ", ".join(f"{t}-{d} {c:.2f}" for t, d, c in terms))
