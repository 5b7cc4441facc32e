"""Feedback divider schematic"""
import os
import sys

FET = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
       'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
       'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

# sizes (um)
S = dict(
    # TSPC flop
    p_in=1.0, p_ck1=1.0, n_in=0.5,        # stage 1
    p_pre=0.84, n_ev=1.0, n_ck2=1.0,      # stage 2
    p_out=1.0, n_out=1.0, n_ck3=1.0,      # stage 3
    # logic
    buf_n=1.0, buf_p=2.0,
    g_n=0.84, g_p=1.0,
    # clock buffer
    ckin_n=1.5, ckin_p=3.0, ckdrv_n=4.0, ckdrv_p=8.0,
    # fb buffer
    fb1_n=1.0, fb1_p=2.0, fb2_n=3.0, fb2_p=6.0,
)

groups = []  # (title, [devices])
cur = None


def group(title):
    global cur
    cur = []
    groups.append((title, cur))


count = [0]


def fet(kind, d, g, s, w, note, l=0.15):
    count[0] += 1
    nf = 2 if w >= 3 else 1
    cur.append(dict(kind=kind, name=f"M{count[0]}", d=d, g=g, s=s,
                    b='vdd' if kind == 'p' else 'vss', w=w, l=l, nf=nf, note=note))


def cap(a, w, note):
    count[0] += 1
    cur.append(dict(kind='c', name=f"C{count[0]}", a=a, w=w, note=note))


def inv(a, y, wn, wp, note_n='', note_p=''):
    fet('p', y, a, 'vdd', wp, note_p or '2:1 for equal edges')
    fet('n', y, a, 'vss', wn, note_n or 'logic inverter')


def nand(ins, y, tag, wn, wp):
    nodes = [y] + [f"{tag}_s{i}" for i in range(1, len(ins))] + ['vss']
    for i, a in enumerate(ins):
        fet('n', nodes[i], a, nodes[i + 1], wn, f"stack of {len(ins)}, wider")
    for a in ins:
        fet('p', y, a, 'vdd', wp, 'one device pulls up')


def nor(ins, y, tag, wn, wp):
    nodes = ['vdd'] + [f"{tag}_s{i}" for i in range(1, len(ins))] + [y]
    for i, a in enumerate(ins):
        fet('p', nodes[i + 1], a, nodes[i], wp, f"stack of {len(ins)}, wider")
    for a in ins:
        fet('n', y, a, 'vss', wn, 'one device pulls down')


def aoi22(a1, a2, b1, b2, y, tag):
    # late input (b2) next to the output
    fet('n', y, a1, f"{tag}_na", S['g_n'], 'stack of 2')
    fet('n', f"{tag}_na", a2, 'vss', S['g_n'], 'stack of 2')
    fet('n', y, b2, f"{tag}_nb", S['g_n'], 'late input at output')
    fet('n', f"{tag}_nb", b1, 'vss', S['g_n'], 'stack of 2')
    fet('p', f"{tag}_p", a1, 'vdd', 2 * S['g_p'], 'stack of 2, twice width')
    fet('p', f"{tag}_p", a2, 'vdd', 2 * S['g_p'], 'stack of 2, twice width')
    fet('p', y, b1, f"{tag}_p", 2 * S['g_p'], 'stack of 2, twice width')
    fet('p', y, b2, f"{tag}_p", 2 * S['g_p'], 'late input at output')


# positive-edge TSPC flop, q is the inverse of d after the edge
def tspc(d, q, tag):
    x, y = f"{tag}_x", f"{tag}_y"
    fet('p', f"{tag}_n1", d, 'vdd', S['p_in'], 'p stack sets setup')
    fet('p', x, 'ck', f"{tag}_n1", S['p_ck1'], 'p stack sets setup')
    fet('n', x, d, 'vss', S['n_in'], 'single n, half of p')
    fet('p', y, 'ck', 'vdd', S['p_pre'], 'precharges in half a cycle')
    fet('n', y, x, f"{tag}_n2", S['n_ev'], 'evaluate before stage 3')
    fet('n', f"{tag}_n2", 'ck', 'vss', S['n_ck2'], 'evaluate before stage 3')
    fet('p', q, y, 'vdd', S['p_out'], 'drives one inverter')
    fet('n', q, 'ck', f"{tag}_n3", S['n_ck3'], 'isolates q while ck is low')
    fet('n', f"{tag}_n3", y, 'vss', S['n_out'], 'drives one inverter')


# Clock buffer
group('Clock buffer')
inv('clk', 'ckb', S['ckin_n'], S['ckin_p'], 'light load on clkfb', 'light load on clkfb')
inv('ckb', 'ck', S['ckdrv_n'], S['ckdrv_p'], 'drives six flops, 50 fF', 'drives six flops, 50 fF')
cap('ck', 2.5, 'ck spine wire, 40 um')

