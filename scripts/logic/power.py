#!/usr/bin/env python3
"""Wake logic power estimate from Liberty."""

import argparse
import bisect
import json
import re
import sys


def parse_liberty(path):
    text = open(path).read()
    cells = {}
    starts = [(m.start(), m.group(1)) for m in re.finditer(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', text, re.M)]
    for index, (start, name) in enumerate(starts):
        end = starts[index + 1][0] if index + 1 < len(starts) else len(text)
        body = text[start:end]
        leakage = re.search(r'cell_leakage_power\s*:\s*([-\d.eE+]+)', body)
        cell = {'leakage': float(leakage.group(1)) if leakage else 0.0, 'clock': {}}
        for pin in re.finditer(r'pin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body):
            pin_body = body[pin.end():pin.end() + 40000]
            nested = re.search(r'\n    pin\s*\(', pin_body)
            if nested:
                pin_body = pin_body[:nested.start()]
            if not re.search(r'clock\s*:\s*true', pin_body):
                continue
            capacitance = float(re.search(r'\bcapacitance\s*:\s*([-\d.eE+]+)', pin_body).group(1))
            groups = []
            for group in re.finditer(r'internal_power\s*\(\s*\)\s*\{', pin_body):
                block = pin_body[group.end():group.end() + 3000]
                when = re.search(r'when\s*:\s*"([^"]*)"', block.split('internal_power')[0])
                tables = {}
                for edge in ('rise_power', 'fall_power'):
                    table = re.search(edge + r'\s*\(\s*(\w+)\s*\)\s*\{([^}]*)\}', block)
                    if not table:
                        continue
                    index_1 = re.search(r'index_1\s*\(\s*"([^"]*)"', table.group(2))
                    values = re.search(r'values\s*\(\s*\\?\s*"([^"]*)"', table.group(2))
                    slews = [float(v) for v in index_1.group(1).split(',')] if index_1 else [0.0]
                    energies = [float(v) for v in values.group(1).split(',')]
                    tables[edge] = (slews, energies)
                groups.append((when.group(1) if when else '', tables))
            cell['clock'][pin.group(1)] = {'capacitance': capacitance, 'power': groups}
        cells[name] = cell
    return cells


def interpolate(slews, energies, slew):
    if len(slews) == 1:
        return energies[0]
    position = min(max(bisect.bisect_left(slews, slew), 1), len(slews) - 1)
    low, high = slews[position - 1], slews[position]
    fraction = (slew - low) / (high - low)
    return energies[position - 1] + fraction * (energies[position] - energies[position - 1])


def held_energy(pin, slew):
    """Energy of one clock cycle with the data held, in pJ."""
    best = None
    for when, tables in pin['power']:
        condition = when.replace(' ', '')
        held = not condition or re.search(r'(^|[(*&])D\*RESET_B\*Q', condition) \
            or re.search(r'!D\*RESET_B\*!Q', condition)
        if not held:
            continue
        energy = sum(interpolate(*tables[edge], slew) for edge in tables)
        best = energy if best is None else max(best, energy)
    return best or 0.0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('netlist')
    parser.add_argument('liberty')
    parser.add_argument('--top', default='wake_logic')
    parser.add_argument('--clock', default='clk')
    parser.add_argument('--slew', type=float, default=1.0, help='clock slew in ns')
    parser.add_argument('--frequency', type=float, default=100e3)
    parser.add_argument('--vdd', type=float, default=1.2)
    options = parser.parse_args()

    cells = parse_liberty(options.liberty)
    module = json.load(open(options.netlist))['modules'][options.top]
    clock_bits = module['ports'][options.clock]['bits']

    # Sum leakage and find the cells on the clock
    leakage = 0.0
    registers = 0
    latches = 0
    on_clock = {}
    for instance in module['cells'].values():
        kind = instance['type']
        if kind not in cells:
            sys.exit(f'error: cell {kind} is not in the Liberty file')
        leakage += cells[kind]['leakage']
        if kind.startswith('sg13g2_df') or kind.startswith('sg13g2_sdf'):
            registers += 1
        if re.match(r'sg13g2_dl[hl]', kind):
            latches += 1
        for pin in cells[kind]['clock']:
            if instance['connections'].get(pin) == clock_bits:
                on_clock[kind] = on_clock.get(kind, 0) + 1

    # Add the clock energy of the cells on clk
    internal = sum(count * held_energy(cells[kind]['clock']['CLK'], options.slew)
                   for kind, count in on_clock.items())
    capacitance = sum(count * cells[kind]['clock']['CLK']['capacitance']
                      for kind, count in on_clock.items())
    pin_energy = capacitance * options.vdd ** 2
    to_current = options.frequency / options.vdd * 1e-3

    print(f'cells                         {len(module["cells"])}')
    print(f'registers                     {registers}')
    print(f'latches                       {latches}')
    print('cells on clk                  '
          + ', '.join(f'{count} {kind}' for kind, count in sorted(on_clock.items())))
    print(f'leakage                       {leakage / 1e3:.2f} nW  {leakage / options.vdd / 1e3:.2f} nA')
    print(f'clk internal energy           {internal * 1e3:.1f} fJ/cycle  '
          f'{internal * to_current:.2f} nA at {options.frequency / 1e3:g} kHz')
    print(f'clk pin load                  {capacitance * 1e3:.1f} fF  '
          f'{pin_energy * 1e3:.1f} fJ/cycle  {pin_energy * to_current:.2f} nA')


if __name__ == '__main__':
    main()
