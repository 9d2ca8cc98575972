import itertools
import re
from dataclasses import dataclass


class LogicError(ValueError):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*|[01])|([!&|^()'*+])|(\S))")


def tokenize(text):
    tokens = []
    for name, operator, junk in TOKEN.findall(text):
        if junk:
            raise LogicError(f"function {text!r}: unexpected {junk!r}")
        tokens.append(name or operator)
    return tokens


class Parser:
    """Liberty function syntax: ! and postfix ' for not, & * or juxtaposition for and, | + for or, ^ for xor."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokenize(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise LogicError(f"function {self.text!r}: ends early")
        self.position += 1
        return token

    def parse(self):
        tree = self.parse_or()
        if self.peek() is not None:
            raise LogicError(f"function {self.text!r}: unexpected {self.peek()!r}")
        return tree

    def parse_or(self):
        tree = self.parse_xor()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.parse_xor())
        return tree

    def parse_xor(self):
        tree = self.parse_and()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.parse_and())
        return tree

    def parse_and(self):
        tree = self.parse_not()
        while self.peek() is not None and self.peek() not in ("|", "+", "^", ")", "'"):
            if self.peek() in ("&", "*"):
                self.take()
            tree = ("and", tree, self.parse_not())
        return tree

    def parse_not(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.parse_not())
        tree = self.parse_atom()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def parse_atom(self):
        token = self.take()
        if token == "(":
            tree = self.parse_or()
            if self.take() != ")":
                raise LogicError(f"function {self.text!r}: unbalanced parenthesis")
            return tree
        if token in ("1", "0"):
            return ("const", token == "1")
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            return ("pin", token)
        raise LogicError(f"function {self.text!r}: unexpected {token!r}")


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise LogicError(f"pin {tree[1]} has no value")
        return bool(values[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins_of(branch) for branch in tree[1:]))


@dataclass(frozen=True)
class ArcState:
    pin: str  # switching input
    sides: tuple  # ((pin, level), ...) in input order
    sense: str  # positive_unate or negative_unate for this state
    output: str = ""  # named only for a cell with more than one output

    @property
    def label(self):
        head = f"{self.pin}-{self.output}" if self.output else self.pin
        if not self.sides:
            return head
        return head + "_" + "".join(f"{name}{level}" for name, level in self.sides)

    @property
    def when(self):
        return "&".join(name if level else "!" + name for name, level in self.sides)

    @property
    def sdf_cond(self):
        return " && ".join(f"{name} == 1'b{level}" for name, level in self.sides)


def arc_states(function, inputs, output=""):
    """Every side state in which the input moves the output, with the sense in that state.
    A cell with more than one output names the output, which then appears in each label."""
    tree = Parser(function).parse()
    unknown = pins_of(tree) - set(inputs)
    if unknown:
        raise LogicError(f"function {function!r} names pins {sorted(unknown)} that are not inputs")
    states = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            values = dict(zip(others, levels))
            low = evaluate(tree, {**values, pin: 0})
            high = evaluate(tree, {**values, pin: 1})
            if low == high:
                continue
            sense = "positive_unate" if high else "negative_unate"
            states.append(ArcState(pin, tuple(zip(others, levels)), sense, output))
    return states


def pin_sense(states, pin, output=""):
    senses = {state.sense for state in states if state.pin == pin and state.output == output}
    if not senses:
        raise LogicError(f"pin {pin} never moves the output")
    return senses.pop() if len(senses) == 1 else "non_unate"


def truth_states(inputs):
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def state_condition(values):
    return "&".join(name if level else "!" + name for name, level in values.items())