# Count bits: stage 3 holds q, inverters give static qb and qs
for i in range(4):
    group(f'Count bit {i}')
    tspc(f'db{i}', f'q{i}', f'f{i}')
    inv(f'q{i}', f'qb{i}', S['buf_n'], S['buf_p'], 'fan-out up to five', 'fan-out up to five')
    inv(f'qb{i}', f'qs{i}', S['buf_n'], S['buf_p'], 'fan-out of four', 'fan-out of four')
    if i > 0:
        # decrement: q xor borrow
        zb, z = ('qs0', 'qb0') if i == 1 else (f'z{i}b', f'z{i}')
        aoi22(f'qs{i}', z, f'qb{i}', zb, f'dec{i}', f'x{i}')
    dec = 'qb0' if i == 0 else f'dec{i}'
    aoi22('lds', f'nload{i}', 'ldb', dec, f'db{i}', f'm{i}')

# Borrow into bits 2 and 3, both polarities
group('Borrow')
nor(['qs1', 'qs0'], 'z2', 'z2', S['g_n'], 2 * S['g_p'])
nand(['qb1', 'qb0'], 'z2b', 'z2b', 2 * S['g_n'], S['g_p'])
nor(['qs2', 'qs1', 'qs0'], 'z3', 'z3', S['g_n'], 2 * S['g_p'])
nand(['qb2', 'qb1', 'qb0'], 'z3b', 'z3b', 2 * S['g_n'], S['g_p'])

# Terminal count: ld is high in the cycle where the count is 0
group('Terminal count')
nand(['qb3', 'qb2', 'qb1', 'qs0'], 'tcb', 'tc', 2 * S['g_n'], S['g_p'])
tspc('tcb', 'ld', 'ft')
inv('ld', 'ldb', S['buf_n'], S['buf_p'], 'drives six inputs', 'drives six inputs')
inv('ldb', 'lds', S['buf_n'], S['buf_p'], 'drives four inputs', 'drives four inputs')

# Output retiming: stage 3 is high for one cycle only, so it never glitches
group('Output retiming')
tspc('ldb', 'fbd', 'fr')
inv('fbd', 'fbb', S['fb1_n'], S['fb1_p'], 'taper to output', 'taper to output')
inv('fbb', 'fb', S['fb2_n'], S['fb2_p'], 'PFD clock and logic, 25 fF', 'PFD clock and logic, 25 fF')

# write the drawing
PORTS = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'clk'), ('ipin', 'nload3'),
         ('ipin', 'nload2'), ('ipin', 'nload1'), ('ipin', 'nload0'), ('opin', 'fb')]

out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
       'T {Generated by tools/schematics/divider.py; edit the script, not this drawing} -400 -560 0 0 0.3 0.3 {}']
lab = [0]


def label(x, y, net, right):
    lab[0] += 1
    out.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{lab[0]} sel=true lab={net}}}")


for k, (sym, name) in enumerate(PORTS):
    out.append(f"C {{{sym}.sym}} -400 {-400 + 40 * k} 0 0 {{name=p{k + 1} lab={name}}}")

XP, YP, COLS = 220, 200, 8
y0 = -400
for title, devs in groups:
    out.append(f"T {{{title}}} -20 {y0 - 80} 0 0 0.3 0.3 {{}}")
    for j, dv in enumerate(devs):
        x = (j % COLS) * XP
        y = y0 + (j // COLS) * YP
        if dv['kind'] == 'c':
            out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                       f"{{name={dv['name']} model=cap_mim_m3_1 W={dv['w']} L={dv['w']} MF=1 spiceprefix=X}}")
            label(x, y - 30, dv['a'], True)
            label(x, y + 30, 'vss', True)
            out.append(f"T {{{dv['note']}}} {x + 25} {y + 20} 0 0 0.2 0.2 {{}}")
            continue
        sym = 'nfet_01v8' if dv['kind'] == 'n' else 'pfet_01v8'
        out.append(f"C {{sky130_fd_pr/{sym}.sym}} {x} {y} 0 0 "
                   f"{{name={dv['name']} L={dv['l']} W={dv['w']:g} nf={dv['nf']} mult=1 {FET} "
                   f"model={sym} spiceprefix=X}}")
        dy, sy = (-30, 30) if dv['kind'] == 'n' else (30, -30)
        label(x + 20, y + dy, dv['d'], True)
        label(x - 20, y, dv['g'], False)
        label(x + 20, y + sy, dv['s'], True)
        label(x + 20, y, dv['b'], True)
        out.append(f"T {{{dv['note']}}} {x + 25} {y + 40} 0 0 0.2 0.2 {{}}")
    rows = (len(devs) + COLS - 1) // COLS
    y0 += rows * YP + 160

cells = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', '..', 'cells')
path = sys.argv[1] if len(sys.argv) > 1 else os.path.normpath(os.path.join(cells, 'divider.sch'))
open(path, 'w').write('\n'.join(out) + '\n')
print(f"wrote {path}, {count[0]} devices, {lab[0]} labels")
