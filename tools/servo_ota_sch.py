#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# servo_ota_sch.py - writes xschem/servo_ota.sch from its device table
# ----------------------------------------------------------------------------
import math
import sys

NMOS, PMOS = 'sg13_lv_nmos', 'sg13_lv_pmos'
FINGER_MAX = 10.0
JUNCTION = 0.34

# ---------------------------------------------------------------- units
P_UNIT_W, P_UNIT_L = 4.0, 2.0
P_CASC_W, P_CASC_L = 4.0, 2.0
N_UNIT_W, N_UNIT_L = 0.2, 18.0
N_CASC_W, N_CASC_L = 0.5, 6.0
BANK = 48
REPLICA = 4
GROUPS = [('0', 1), ('1', 3), ('2', 12), ('3', 32)]

PCS_W, PCS_L = 0.6, 4.0


def mos(kind, name, drain, gate, source, bulk, width, length, fingers=1):
    fingers = max(fingers, int(math.ceil(width / FINGER_MAX - 1e-9)))
    return ('mos', kind, name, drain, gate, source, bulk, width, length, fingers)


def res(model, name, plus, minus, width, length):
    return ('res', model, name, plus, minus, width, length)


def cap(name, plus, minus, width, length):
    return ('cap', name, plus, minus, width, length)


def wire(name, node, value):
    return ('wire', name, node, value)


def punit(name, drain, gate, units):
    return mos(PMOS, name, drain, gate, 'vdd', 'vdd', units * P_UNIT_W, P_UNIT_L, units)


def pcasc(name, drain, source, units):
    return mos(PMOS, name, drain, 'pcs', source, 'vdd', units * P_CASC_W, P_CASC_L, units)


def nunit(name, drain, gate, units):
    return mos(NMOS, name, drain, gate, 'vss', 'vss', units * N_UNIT_W, N_UNIT_L, units)


def ncasc(name, drain, source, units):
    return mos(NMOS, name, drain, 'nk', source, 'vss', units * N_CASC_W, N_CASC_L, units)


# ---------------------------------------------------------------- device table
groups = []

groups.append(('input isolation: 100 k of rhigh a side keeps the pair off the signal nodes', [
    res('rhigh', 'RINP', 'o1p', 'gp', 0.5, 36.0),
    res('rhigh', 'RINN', 'o1n', 'gn', 0.5, 36.0)]))

groups.append(('input pair: W/L = 20 at 80 um^2 keeps its VGS low enough for 0.1 V across it at 1.08 V', [
    mos(NMOS, 'M1', 'ga', 'gp', 'ts', 'vss', 40.0, 2.0, 4),
    mos(NMOS, 'M2', 'gb', 'gn', 'ts', 'vss', 40.0, 2.0, 4)]))

groups.append(('tail: 1 uA always, sor adds 10 uA in every speed but normal, so the tail only steps at the last hand-over, '
               'where just group 0 stays live', [
    mos(NMOS, 'MT0', 'ts', 'nbias', 'vss', 'vss', 0.4, 2.0),
    mos(NMOS, 'MT1', 'ts', 'nbias', 't1', 'vss', 2.0, 1.0),
    mos(NMOS, 'MS1', 't1', 'sor', 'vss', 'vss', 1.0, 0.5)]))

groups.append(('diode loads: %d units each, W/L = 2 for a low VSG' % BANK, [
    punit('MLA', 'ga', 'ga', BANK),
    punit('MLB', 'gb', 'gb', BANK)]))

groups.append(('side b fold: full copy into a long NMOS diode bank, W/L = 0.011 for about 0.15 V of VGS at ff_hot', [
    punit('MFB', 'xf', 'gb', BANK),
    pcasc('MFBC', 'nd', 'xf', BANK),
    nunit('MND', 'nd', 'nd', BANK)]))

groups.append(('sink cascode gate: a %d-unit replica stack, so the fold cascode keeps its headroom in fast mode at ss_cold' % REPLICA, [
    punit('MRP', 'nk', 'gb', REPLICA),
    mos(NMOS, 'MRK', 'nk', 'nk', 'nr', 'vss', REPLICA * N_CASC_W, N_CASC_L, REPLICA),
    nunit('MRD', 'nr', 'nr', REPLICA)]))

groups.append(('PMOS cascode gate: a long diode at high density leaves about 0.15 V across every PMOS copy', [
    mos(PMOS, 'MPCS', 'pcs', 'pcs', 'vdd', 'vdd', PCS_W, PCS_L),
    mos(NMOS, 'MPB0', 'pcs', 'nbias', 'vss', 'vss', 0.15, 12.0),
    mos(NMOS, 'MPB1', 'pcs', 'nbias', 'pb', 'vss', 0.3, 4.0),
    mos(NMOS, 'MPBS', 'pb', 'sor', 'vss', 'vss', 0.3, 0.5)]))

