# ----------------------------------------------------------------------------
# sense.py : Liberty functions, their timing sense and conditions
# ----------------------------------------------------------------------------
import itertools
import re

from lucap.errors import InputError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*|[0-9]+)|([!&|^()*+'])|(\S))")
SENSES = {(True, False): "positive_unate", (False, True): "negative_unate", (True, True): "non_unate"}


# ---- expression parser -----------------------------------------------------
def tokens(text):
    found = []
    for match in TOKEN.finditer(text):
        name, operator, other = match.groups()
        if other is not None:
            raise InputError(f"the function {text!r} holds {other!r}, which is no Liberty operator")
        if name is not None or operator is not None:
            found.append(name or operator)
    return found


class Parser:
    """Liberty's boolean syntax: ! and postfix ' for not, & * or a space for and, | + for or, ^ for xor."""

    def __init__(self, text, names):
        self.text, self.names = text, set(names)
        self.items = tokens(text)
        self.at = 0

    def fail(self, what):
        raise InputError(f"the function {self.text!r} {what}")

    def peek(self):
        return self.items[self.at] if self.at < len(self.items) else None

    def take(self):
        item = self.peek()
        self.at += 1
        return item

    def parse(self):
        if not self.items:
            self.fail("is empty")
        tree = self.disjunction()
        if self.peek() is not None:
            self.fail(f"has {self.peek()!r} where it should end")
        return tree

    def disjunction(self):
        tree = self.exclusive()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.conjunction()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.conjunction())
        return tree

    def conjunction(self):
        tree = self.negation()
        while self.peek() in ("&", "*") or self.starts_operand():
            if self.peek() in ("&", "*"):
                self.take()
            tree = ("and", tree, self.negation())
        return tree

    def starts_operand(self):
        item = self.peek()
        return item is not None and (item in ("!", "(") or item not in "&*|+^)'")

    def negation(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.negation())
        tree = self.operand()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def operand(self):
        item = self.take()
        if item is None:
            self.fail("ends where an operand should follow")
        if item == "(":
            tree = self.disjunction()
            if self.take() != ")":
                self.fail("has an unclosed parenthesis")
            return tree
        if item in ("0", "1"):
            return ("const", item == "1")
        if item in self.names:
            return ("pin", item)
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", item):
            self.fail(f"names {item}, which is not an input of the cell")
        self.fail(f"has {item!r} where an operand should be")


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        return levels[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def parse(text, names):
    return Parser(text, names).parse()


# ---- timing sense and conditions -------------------------------------------
def timing_sense(function, pin, inputs, state=None):
    """positive_unate, negative_unate or non_unate of an output's function for one pin, over every state of
    the other inputs that state (a {name: level} part of one) allows. A pin that moves the output in none
    of them has no sense and fails."""
    if pin not in inputs:
        raise InputError(f"{pin} is not an input of the cell ({', '.join(inputs)})")
    tree = parse(function, inputs)
    fixed = {name: bool(level) for name, level in (state or {}).items()}
    if unknown := sorted(set(fixed) - set(inputs) | ({pin} & set(fixed))):
        raise InputError(f"the side state names {', '.join(unknown)}, which is not another input of the cell")
    others = [name for name in inputs if name != pin and name not in fixed]
    rises = falls = False
    for levels in itertools.product((False, True), repeat=len(others)):
        side = {**fixed, **dict(zip(others, levels))}
        low, high = evaluate(tree, {**side, pin: False}), evaluate(tree, {**side, pin: True})
        rises |= high and not low
        falls |= low and not high
    if not (rises or falls):
        raise InputError(f"the function {function!r} does not depend on {pin}, so it has no timing sense")
    return SENSES[(rises, falls)]


def when(state):
    """Liberty's when of a side state, ((name, level), ...)."""
    return "&".join(f"{'' if level else '!'}{name}" for name, level in state) or "1"


def sdf_cond(state):
    """The SDF condition of a side state, in Verilog syntax."""
    return " && ".join(f"{name} == 1'b{1 if level else 0}" for name, level in state) or "1'b1"
