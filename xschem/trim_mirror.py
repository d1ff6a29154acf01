#!/usr/bin/env python3
"""Trim mirror schematic generator.

Writes xschem/trim_mirror.sch: python3 xschem/trim_mirror.py > xschem/trim_mirror.sch
"""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Cell

PORTS = 'VDD VSS IDIFF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CAL_EN IOUT IRAMP'.split()
GROUPS = [48, 1, 2, 4, 8, 16, 32]
BIT = {1: 0, 2: 1, 4: 2, 8: 3, 16: 4, 32: 5}
PFET, LVT, NFET, NLVT = 'pfet_01v8', 'pfet_01v8_lvt', 'nfet_01v8', 'nfet_01v8_lvt'

WU, LU = 0.5, 14      # mirror unit
WC, LC = 0.84, 0.5    # cascode finger, one per four units

devices = []          # name, model, d, g, s, b, W, L, nf, group, note
caps = []             # name, value, plus, minus
count = [0]


def dev(group, model, d, g, s, b, W, L, nf, note):
    count[0] += 1
    devices.append((f'M{count[0]}', model, d, g, s, b, round(W, 4), L, nf, group, note))


def cascode(k):
    if k <= 2:
        return 0.42, 1
    return round(k * WC / 4, 4), k // 4


# input diode
dev('input diode', PFET, 'SI', 'VSS', 'VDD', 'VDD', 3.0, 0.25, 2, 'dummy rail switch: 20/111 of the array switch, same 3 mV')
dev('input diode', LVT, 'XI', 'IDIFF', 'SI', 'VDD', 20 * WU, LU, 20, 'input diode: 20 units of 0.5/14, 0.33 V overdrive')
dev('input diode', LVT, 'IDIFF', 'VC', 'XI', 'VDD', *cascode(20)[:1], LC, cascode(20)[1], 'input cascode: 0.21 um a unit, as in the arrays')

# output arrays
for title, arr, out, rail, gate in (('IOUT array', 'O', 'IOUT', 'SO', 'VSS'), ('IRAMP array', 'R', 'IRAMP', 'SR', 'ENB')):
    if arr == 'O':
        dev(title, PFET, rail, gate, 'VDD', 'VDD', 16.65, 0.25, 9, 'rail switch, always on, matches the IRAMP enable')
    else:
        dev(title, PFET, rail, gate, 'VDD', 'VDD', 16.65, 0.25, 9, 'IRAMP enable: 3 mV on, 25 pA off at ff_hot')
    caps.append((f'Cw_{rail}', '5f', rail, 'VDD'))
    for k in GROUPS:
        x = f'X{arr}{k}'
        w, nf = cascode(k)
        caps.append((f'Cw_{x}', '5f', x, 'VDD'))
        if k == 48:
            dev(title, LVT, x, 'IDIFF', rail, 'VDD', k * WU, LU, k, 'fixed 48 units')
            dev(title, LVT, out, 'VC', x, 'VDD', w, LC, nf, 'cascode: 0.21 um a unit for low output capacitance')
            continue
        b = BIT[k]
        go, gd = f'G{arr}{k}', f'D{arr}{k}'
        unit = 'unit' if k == 1 else 'units'
        dev(title, LVT, x, 'IDIFF', rail, 'VDD', k * WU, LU, k, f'bit {b}: {k} {unit}')
        dev(title, LVT, out, go, x, 'VDD', w, LC, nf, 'out cascode: 0.21 um a unit')
        dev(title, LVT, 'VSS', gd, x, 'VDD', w, LC, nf, 'dump cascode: same size, so the drain node holds')
        dev(title, PFET, go, f'C{b}', 'VDD', 'VDD', 0.42, 0.5, 1, 'pull-up: pfet_01v8, pA into VC when off')
        dev(title, NLVT, go, f'C{b}', 'VC', 'VSS', 0.42, 0.5, 1, 'pass: lvt nfet still reaches VC at ss_cold')
        dev(title, PFET, gd, f'C{b}B', 'VDD', 'VDD', 0.42, 0.5, 1, 'pull-up: pfet_01v8, pA into VC when off')
        dev(title, NLVT, gd, f'C{b}B', 'VC', 'VSS', 0.42, 0.5, 1, 'pass: lvt nfet still reaches VC at ss_cold')
        caps.append((f'Cw_{go}', '5f', go, 'VDD'))
        caps.append((f'Cw_{gd}', '5f', gd, 'VDD'))

