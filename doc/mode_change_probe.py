#!/usr/bin/env python3
"""Study script for doc/unit_cell.rst: the switching stimulus on an extracted
scpa_unit, cycle by cycle, and the order of the mode change.

usage: mode_change_probe.py CELLS HEADER OUT [--temp C] [--scale S] [--high NS] [--mode-after PS]
                            [--buffers] [--jobs N] NAME...

CELLS holds the extracted scpa_unit and scpa_cap_100f, HEADER a corner's model
lines from a sign-off run (its .temp line is replaced by --temp). --buffers
passes CLK through the kit's clkbuf_2 and clkbuf_4 on DVDD. --mode-after
starts both MODE ramps that many ps after CLK falls in cycles 3 and 6, which
the first latch may still take. Each NAME is
one run in OUT/NAME; a NAME of the form corner:temp:scale:high:mode-after
overrides the options for that run (empty fields keep them).
"""
import argparse
import concurrent.futures
import os
import re
import subprocess

import numpy

PERIOD = 2.5e-9
RAMP = 50e-12

# EN and MODE as in the switching bench: each moves 0.4 ns into a high phase
EN_STEPS = ((1, 1), (8, 0))
MODE_STEPS = ((3, 1), (6, 0))
CYCLES = 10
CODES = ['idle', 'idle', 'vdd', 'vdd', 'vdd2', 'vdd2', 'vdd2', 'vdd', 'vdd', 'idle']

NODES = ['CLK', 'PLATE', 'xunit.e2', 'xunit.mb', 'xunit.m', 'xunit.gwh', 'xunit.gwv', 'xunit.z',
         'xunit.y', 'xunit.gn1', 'xunit.gp3', 'xunit.xsw_w', 'xunit.lsu']


def steps_pwl(name, node, steps, level, offset=None):
    points = ['0 0']
    value = '0'
    for cycle, new in steps:
        start = cycle * PERIOD + (0.4e-9 if offset is None else offset)
        points.append('%.4gp %s' % (start * 1e12, value))
        value = level if new else '0'
        points.append('%.4gp %s' % ((start + RAMP) * 1e12, value))
    return '%s %s 0 pwl(%s)' % (name, node, ' '.join(points))


BUFFERS = 'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'


def deck(cells, header, temp, scale, high, buffers, mode_after):
    text = re.sub(r'(?m)^\.temp .*$', '.temp %g' % temp, open(header).read())
    width = high * 1e-9 - RAMP
    lines = [
        text,
        '.param vdd=%g vdd2=%g' % (1.65 * scale, 3.3 * scale),
        '.include %s' % cells,
        'vvdd VDD 0 {vdd}', 'vdvdd DVDD 0 {vdd}', 'vvdd2 VDD2 0 {vdd2}', 'vvss VSS 0 0',
        'xunit CLK EN MODE PLATE VDD DVDD VDD2 VSS scpa_unit',
        'xcap VSS PLATE scpa_cap_100f', 'cwire PLATE VSS 8f',
        'vclk %s 0 pulse(0 {vdd} 0 50p 50p %.4gp 2500p)' % ('CLK_SOURCE' if buffers else 'CLK', width * 1e12),
        steps_pwl('ven', 'EN', EN_STEPS, '{vdd}'),
        steps_pwl('vmode', 'MODE', MODE_STEPS, '{vdd}', None if mode_after is None else
                  high * 1e-9 + RAMP / 2 + mode_after * 1e-12),
    ]
    if buffers:
        lines += [
            '.include %s' % os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), BUFFERS),
            'xbuffer2 CLK_SOURCE VSS VSS DVDD DVDD CLK_MIDDLE sky130_fd_sc_hd__clkbuf_2',
            'xbuffer4 CLK_MIDDLE VSS VSS DVDD DVDD CLK sky130_fd_sc_hd__clkbuf_4']
    lines += [
        '.control',
        'set num_threads=1',
        'tran 20p %gn 0 20p' % ((CYCLES + 0.5) * PERIOD * 1e9 + 0.4),
        'wrdata waves.txt %s' % ' '.join('v(%s)' % node for node in NODES),
        '.endc', '.end']
    return '\n'.join(lines) + '\n'


