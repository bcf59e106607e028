"""The macro bench's access pattern and start state, read from their vector files, and the
names of the nets that its check reads."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATTERN = ROOT / "benches" / "macro" / "pattern.vec"
START = ROOT / "benches" / "macro" / "start.vec"

WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1
PERIOD_NS = 10.0
FIRST_EDGE_NS = 2.0
KINDS = ("idle", "write", "read")


class PatternError(ValueError):
    pass


def edge_ns(k: int) -> float:
    return FIRST_EDGE_NS + k * PERIOD_NS


def _rows(path: Path, width: int):
    """(line number, fields) of every line that holds more than a comment."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PatternError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != width:
            raise PatternError(f"{path}:{number}: {width} fields expected: {line.strip()}")
        yield number, fields


def _number(path, number, text, base, top):
    try:
        value = int(text, base)
    except ValueError:
        value = -1
    if not 0 <= value <= top:
        raise PatternError(f"{path}:{number}: {text!r} is not a number from 0 to {top:{'x' if base == 16 else 'd'}}")
    return value


def read_cycles(path: Path = PATTERN) -> list[tuple[str, int, int]]:
    """One (kind, word, data) a clock cycle; data is the word written, or the word a read must show."""
    cycles = []
    for number, (kind, word, data) in _rows(path, 3):
        if kind not in KINDS:
            raise PatternError(f"{path}:{number}: kind {kind!r} is none of {', '.join(KINDS)}")
        cycles.append((kind, _number(path, number, word, 10, WORDS - 1), _number(path, number, data, 16, MASK)))
    if not cycles:
        raise PatternError(f"{path}: no cycles")
    return cycles


def read_start(path: Path = START) -> dict[int, int]:
    start = {}
    for number, (word, data) in _rows(path, 2):
        word = _number(path, number, word, 10, WORDS - 1)
        if word in start:
            raise PatternError(f"{path}:{number}: word {word} given twice")
        start[word] = _number(path, number, data, 16, MASK)
    if sorted(start) != list(range(WORDS)):
        raise PatternError(f"{path}: every word from 0 to {WORDS - 1} needs a start value")
    return start


def timeline_read(cycles) -> tuple[int, int, int]:
    """The first read of the pattern, a word in its settled hold state, and a column storing 0."""
    k, (_, word, data) = next((k, c) for k, c in enumerate(cycles) if c[0] == "read")
    bit = next(b for b in range(BITS) if not (data >> b) & 1)
    return k, word, bit


def array_node(instance: str, word: int, bit: int, node: str) -> str:
    """A storage node of the macro's array, which the benches simulate extracted and flat."""
    return f"{instance}.xarr.xr{word}c{bit}_{node}"


def written_words(cycles) -> list[int]:
    return list(dict.fromkeys(word for kind, word, _ in cycles if kind == "write"))