# cascode bias
dev('cascode bias', LVT, 'NB', 'IDIFF', 'VDD', 'VDD', 2 * WU, LU, 2, 'bias units: two mirror units')
dev('cascode bias', NFET, 'NB', 'NB', 'VSS', 'VSS', 0.84, 4, 1, 'nmos diode, long for matching')
dev('cascode bias', NFET, 'VC', 'NB', 'VSS', 'VSS', 1.68, 4, 2, 'sink: twice the diode, 275 nA')
dev('cascode bias', LVT, 'VC', 'VC', 'VDD', 'VDD', 1.25, 14, 1, 'VC diode: VC 0.83 V under VDD, mirror margin 65 to 120 mV')

# decoupling
dev('decoupling', LVT, 'VDD', 'IDIFF', 'VDD', 'VDD', 40, 5, 4, 'gate line decap: lvt is inverted here, twice pfet_01v8 per area')
for i in range(4):
    dev('decoupling', LVT, 'VDD', 'VC', 'VDD', 'VDD', 40, 5, 4, 'VC decap: 1.4 pF each')

# code and enable inputs
for a, y in [(f'CODE{b}', f'C{b}B') for b in range(5, -1, -1)] + [('CAL_EN', 'ENB')]:
    dev('code and enable inputs', PFET, y, a, 'VDD', 'VDD', 0.84, 0.35, 1, 'input inverter: pfet_01v8, no leakage at ff_hot')
    dev('code and enable inputs', NFET, y, a, 'VSS', 'VSS', 0.42, 0.15, 1, 'input inverter, minimum size')
    caps.append((f'Cw_{y}', '5f', y, 'VSS'))
    if y == 'ENB':
        continue
    z = y[:-1]
    dev('code and enable inputs', PFET, z, y, 'VDD', 'VDD', 0.84, 0.35, 1, 'buffer for the cascode gate drivers')
    dev('code and enable inputs', NFET, z, y, 'VSS', 'VSS', 0.42, 0.15, 1, 'buffer, minimum size')
    caps.append((f'Cw_{z}', '5f', z, 'VSS'))

caps += [('Cw_IOUT', '20f', 'IOUT', 'VSS'), ('Cw_IRAMP', '20f', 'IRAMP', 'VSS'),
         ('Cw_IDIFF', '20f', 'IDIFF', 'VSS'), ('Cw_GATE', '20f', 'IDIFF', 'VDD'),
         ('Cw_VC', '20f', 'VC', 'VDD'), ('Cw_SI', '5f', 'SI', 'VDD'),
         ('Cw_XI', '5f', 'XI', 'VDD'), ('Cw_NB', '5f', 'NB', 'VSS')]


EXPLAIN = {
    'IOUT array': 'Each bit steers its group between IOUT and VSS at the cascode gates. '
                  'The mirror units never change state, so a code change does not disturb the gate line.',
    'IRAMP array': 'CAL_EN cuts the IRAMP rail. Turning off the lvt cascodes alone would leave 0.6 uA (19% at code 0) at ff_hot.',
}


def schematic():
    """The cell in rows of six devices, each group headed by its title."""
    cell = Cell('trim_mirror', PORTS, 'Trim mirror, generated by trim_mirror.py')
    titles = list(dict.fromkeys(device[9] for device in devices))
    for title in titles:
        members = [device for device in devices if device[9] == title]
        for index, (name, model, d, g, s, b, W, L, nf, _, note) in enumerate(members):
            if index % 6 == 0:
                cell.row()
            if index == 0:
                note = f'{title.upper()}. {EXPLAIN.get(title, "")} {note}'.replace('  ', ' ')
            cell.text(note)
            cell.mos(name, model, d, g, s, b, W, L, nf)
    cell.row()
    cell.text('WIRE LOADS. IDIFF is the gate line. Its run over the array nwell is loaded to VDD, the run to the core to VSS.')
    for index, (name, value, plus, minus) in enumerate(caps):
        if index and index % 12 == 0:
            cell.row()
        cell.cap(name, value, plus, minus)
    return cell.render()


if __name__ == '__main__':
    sys.stdout.write(schematic())
