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
N_UNIT_W, N_UNIT_L = 0.2, 36.0
N_CASC_W, N_CASC_L = 0.5, 6.0
BANK = 96
N_BANK = 48
REPLICA = 8
N_REPLICA = 4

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

groups.append(('input isolation: 50 k of rhigh a side keeps the pair off the signal nodes', [
    res('rhigh', 'RINP', 'o1p', 'gp', 0.5, 18.0),
    res('rhigh', 'RINN', 'o1n', 'gn', 0.5, 18.0)]))

groups.append(('input pair: W/L = 20 keeps VGS low for 0.1 V across it at 1.08 V, 720 um^2 for 0.3 mV of offset', [
    mos(NMOS, 'M1', 'ga', 'gp', 'ts', 'vss', 120.0, 6.0, 12),
    mos(NMOS, 'M2', 'gb', 'gn', 'ts', 'vss', 120.0, 6.0, 12)]))

groups.append(('tail: 1 uA in normal mode, sor adds 3 uA in the three acquisition speeds', [
    mos(NMOS, 'MT0', 'ts', 'nbias', 'vss', 'vss', 0.4, 2.0),
    mos(NMOS, 'MT1', 'ts', 'nbias', 't1', 'vss', 0.6, 1.0),
    mos(NMOS, 'MS1', 't1', 'sor', 'vss', 'vss', 1.0, 0.5)]))

groups.append(('diode loads: %d units each, W/L = 2 for a low VSG' % BANK, [
    punit('MLA', 'ga', 'ga', BANK),
    punit('MLB', 'gb', 'gb', BANK)]))

groups.append(('side b fold: full copy into a long NMOS diode bank, low VGS in fast mode at ss_cold', [
    punit('MFB', 'xf', 'gb', BANK),
    pcasc('MFBC', 'nd', 'xf', BANK),
    nunit('MND', 'nd', 'nd', N_BANK)]))

groups.append(('sink cascode gate: a %d-unit replica stack keeps the fold cascode out of triode in fast mode' % REPLICA, [
    punit('MRP', 'nk', 'gb', REPLICA),
    mos(NMOS, 'MRK', 'nk', 'nk', 'nr', 'vss', N_REPLICA * N_CASC_W, N_CASC_L, N_REPLICA),
    nunit('MRD', 'nr', 'nr', N_REPLICA)]))

groups.append(('PMOS cascode gate: a long diode at high density leaves about 0.15 V across every PMOS copy', [
    mos(PMOS, 'MPCS', 'pcs', 'pcs', 'vdd', 'vdd', PCS_W, PCS_L),
    mos(NMOS, 'MPB0', 'pcs', 'nbias', 'vss', 'vss', 0.15, 12.0),
    mos(NMOS, 'MPB1', 'pcs', 'nbias', 'pb', 'vss', 0.3, 4.0),
    mos(NMOS, 'MPBS', 'pb', 'sor', 'vss', 'vss', 0.3, 0.5)]))

def inverter(name, out, inp):
    return [mos(PMOS, 'MP' + name, out, inp, 'vdd', 'vdd', 0.6, 0.13),
            mos(NMOS, 'MN' + name, out, inp, 'vss', 'vss', 0.3, 0.13)]


groups.append(('hold: the copies keep their gate voltage while the hit swings the mirrors, '
               'half-size dummies cancel the switch charge', [
    mos(PMOS, 'MHP', 'gao', 'h', 'ga', 'vdd', 0.3, 0.13),
    mos(PMOS, 'MHPD', 'gao', 'hb', 'gao', 'vdd', 0.15, 0.13),
    mos(NMOS, 'MHN', 'ndo', 'hb', 'nd', 'vss', 0.3, 0.13),
    mos(NMOS, 'MHND', 'ndo', 'h', 'ndo', 'vss', 0.15, 0.13)]
    + inverter('I1', 'hb', 'hold') + inverter('I2', 'h', 'hb')))

groups.append(('hold steering: the frozen output current goes into vb, so a slow input held high does not slew vc', [
    mos(NMOS, 'MSLN', 'vc', 'hb', 'go', 'vss', 1.0, 0.13),
    mos(PMOS, 'MSLP', 'vc', 'h', 'go', 'vdd', 1.0, 0.13),
    mos(NMOS, 'MSDN', 'vb', 'h', 'go', 'vss', 1.0, 0.13),
    mos(PMOS, 'MSDP', 'vb', 'hb', 'go', 'vdd', 1.0, 0.13)]))

groups.append(('vc follower: about 0.5 uA, holds vb at vc, so the output drain returns to vc with no charge to share', [
    mos(NMOS, 'MBT', 'bt', 'nbias', 'vss', 'vss', 0.2, 2.0),
    mos(NMOS, 'MBA', 'bd', 'vc', 'bt', 'vss', 4.0, 1.0),
    mos(NMOS, 'MBB', 'vb', 'vb', 'bt', 'vss', 4.0, 1.0),
    mos(PMOS, 'MBLA', 'bd', 'bd', 'vdd', 'vdd', 1.0, 2.0),
    mos(PMOS, 'MBLB', 'vb', 'bd', 'vdd', 'vdd', 1.0, 2.0)]))

groups.append(('output: full copies of both sides, so no divided branch adds its mismatch in normal mode', [
    punit('MPO', 'pm', 'gal', BANK),
    pcasc('MPC', 'go', 'pm', BANK),
    nunit('MNO', 'nm', 'ndo', N_BANK),
    ncasc('MNC', 'go', 'nm', N_BANK)]))

groups.append(('source gate lag: 220 k in normal mode delays the source copy as the fold delays the sink copy, '
               'shorted in the acquisition speeds, where it would cost the fast loop its phase margin', [
    res('rhigh', 'RLAG', 'gao', 'gal', 0.5, 80.0),
    mos(PMOS, 'MLS', 'gal', 'nor', 'gao', 'vdd', 1.0, 0.13)]))

groups.append(('speed logic: any acquisition code sets sor', [
    mos(PMOS, 'MPNR0', 'nrx', 'acq0', 'vdd', 'vdd', 0.6, 0.13),
    mos(PMOS, 'MPNR1', 'nor', 'acq1', 'nrx', 'vdd', 0.6, 0.13),
    mos(NMOS, 'MNNR0', 'nor', 'acq0', 'vss', 'vss', 0.3, 0.13),
    mos(NMOS, 'MNNR1', 'nor', 'acq1', 'vss', 'vss', 0.3, 0.13)]
    + inverter('OR', 'lor', 'nor')))

groups.append(('speed ramp: 220 k of rhigh into 4 pF slews the hand-over over about 2 us', [
    res('rhigh', 'RFOR', 'lor', 'sor', 0.5, 80.0),
    cap('CFOR', 'sor', 'vss', 52.0, 52.0)]))

groups.append(('integrator: 10 pF of cap_cmim split between the rails, so vc powers up near vdd/2, '
               'close to vref, and acquisition does not start with a full slew', [
    cap('CINT', 'vc', 'vss', 57.7, 57.7),
    cap('CINTV', 'vdd', 'vc', 57.7, 57.7),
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
