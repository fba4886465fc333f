#!/usr/bin/env python3
"""Gate-level netlist to SPICE subcircuit."""

import argparse
import json
import re
import sys


def subckt_ports(path):
    ports = {}
    lines = open(path).read().replace('\n+', ' ').splitlines()
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == '.subckt':
            ports[fields[1]] = fields[2:]
    return ports


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('netlist', help='Yosys JSON netlist')
    parser.add_argument('cells', help='SPICE netlist of the standard cells')
    parser.add_argument('output')
    parser.add_argument('--top', default='wake_logic')
    parser.add_argument('--ports', required=True,
                        help='subcircuit ports after vdd vss, with bus bits as name<index>')
    options = parser.parse_args()

    library = subckt_ports(options.cells)
    module = json.load(open(options.netlist))['modules'][options.top]

    # Name every net bit, preferring port names
    names = {}
    for name, port in module['ports'].items():
        bits = port['bits']
        for index, bit in enumerate(bits):
            names[bit] = name if len(bits) == 1 else f'{name}{index}'
    for name, net in sorted(module['netnames'].items(), key=lambda item: item[1].get('hide_name', 0)):
        bits = net['bits']
        for index, bit in enumerate(bits):
            if bit in names or not isinstance(bit, int):
                continue
            label = name if len(bits) == 1 else f'{name}_{index}'
            names[bit] = 'n_' + re.sub(r'[^A-Za-z0-9_]', '_', label.lstrip('\\$'))

    # Check the port list against the module
    ports = options.ports.split()
    port_bits = {bit for port in module['ports'].values() for bit in port['bits']}
    missing = sorted(set(ports) ^ {names[bit] for bit in port_bits})
    if missing:
        sys.exit('error: ports differ between the netlist and the subcircuit: ' + ' '.join(missing))

    # Write one instance a cell in the kit's port order
    lines = [f'* {options.top} on sg13g2_stdcell',
             f'.subckt {options.top} vdd vss ' + ' '.join(ports)]
    for index, (cell_name, cell) in enumerate(sorted(module['cells'].items())):
        kind = cell['type']
        if kind not in library:
            sys.exit(f'error: cell {kind} has no subcircuit in {options.cells}')
        nets = []
        for pin in library[kind]:
            if pin == 'VDD':
                nets.append('vdd')
            elif pin == 'VSS':
                nets.append('vss')
            elif pin in cell['connections']:
                bits = cell['connections'][pin]
                if len(bits) != 1 or not isinstance(bits[0], int):
                    sys.exit(f'error: {kind} pin {pin} is tied to a constant, run hilomap first')
                nets.append(names[bits[0]])
            else:
                nets.append(f'nc_{index}_{pin.lower()}')
        lines.append(f'x{index} ' + ' '.join(nets) + f' {kind}')
    lines.append(f'.ends {options.top}')
    open(options.output, 'w').write('\n'.join(lines) + '\n')
    print(f'wrote {options.output} with {len(module["cells"])} cells')


if __name__ == '__main__':
    main()