def inverter(name, out, inp):
    return [mos(PMOS, 'MP' + name, out, inp, 'vdd', 'vdd', 0.6, 0.13),
            mos(NMOS, 'MN' + name, out, inp, 'vss', 'vss', 0.3, 0.13)]


groups.append(('hold: the copies keep their gate voltage for 300 ns, half-size dummies cancel the switch charge', [
    mos(PMOS, 'MHP', 'gao', 'h', 'ga', 'vdd', 0.3, 0.13),
    mos(PMOS, 'MHPD', 'gao', 'hb', 'gao', 'vdd', 0.15, 0.13),
    mos(NMOS, 'MHN', 'ndo', 'hb', 'nd', 'vss', 0.3, 0.13),
    mos(NMOS, 'MHND', 'ndo', 'h', 'ndo', 'vss', 0.15, 0.13)]
    + inverter('I1', 'hb', 'hold') + inverter('I2', 'h', 'hb')))


def steering(prefix, node, units, ramp):
    # PMOS on both paths, because an NMOS pass near vc has no gate drive at 1.08 V
    width, length = max(0.3, 0.2 * units), 0.3
    return [mos(PMOS, prefix + 'L', 'vc', 'sb' + ramp, node, 'vdd', width, length),
            mos(PMOS, prefix + 'D', 'vb', 's' + ramp, node, 'vdd', width, length)]


RAMP = {'1': 'or', '2': '1', '3': 'and'}

for tag, units in GROUPS:
    node = 'vc' if tag == '0' else 'go' + tag
    items = [punit('MPO' + tag, 'pm' + tag, 'gal' if tag == '0' else 'gao', units),
             pcasc('MPC' + tag, node, 'pm' + tag, units),
             nunit('MNO' + tag, 'nm' + tag, 'ndo', units),
             ncasc('MNC' + tag, node, 'nm' + tag, units)]
    if tag != '0':
        items += steering('MS' + tag, node, units, RAMP[tag])
    speed = {'0': 'always', '1': 'acq0 or acq1', '2': 'acq1', '3': 'acq0 and acq1'}[tag]
    groups.append(('output group %s: %d units, source and sink share one drain, into vc with %s, '
                   'otherwise into vb' % (tag, units, speed), items))

groups.append(('group 0 gate lag: 220 k into 0.38 pF delays the source copy as the fold delays the sink copy, '
               'so the tail step at the last hand-over leaves no charge on vc', [
    res('rhigh', 'RLAG', 'gao', 'gal', 0.5, 80.0),
    cap('CLAG', 'vdd', 'gal', 16.0, 16.0)]))

groups.append(('vc follower: about 0.5 uA, holds the idle group drains at vc, so a hand-over shares no charge '
               'and starts no settling', [
    mos(NMOS, 'MBT', 'bt', 'nbias', 'vss', 'vss', 0.2, 2.0),
    mos(NMOS, 'MBA', 'bd', 'vc', 'bt', 'vss', 4.0, 1.0),
    mos(NMOS, 'MBB', 'vb', 'vb', 'bt', 'vss', 4.0, 1.0),
    mos(PMOS, 'MBLA', 'bd', 'bd', 'vdd', 'vdd', 1.0, 2.0),
    mos(PMOS, 'MBLB', 'vb', 'bd', 'vdd', 'vdd', 1.0, 2.0)]))


def ramp(name, source, node):
    return [res('rhigh', 'R' + name, source, node, 0.5, 80.0),
            cap('C' + name, node, 'vss', 52.0, 52.0)]


groups.append(('group logic: each group switches from one decoded line, so a group that stays on '
               'never opens at a hand-over', [
    mos(PMOS, 'MPNR0', 'nrx', 'acq0', 'vdd', 'vdd', 0.6, 0.13),
    mos(PMOS, 'MPNR1', 'nor', 'acq1', 'nrx', 'vdd', 0.6, 0.13),
    mos(NMOS, 'MNNR0', 'nor', 'acq0', 'vss', 'vss', 0.3, 0.13),
    mos(NMOS, 'MNNR1', 'nor', 'acq1', 'vss', 'vss', 0.3, 0.13),
    mos(PMOS, 'MPND0', 'nand', 'acq0', 'vdd', 'vdd', 0.6, 0.13),
    mos(PMOS, 'MPND1', 'nand', 'acq1', 'vdd', 'vdd', 0.6, 0.13),
    mos(NMOS, 'MNND0', 'nand', 'acq0', 'ndx', 'vss', 0.3, 0.13),
    mos(NMOS, 'MNND1', 'ndx', 'acq1', 'vss', 'vss', 0.3, 0.13)]
    + inverter('OR', 'lor', 'nor') + inverter('AND', 'land', 'nand') + inverter('B1', 'ab1', 'acq1')))