def simulate(job):
    folder, text = job
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, 'run.sp'), 'w') as handle:
        handle.write(text)
    with open(os.path.join(folder, 'run.log'), 'w') as log:
        subprocess.run(['ngspice', '-b', 'run.sp'], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       env=dict(os.environ, OMP_NUM_THREADS='1'), check=False)
    path = os.path.join(folder, 'waves.txt')
    if not os.path.exists(path):
        raise RuntimeError('%s: ngspice wrote no waveforms, see run.log' % folder)
    data = numpy.loadtxt(path)
    return data[:, 0], {node: data[:, 2 * index + 1] for index, node in enumerate(NODES)}


def crossing(time, wave, level, sense, start, stop):
    inside = numpy.nonzero((time >= start) & (time <= stop))[0]
    for index in inside[1:]:
        before, after = wave[index - 1], wave[index]
        if (sense > 0 and before < level <= after) or (sense < 0 and before > level >= after):
            return time[index - 1] + (level - before) * (time[index] - time[index - 1]) / (after - before)
    return None


def picoseconds(value, origin):
    return '-' if value is None else '%.0f' % ((value - origin) * 1e12)


def report(name, time, waves, scale, high):
    vdd, vdd2 = 1.65 * scale, 3.3 * scale
    plate = waves['PLATE']
    lines = ['%s: cycle, code, plate peak, rise and fall 10-90 %% (ps), delay rise and fall (ps)' % name]
    missed = 0
    for cycle in range(1, CYCLES):
        begin = cycle * PERIOD
        window = (time >= begin + PERIOD / 2) & (time <= begin + 1.25 * PERIOD)
        peak = plate[window].max()
        code = CODES[cycle]
        if code == 'idle':
            wrong = peak >= 0.5 * vdd
        elif code == 'vdd':
            wrong = peak < 0.9 * vdd or peak >= 0.5 * (vdd + vdd2)
        else:
            wrong = peak < 0.9 * vdd2
        missed += wrong
        line = '  %d %-4s %.2f V%s' % (cycle, code, peak, '  MISSED' if wrong else '')
        if code != 'idle' and not wrong:
            level = vdd if code == 'vdd' else vdd2

            # The previous pulse may still be high at this cycle's CLK rise
            low = numpy.nonzero((time >= begin) & (plate < 0.1 * vdd))[0]
            start = time[low[0]] if len(low) else begin
            rise_start = crossing(time, plate, 0.1 * level, 1, start, begin + 1.5 * PERIOD)
            rise_end = crossing(time, plate, 0.9 * level, 1, rise_start or start, begin + 1.5 * PERIOD)
            half_up = crossing(time, plate, 0.5 * level, 1, start, begin + 1.5 * PERIOD)
            fall_start = crossing(time, plate, 0.9 * level, -1, rise_end or begin, begin + 2 * PERIOD)
            fall_end = crossing(time, plate, 0.1 * level, -1, fall_start or begin, begin + 2 * PERIOD)
            half_down = crossing(time, plate, 0.5 * level, -1, rise_end or begin, begin + 2 * PERIOD)
            if None not in (rise_start, rise_end, fall_start, fall_end, half_up, half_down):
                line += '  %.0f %.0f  %.0f %.0f' % ((rise_end - rise_start) * 1e12, (fall_end - fall_start) * 1e12,
                                                    (half_up - begin - RAMP / 2) * 1e12,
                                                    (half_down - begin - high - RAMP / 2) * 1e12)
        lines.append(line)
    lines.append('  cycles that miss their code: %d' % missed)
    lowest = plate.argmin()
    over = (plate - waves['xunit.xsw_w']).argmax()
    lines.append('  lowest plate %.2f V at %.2f ns, plate over W by up to %.2f V at %.2f ns' % (
        plate[lowest], time[lowest] * 1e9, plate[over] - waves['xunit.xsw_w'][over], time[over] * 1e9))

    # Each mode change runs in the low phase of the cycle whose high phase took MODE
    for cycle, new in MODE_STEPS:
        origin = cycle * PERIOD + high + RAMP / 2
        stop = origin + 1.25 * PERIOD
        sense = 1 if new else -1
        fall = crossing(time, plate, 0.1 * (vdd if new else vdd2), -1, origin, stop)
        events = [
            ('E2 opens', crossing(time, waves['xunit.e2'], 0.5 * vdd, 1, origin - 0.1e-9, stop)),
            ('LSU falls', crossing(time, waves['xunit.lsu'], 0.5 * vdd2, -1, origin - 0.1e-9, stop)),
            ('MB', crossing(time, waves['xunit.mb'], 0.5 * vdd2, -sense, origin, stop)),
            ('GWH', crossing(time, waves['xunit.gwh'], 0.5 * vdd2, -sense, origin, stop)),
            ('GWV', crossing(time, waves['xunit.gwv'], 0.5 * vdd2, sense, origin, stop)),
            ('plate under 10 %', fall),
            ('W at the midpoint', crossing(time, waves['xunit.xsw_w'], 0.5 * (vdd + vdd2), sense, origin, stop)),
            ('GP3 at the midpoint', crossing(time, waves['xunit.gp3'], 0.5 * (vdd + vdd2), sense, origin, stop)),
            ('plate over 10 %', None if fall is None else
             crossing(time, plate, 0.1 * (vdd2 if new else vdd), 1, fall, fall + PERIOD)),
        ]
        if not new:
            events.insert(4, ('Z rises', crossing(time, waves['xunit.z'], 0.5 * vdd2, 1, origin, stop)))
        start = next((at for label, at in events if label == 'plate over 10 %'), None)
        levels = ''
        if start is not None:
            index = numpy.searchsorted(time, start - 0.2e-9)
            levels = ', W %.2f V and GP3 %.2f V 0.2 ns before the plate rises' % (
                waves['xunit.xsw_w'][index], waves['xunit.gp3'][index])
        lines.append('  to %s mode after cycle %d, ps after CLK falls: %s%s' % (
            'VDD2' if new else 'VDD', cycle,
            ', '.join('%s %s' % (label, picoseconds(at, origin)) for label, at in events), levels))
    return '\n'.join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('cells')
    parser.add_argument('header')
    parser.add_argument('out')
    parser.add_argument('names', nargs='+')
    parser.add_argument('--temp', type=float, default=27.0)
    parser.add_argument('--scale', type=float, default=1.0)
    parser.add_argument('--high', type=float, default=1.25, help='CLK high time at half swing, ns')
    parser.add_argument('--mode-after', type=float, default=None, help='MODE ramps start, ps after CLK falls')
    parser.add_argument('--buffers', action='store_true')
    parser.add_argument('--jobs', type=int, default=2)
    options = parser.parse_args()

    jobs = []
    settings = []
    for name in options.names:
        fields = (name.split(':') + ['', '', '', '', ''])[:5]
        header = options.header if not fields[0] else re.sub(r'_(tt|ss|ff)\.', '_%s.' % fields[0], options.header)
        temp = float(fields[1]) if fields[1] else options.temp
        scale = float(fields[2]) if fields[2] else options.scale
        high = float(fields[3]) if fields[3] else options.high
        mode_after = float(fields[4]) if fields[4] else options.mode_after
        jobs.append((os.path.join(options.out, name.replace(':', '_')),
                     deck(os.path.abspath(options.cells), header, temp, scale, high, options.buffers,
                          mode_after)))
        settings.append((name, scale, high * 1e-9))
    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        for (name, scale, high), (time, waves) in zip(settings, pool.map(simulate, jobs)):
            print(report(name, time, waves, scale, high))


if __name__ == '__main__':
    main()
