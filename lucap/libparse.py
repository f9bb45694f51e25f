# ----------------------------------------------------------------------------
# libparse.py : a small reader for Liberty groups and attributes
# ----------------------------------------------------------------------------
import re
from collections import deque
from dataclasses import dataclass, field
from functools import lru_cache

from lucap.errors import InputError

TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"/]+|/(?!\*)', re.S)


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def find(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or (group.args and group.args[0] == name)):
                return group
        return None

    def number(self, name):
        try:
            return float(self.attributes[name])
        except (KeyError, ValueError):
            raise InputError(f"Liberty group {self.kind}({', '.join(self.args)}) has no number {name}") from None


def spans(text):
    """(token, start, end) of each token, with white space, comments and line continuations left out."""
    position = 0
    for match in TOKEN.finditer(text):
        if match.start() != position:
            raise InputError(f"Liberty text cannot be read at character {position}: {text[position:position + 40]!r}")
        position = match.end()
        token = match.group(0)
        if token.isspace() or token.startswith("/*") or token.startswith("//") or token == "\\\n":
            continue
        yield token, match.start(), match.end()
    if position != len(text):
        raise InputError(f"Liberty text cannot be read at character {position}")


def tokens(text):
    for token, _, _ in spans(text):
        yield token


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text):
    """The top group of a Liberty text; nothing may follow it."""
    stream = list(tokens(text))
    group, end = _group(stream, 0)
    if end != len(stream):
        raise InputError(f"Liberty text goes on after its top group: {' '.join(stream[end:end + 3])}")
    return group


def _group(stream, at):
    try:
        kind, opening = stream[at], stream[at + 1]
    except IndexError:
        raise InputError("Liberty text ends inside a group") from None
    if opening != "(":
        raise InputError(f"Liberty group {kind} has no argument list")
    args, at = _arguments(stream, at + 2)
    if at >= len(stream) or stream[at] != "{":
        raise InputError(f"Liberty group {kind} has no body")
    group = Group(kind, args)
    at += 1
    while True:
        if at >= len(stream):
            raise InputError(f"Liberty group {kind} is not closed")
        token = stream[at]
        if token == "}":
            return group, at + 1
        following = stream[at + 1] if at + 1 < len(stream) else ""
        if following == ":":
            value, at = _simple(stream, at + 2)
            group.attributes[token] = value
        elif following == "(":
            args, after = _arguments(stream, at + 2)
            if after < len(stream) and stream[after] == "{":
                child, at = _group(stream, at)
                group.groups.append(child)
            else:
                group.complex.setdefault(token, []).append(args)
                at = after + 1 if after < len(stream) and stream[after] == ";" else after
        else:
            raise InputError(f"Liberty statement '{token} {following}' cannot be read in group {kind}")


def _arguments(stream, at):
    args, current = [], []
    while at < len(stream) and stream[at] != ")":
        if stream[at] == ",":
            args.append(" ".join(current))
            current = []
        else:
            current.append(_unquote(stream[at]))
        at += 1
    if at >= len(stream):
        raise InputError("Liberty argument list is not closed")
    if current:
        args.append(" ".join(current))
    return args, at + 1


def _simple(stream, at):
    """One value token, then ';'."""
    if at + 1 >= len(stream) or stream[at] in "{}();:," or stream[at + 1] != ";":
        near = " ".join(stream[at:at + 3])
        raise InputError(f"Liberty attribute value is not one token ended by ';' near '{near}'")
    return _unquote(stream[at]), at + 2


def floats(text):
    """The numbers of an index or values string."""
    try:
        return [float(word) for word in re.split(r"[,\s]+", text.strip()) if word]
    except ValueError:
        raise InputError(f"Liberty list {text[:40]!r} holds a word that is not a number") from None


def cells(text):
    """(name, start, end) of each cell group directly inside the top group, in the order of the text."""
    depth, recent, current = 0, deque(maxlen=5), None
    for token, start, end in spans(text):
        recent.append((token, start))
        if token == "{":
            depth += 1
            words = [word for word, _ in recent]
            if depth == 2 and len(words) == 5 and words[0] == "cell" and words[1] == "(" and words[3] == ")" \
                    and words[2] not in "(){}:;,":
                current = _unquote(words[2]), recent[0][1]
        elif token == "}":
            depth -= 1
            if current and depth == 1:
                yield current[0], current[1], end
                current = None
    if current:
        raise InputError(f"cell {current[0]} is not closed in the Liberty text")


@lru_cache(maxsize=4)
def _cell_spans(text):
    # a kit Liberty takes seconds to tokenise, and its cells are looked up one at a time
    found = {}
    for name, start, end in cells(text):
        found.setdefault(name, (start, end))
    return found


def cell_text(text, name):
    """The text of one cell group, or None where the text holds no such cell."""
    span = _cell_spans(text).get(name)
    return None if span is None else text[span[0]:span[1]]


def header_text(text):
    """The library group without its cells."""
    first = next(cells(text), None)
    if first:
        return text[:first[1]] + "\n}\n"
    last = None
    for last in spans(text):
        pass
    if last is None or last[0] != "}":
        raise InputError("Liberty text does not end with the library's closing brace")
    return text[:last[1]] + "\n}\n"