groups.append(('speed ramps: 220 k of rhigh into 4 pF slews each hand-over over about 2 us',
    ramp('F1', 'acq1', 's1') + ramp('B1', 'ab1', 'sb1')
    + ramp('FOR', 'lor', 'sor') + ramp('BOR', 'nor', 'sbor')
    + ramp('FAND', 'land', 'sand') + ramp('BAND', 'nand', 'sband')))

groups.append(('integrator: 10 pF of cap_cmim, and wiring estimates', [
    cap('CINT', 'vc', 'vss', 81.6, 81.6),
    wire('CWA', 'ga', '10f'),
    wire('CWB', 'gb', '10f'),
    wire('CWD', 'nd', '10f'),
    wire('CWC', 'vc', '10f')]))

PORTS = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'o1p'), ('ipin', 'o1n'), ('opin', 'vc'),
         ('ipin', 'vref'), ('ipin', 'acq1'), ('ipin', 'acq0'), ('ipin', 'hold'),
         ('ipin', 'nbias'), ('ipin', 'pbias')]


# ---------------------------------------------------------------- writer
def micron(value):
    return ('%.4f' % value).rstrip('0').rstrip('.') + 'u'


def junction(width, fingers):
    finger = width / fingers
    area = finger * JUNCTION * fingers
    perimeter = 2 * (finger + JUNCTION) * fingers
    return ('%.4f' % area).rstrip('0').rstrip('.') + 'p', micron(perimeter)


def write(path):
    lines = ['v {xschem version=3.4.8RC file_version=1.3}']
    lines += [key + ' {}' for key in 'GKVSE']
    lines.append('T {servo_ota.sch - servo integrator, generated by tools/servo_ota_sch.py} '
                 '-400 -820 0 0 0.4 0.4 {}')
    count = [0]

    def label(x, y, net, flip):
        count[0] += 1
        lines.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x, y, flip, count[0], net))

    row = -700
    for title, items in groups:
        lines.append('T {%s} -400 %d 0 0 0.25 0.25 {}' % (title, row))
        x, y = -220, row + 100
        for item in items:
            if item[0] == 'mos':
                _, kind, name, drain, gate, source, bulk, width, length, fingers = item
                area, perimeter = junction(width, fingers)
                lines.append('C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1 model=%s spiceprefix=X'
                             % (kind, x, y, name, micron(length), micron(width), fingers, kind))
                lines.append('format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m '
                             'as=@as ad=@ad ps=@ps pd=@pd"')
                lines.append('as=%s ad=%s ps=%s pd=%s}' % (area, area, perimeter, perimeter))
                top, bottom = (drain, source) if kind == NMOS else (source, drain)
                label(x + 20, y - 30, top, 1)
                label(x - 20, y, gate, 0)
                label(x + 20, y + 30, bottom, 1)
                label(x + 20, y, bulk, 1)
            elif item[0] == 'res':
                _, model, name, plus, minus, width, length = item
                lines.append('C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s w=%s l=%s model=%s body=vss '
                             'spiceprefix=X b=0 m=1}' % (model, x, y, name, micron(width), micron(length), model))
                label(x, y - 30, plus, 0)
                label(x, y + 30, minus, 0)
            elif item[0] == 'cap':
                _, name, plus, minus, width, length = item
                lines.append('C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%s l=%s m=1 '
                             'spiceprefix=X}' % (x, y, name, micron(width), micron(length)))
                label(x, y - 30, plus, 0)
                label(x, y + 30, minus, 0)
            else:
                _, name, node, value = item
                lines.append('C {sg13g2_pr/cap_cpara.sym} %d %d 0 0 {name=%s model=cparasitic C=%s '
                             'spiceprefix=X}' % (x, y, name, value))
                label(x, y - 30, node, 0)
                label(x, y + 30, 'vss', 0)
            x += 200
        row += 220

    for index, (symbol, net) in enumerate(PORTS):
        lines.append('C {%s.sym} -700 %d 0 0 {name=p%d lab=%s}' % (symbol, -700 + 20 * index, index + 1, net))

    with open(path, 'w') as handle:
        handle.write('\n'.join(lines) + '\n')


if __name__ == '__main__':
    write(sys.argv[1] if len(sys.argv) > 1 else 'xschem/servo_ota.sch')
