# ----------------------------------------------------------------------------
# libparse.py : a small reader for Liberty groups and attributes
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass, field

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


def tokens(text):
    position = 0
    for match in TOKEN.finditer(text):
        if match.start() != position:
            raise InputError(f"Liberty text cannot be read at character {position}: {text[position:position + 40]!r}")
        position = match.end()
        token = match.group(0)
        if token.isspace() or token.startswith("/*") or token.startswith("//") or token == "\\\n":
            continue
        yield token
    if position != len(text):
        raise InputError(f"Liberty text cannot be read at character {position}")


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


def cell_text(text, name):
    """The text of one cell group, found by brace matching."""
    match = re.search(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text)
    if not match:
        return None
    depth, at = 0, match.end() - 1
    for at in range(match.end() - 1, len(text)):
        if text[at] == "{":
            depth += 1
        elif text[at] == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():at + 1]
    raise InputError(f"cell {name} is not closed in the Liberty text")


def header_text(text):
    """The library group without its cells."""
    first = re.search(r'\bcell\s*\(', text)
    if first:
        return text[:first.start()] + "\n}\n"
    body = text.rstrip()
    if not body.endswith("}"):
        raise InputError("Liberty text does not end with the library's closing brace")
    return body[:-1] + "\n}\n"
