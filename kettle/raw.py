from pathlib import Path

import numpy as np


class RawError(ValueError):
    """A raw file that is missing, truncated or unreadable."""


class Plot(dict):
    """Vectors of one plot keyed by lower-case name, in the file's order.

    The scale (time, frequency or the swept source) comes first. The plot's
    name, title and flags are attributes.
    """

    def __init__(self, vectors, plotname='', title='', flags=''):
        super().__init__(vectors)
        self.plotname = plotname
        self.title = title
        self.flags = flags

    @property
    def names(self):
        return list(self)

    @property
    def scale(self):
        return next(iter(self.values()))


def read(path, plot=0):
    """Read one plot of an ngspice raw file.

    plot is an index (the first by default) or the start of a plot name,
    e.g. 'transient' or 'ac', in any case.
    """
    plots = read_plots(path)
    if isinstance(plot, str):
        matches = [each for each in plots if each.plotname.lower().startswith(plot.lower())]
        if len(matches) != 1:
            raise RawError(f'{path}: {len(matches)} plots named {plot!r}, '
                           f'of {[each.plotname for each in plots]}')
        return matches[0]
    try:
        return plots[plot]
    except IndexError:
        raise RawError(f'{path}: has {len(plots)} plot(s), no plot {plot}') from None


def read_plots(path):
    """Read every plot of an ngspice raw file, in the order written."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f'{path}: cannot read ({error.strerror})') from None
    if not data.strip():
        raise RawError(f'{path}: empty file')

    plots = []
    position = 0
    while position < len(data):
        header, position = _header(data, position, path)
        if header['binary']:
            vectors, position = _binary(data, position, header, path)
        else:
            vectors, position = _ascii(data, position, header, path)
        plots.append(Plot(vectors, header['plotname'], header['title'], header['flags']))
        while position < len(data) and data[position:position + 1].isspace():
            position += 1
    return plots


# HEADER

def _header(data, position, path):
    header = {'title': '', 'plotname': '', 'flags': '', 'variables': [],
              'nvars': None, 'npoints': None}
    while True:
        end = data.find(b'\n', position)
        if end < 0:
            raise RawError(f'{path}: header ends before the data (truncated)')
        line = data[position:end].decode('latin-1').rstrip('\r')
        position = end + 1
        key, _, value = line.partition(':')
        key = key.strip().lower()
        value = value.strip()

        if key == 'title':
            header['title'] = value
        elif key == 'plotname':
            header['plotname'] = value
        elif key == 'flags':
            header['flags'] = value.lower()
        elif key == 'no. variables':
            header['nvars'] = _integer(value, key, path)
        elif key == 'no. points':
            header['npoints'] = _integer(value, key, path)
        elif key == 'variables':
            position = _variables(data, position, header, path)
        elif key in ('binary', 'values'):
            header['binary'] = key == 'binary'
            break

    if not header['nvars'] or not header['variables']:
        raise RawError(f'{path}: plot "{header["plotname"]}" has no variables')
    if header['npoints'] is None:
        raise RawError(f'{path}: no "No. Points" line')
    if len(header['variables']) != header['nvars']:
        raise RawError(f'{path}: {header["nvars"]} variables declared, '
                       f'{len(header["variables"])} listed')
    header['complex'] = 'complex' in header['flags']
    return header, position


def _variables(data, position, header, path):
    count = header['nvars'] or 0
    for _ in range(count):
        end = data.find(b'\n', position)
        if end < 0:
            raise RawError(f'{path}: variable list truncated')
        fields = data[position:end].decode('latin-1').split()
        position = end + 1
        if len(fields) < 3:
            raise RawError(f'{path}: bad variable line {fields}')
        header['variables'].append(fields[1].lower())
    return position


def _integer(value, key, path):
    try:
        return int(value)
    except ValueError:
        raise RawError(f'{path}: bad "{key}" value {value!r}') from None


# VALUES

def _binary(data, position, header, path):
    nvars, npoints = header['nvars'], header['npoints']
    width = 2 if header['complex'] else 1
    count = nvars * npoints * width
    need = count * 8
    if len(data) - position < need:
        raise RawError(f'{path}: truncated, {npoints} points need {need} bytes, '
                       f'{len(data) - position} present')
    values = np.frombuffer(data, dtype='<f8', count=count, offset=position)
    values = values.reshape(npoints, nvars, width)
    if header['complex']:
        table = values[..., 0] + 1j * values[..., 1]
    else:
        table = values[..., 0].copy()
    return _columns(table, header), position + need


def _ascii(data, position, header, path):
    nvars, npoints = header['nvars'], header['npoints']
    dtype = complex if header['complex'] else float
    table = np.empty((npoints, nvars), dtype=dtype)
    tokens = []
    for point in range(npoints):
        while len(tokens) < nvars + 1:
            end = data.find(b'\n', position)
            if end < 0:
                end = len(data)
            if position >= len(data):
                raise RawError(f'{path}: truncated at point {point} of {npoints}')
            tokens.extend(data[position:end].decode('latin-1').split())
            position = end + 1
        fields, tokens = tokens[:nvars + 1], tokens[nvars + 1:]
        if tokens:
            raise RawError(f'{path}: point {point} has too many values')
        try:
            if int(fields[0]) != point:
                raise ValueError
            table[point] = [_number(field, header['complex']) for field in fields[1:]]
        except ValueError:
            raise RawError(f'{path}: garbled values at point {point}: {fields}') from None
    return _columns(table, header), position


def _number(field, is_complex):
    if is_complex:
        real, imaginary = field.split(',')
        return complex(float(real), float(imaginary))
    return float(field)


def _columns(table, header):
    return {name: table[:, index] for index, name in enumerate(header['variables'])}
