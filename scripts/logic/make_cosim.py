#!/usr/bin/env python3
"""Wake logic co-simulation subcircuit."""

import argparse
import re
import sys

INPUTS = ['clk', 'en', 'ready', 'period_sel3', 'period_sel2', 'period_sel1', 'period_sel0',
          'width_sel3', 'width_sel2', 'width_sel1', 'width_sel0']
OUTPUTS = ['wake', 'preset']


def clock_loads(path, clock):
    text = open(path).read()
    loads = []
    for match in re.finditer(r'^\s*(sg13g2_\w+)\s+\S+\s*\((.*?)\);', text, re.M | re.S):
        pins = dict(re.findall(r'\.(\w+)\(\s*([^)]*?)\s*\)', match.group(2)))
        if any(pin in ('CLK', 'CLK_N') and net == clock for pin, net in pins.items()):
            loads.append(match.group(1))
    return loads


def clock_pin_capacitance(path, cell):
    text = open(path).read()
    start = text.find(f'cell ({cell})')
    if start < 0:
        sys.exit(f'error: cell {cell} is not in {path}')
    block = text[start:text.find('\n  cell (', start + 1)]
    for pin in ('CLK', 'CLK_N'):
        match = re.search(r'pin \(' + pin + r'\) \{.*?\n\s*capacitance : ([0-9.eE+-]+);', block, re.S)
        if match:
            return float(match.group(1)) * 1e-12
    sys.exit(f'error: no clock pin capacitance for {cell} in {path}')


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('netlist', help='gate-level Verilog of the wake logic')
    parser.add_argument('vvp', help='compiled Icarus model, absolute path')
    parser.add_argument('output')
    parser.add_argument('liberty', help='Liberty file of the standard cells')
    options = parser.parse_args()

    loads = clock_loads(options.netlist, 'clk')
    if not loads:
        sys.exit(f'error: no cell on clk in {options.netlist}')

    lines = ['* wake_logic as an Icarus model behind XSPICE bridges',
             '.subckt wake_logic vdd vss ' + ' '.join(INPUTS + OUTPUTS),
             '',
             '* Convert with a band from 40% to 60% of the supply',
             '* A single threshold at half the supply toggled the bridge between Newton iterations on a clk edge, and',
             '* the lock run stopped on timestep too small there.',
             '.model wake_logic_adc adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd})',
             '.model wake_logic_dac dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)',
             f'.model wake_logic_model d_cosim simulation="ivlng" sim_args=["{options.vvp}"]',
             '',
             'aadc [' + ' '.join(INPUTS) + '] [' + ' '.join('d_' + n for n in INPUTS)
             + '] wake_logic_adc',
             'acore [' + ' '.join('d_' + n for n in INPUTS) + '] ['
             + ' '.join('d_' + n for n in OUTPUTS) + '] wake_logic_model',
             'adac [' + ' '.join('d_' + n for n in OUTPUTS) + '] ['
             + ' '.join('a_' + n for n in OUTPUTS) + '] wake_logic_dac',
             '',
             '* Drive the outputs through the cell output resistance']
    lines += [f'r_{name} a_{name} {name} 1k' for name in OUTPUTS]
    farads = sum(clock_pin_capacitance(options.liberty, kind) for kind in loads)
    lines += ['', f'* Load clk with the Liberty capacitance of the {len(loads)} clock inputs of the netlist',
              f'cclk clk vss {farads:.4g}']
    lines += ['.ends wake_logic', '']
    open(options.output, 'w').write('\n'.join(lines))
    print(f'wrote {options.output} with {farads * 1e15:.2f} fF on clk from {len(loads)} clock inputs')


if __name__ == '__main__':
    main()
