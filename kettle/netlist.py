import re
from pathlib import Path
from typing import NamedTuple


class NetlistError(ValueError):
    """A netlist that cannot be flattened."""


class Mos(NamedTuple):
    """One MOS device with flat node names as ngspice writes them in a raw file."""
    name: str
    d: str
    g: str
    s: str
    b: str


PRIMITIVE = 'sky130_fd_pr__'
GROUND = {'0', 'gnd'}
MAX_DEPTH = 50


def flatten(text, top=None, base_dir='.'):
    """MOS devices of a netlist, flattened through its subcircuits.

    text holds subcircuits and top-level lines without a title line. With top
    None, the top-level instances of text are flattened; otherwise top is one
    instance line or a list of them (e.g. 'xvco vcop vcon ... ks_vco'), placed
    on the subcircuits of text. Includes are read relative to base_dir.
    """
    subckts, body, globals_ = _parse(_statements(text, Path(base_dir), set()))
    if top is not None:
        lines = [top] if isinstance(top, str) else list(top)
        body = [_tokens(line.lower()) for line in lines]
        if not body:
            raise NetlistError('no top instances given')
    devices = []
    for tokens in body:
        _expand(tokens, '', {}, subckts, globals_, devices, 0)
    return devices


def flatten_deck(path):
    """MOS devices of an ngspice deck file (its first line is the title)."""
    path = Path(path)
    try:
        text = path.read_text(errors='replace')
    except OSError as error:
        raise NetlistError(f'{path}: cannot read ({error.strerror})') from None
    return flatten(text.split('\n', 1)[1] if '\n' in text else '', None, path.parent)


# READING

def _statements(text, base_dir, seen):
    """Logical lines in lower case: comments dropped, continuations joined, includes read."""
    lines = []
    in_control = False
    for raw in text.splitlines():
        line = re.sub(r'(^|\s)[$;].*', '', raw).strip()
        if not line or line.startswith('*'):
            continue
        if line.startswith('+'):
            if not lines:
                raise NetlistError(f'continuation with nothing to continue: {raw!r}')
            lines[-1] += ' ' + line[1:]
            continue
        lines.append(line)

    statements = []
    for line in lines:
        lower = line.lower()
        word = lower.split()[0]
        if word == '.control':
            in_control = True
        elif word == '.endc':
            in_control = False
        elif in_control:
            continue
        elif word in ('.include', '.inc'):
            statements.extend(_include(line, base_dir, seen))
        elif word == '.end':
            break
        else:
            statements.append(lower)
    return statements


def _include(line, base_dir, seen):
    name = line.split(None, 1)[1].strip().strip('"\'') if len(line.split()) > 1 else ''
    if not name:
        raise NetlistError(f'include without a file: {line!r}')
    path = (base_dir / Path(name).expanduser()).resolve()
    if path in seen:
        return []
    try:
        text = path.read_text(errors='replace')
    except OSError as error:
        raise NetlistError(f'cannot include {path} ({error.strerror})') from None
    return _statements(text, path.parent, seen | {path})


def _tokens(line):
    """Split a statement, keeping key=value, {expressions} and 'expressions' whole."""
    line = re.sub(r'\s*=\s*', '=', line)
    line = re.sub(r"\{[^}]*\}|'[^']*'", lambda match: re.sub(r'\s+', '', match.group(0)), line)
    return [token for token in line.split() if token != 'params:']


def _parse(statements):
    subckts, body, globals_ = {}, [], set()
    current = None
    for statement in statements:
        tokens = _tokens(statement)
        word = tokens[0]
        if word == '.subckt':
            if current is not None:
                raise NetlistError(f'nested .subckt {tokens[1:2]} inside {current[0]}')
            if len(tokens) < 2:
                raise NetlistError('.subckt without a name')
            ports = [token for token in tokens[2:] if '=' not in token]
            current = (tokens[1], ports, [])
        elif word == '.ends':
            if current is None:
                raise NetlistError('.ends without .subckt')
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif word == '.global':
            globals_.update(tokens[1:])
        elif word.startswith('.'):
            continue
        elif current is not None:
            current[2].append(tokens)
        else:
            body.append(tokens)
    if current is not None:
        raise NetlistError(f'.subckt {current[0]} has no .ends')
    return subckts, body, globals_


# FLATTENING

def _expand(tokens, prefix, nets, subckts, globals_, devices, depth):
    """Add the MOS devices under one instance line, in the scope prefix/nets."""
    kind = tokens[0][0]
    if kind not in 'xm':
        return
    name = prefix + tokens[0]
    words = [token for token in tokens[1:] if '=' not in token]
    if kind == 'm':
        if len(words) < 5:
            raise NetlistError(f'{name}: MOS needs d g s b and a model')
        devices.append(Mos(name, *(_net(node, prefix, nets, globals_) for node in words[:4])))
        return

    if len(words) < 1:
        raise NetlistError(f'{name}: instance without a subcircuit')
    model, nodes = words[-1], [_net(node, prefix, nets, globals_) for node in words[:-1]]
    if model.startswith(PRIMITIVE):
        if re.match(PRIMITIVE + r'(nfet|pfet)', model):
            if len(nodes) != 4:
                raise NetlistError(f'{name}: {model} needs d g s b, has {len(nodes)} nodes')
            devices.append(Mos(name, *nodes))
        return
    if model not in subckts:
        raise NetlistError(f'{name}: subcircuit {model} is not defined')
    if depth >= MAX_DEPTH:
        raise NetlistError(f'{name}: hierarchy deeper than {MAX_DEPTH} (a loop?)')
    ports, lines = subckts[model]
    if len(ports) != len(nodes):
        raise NetlistError(f'{name}: {model} has {len(ports)} ports, {len(nodes)} connected')

    inner = dict(zip(ports, nodes))
    for line in lines:
        _expand(line, name + '.', inner, subckts, globals_, devices, depth + 1)


def _net(node, prefix, nets, globals_):
    if node in GROUND:
        return '0'
    if node in nets:
        return nets[node]
    if node in globals_ or not prefix:
        return node
    return prefix + node
