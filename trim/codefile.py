# ------------------------------------------------------------------------------
# codefile.py    tester code files, one reading each
# ------------------------------------------------------------------------------
"""A reading is one tester step: one mode, one trim word and its frames.

The file is plain text, for example::

    dufay-thermo codes
    tm 0
    word 27
    frames 3
    712
    711
    712

Codes follow in conversion order, the first being the conversion straight after
the change. Every line ends with a newline, so a file cut inside a line is
found as well as one cut between lines.
"""

import dataclasses
import numbers
import pathlib

TITLE = "dufay-thermo codes"
CODE_RANGE = range(0, 1024)
WORD_RANGE = range(0, 64)


class CodeFileError(ValueError):
    """A code file that is missing, garbled, truncated or out of range."""


@dataclasses.dataclass
class CodeReading:
    tm: int
    word: int
    codes: list


def write_codes(path, tm: int, word: int, codes: list) -> None:
    values = [tm, word, *codes]
    if not all(isinstance(value, numbers.Integral) for value in values):
        raise CodeFileError(f"{path}: tm, word and codes must be integers")
    tm, word, codes = int(tm), int(word), [int(code) for code in codes]
    _check(path, tm, word, codes)
    lines = [TITLE, f"tm {tm}", f"word {word}", f"frames {len(codes)}"]
    lines += [str(code) for code in codes]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_codes(path) -> CodeReading:
    path = pathlib.Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise CodeFileError(f"{path}: no such code file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CodeFileError(f"{path}: unreadable ({error})") from None

    if not text:
        raise CodeFileError(f"{path}: empty")
    if not text.endswith("\n"):
        raise CodeFileError(f"{path}: truncated inside its last line")
    lines = text[:-1].split("\n")
    if lines[0] != TITLE:
        raise CodeFileError(f"{path}:1: not a code file")

    tm = _field(path, lines, 1, "tm")
    word = _field(path, lines, 2, "word")
    frames = _field(path, lines, 3, "frames")
    codes = [_integer(path, number, line) for number, line in enumerate(lines[4:], 5)]
    if frames < 1:
        raise CodeFileError(f"{path}:4: {frames} frames")
    if len(codes) != frames:
        raise CodeFileError(f"{path}: {len(codes)} codes where {frames} frames were written")
    _check(path, tm, word, codes)
    return CodeReading(tm=tm, word=word, codes=codes)


def _field(path, lines, index, name):
    if index >= len(lines):
        raise CodeFileError(f"{path}: truncated before '{name}'")
    parts = lines[index].split(" ")
    if len(parts) != 2 or parts[0] != name:
        raise CodeFileError(f"{path}:{index + 1}: expected '{name} N', found '{lines[index]}'")
    return _integer(path, index + 1, parts[1])


def _integer(path, number, text):
    if not text or not (text.isdigit() or text[0] == "-" and text[1:].isdigit()):
        raise CodeFileError(f"{path}:{number}: not an integer: '{text}'")
    return int(text)


def _check(path, tm, word, codes):
    if tm not in (0, 1):
        raise CodeFileError(f"{path}: tm {tm} is neither 0 nor 1")
    if word not in WORD_RANGE:
        raise CodeFileError(f"{path}: word {word} outside 0..63")
    if not codes:
        raise CodeFileError(f"{path}: no codes")
    for code in codes:
        if code not in CODE_RANGE:
            raise CodeFileError(f"{path}: code {code} outside 0..1023")
