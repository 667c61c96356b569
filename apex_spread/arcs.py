from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from typing import Callable, Mapping, Sequence


class ArcError(Exception):
    pass


Evaluator = Callable[[Mapping[str, int]], int]

_TOKEN = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)|([0-9]+)|(\S)")
_AND = ("&", "*")
_OR = ("|", "+")


# TOKENS

def _tokenize(text: str) -> list[tuple[str, str, int]]:
    tokens = []
    for match in _TOKEN.finditer(text):
        name, number, symbol = match.groups()
        column = match.start()
        if name is not None:
            tokens.append(("name", name, column))
        elif number is not None:
            if number not in ("0", "1"):
                raise ArcError(f"function {text!r}: bad constant {number!r} at column {column}")
            tokens.append(("const", number, column))
        elif symbol in "!'&*|+^()":
            tokens.append(("op", symbol, column))
        else:
            raise ArcError(f"function {text!r}: unexpected character {symbol!r} at column {column}")
    return tokens


# PARSER

def _invert(inner: Evaluator) -> Evaluator:
    return lambda levels: 1 - inner(levels)


class _Parser:
    # Precedence follows the Liberty Reference Manual for the function
    # attribute: inversion first, then XOR, then AND, then OR.

    def __init__(self, text: str):
        self.text = text
        self.tokens = _tokenize(text)
        self.index = 0
        self.pins: list[str] = []

    def fail(self, message: str) -> ArcError:
        if self.index < len(self.tokens):
            where = f"at column {self.tokens[self.index][2]}"
        else:
            where = "at end of text"
        return ArcError(f"function {self.text!r}: {message} {where}")

    def peek(self) -> tuple[str, str, int] | None:
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return None

    def take_op(self, symbols: Sequence[str]) -> bool:
        token = self.peek()
        if token is not None and token[0] == "op" and token[1] in symbols:
            self.index += 1
            return True
        return False

    def starts_factor(self) -> bool:
        token = self.peek()
        if token is None:
            return False
        return token[0] in ("name", "const") or token[1] in ("!", "(")

    def parse(self) -> Evaluator:
        if not self.tokens:
            raise ArcError(f"function {self.text!r}: empty expression")
        tree = self.parse_or()
        if self.peek() is not None:
            raise self.fail(f"unexpected {self.peek()[1]!r}")
        return tree

    def parse_or(self) -> Evaluator:
        terms = [self.parse_and()]
        while self.take_op(_OR):
            terms.append(self.parse_and())
        if len(terms) == 1:
            return terms[0]
        return lambda levels: int(any(term(levels) for term in terms))

    def parse_and(self) -> Evaluator:
        factors = [self.parse_xor()]
        while True:
            if self.take_op(_AND):
                factors.append(self.parse_xor())
            elif self.starts_factor():
                factors.append(self.parse_xor())
            else:
                break
        if len(factors) == 1:
            return factors[0]
        return lambda levels: int(all(factor(levels) for factor in factors))

    def parse_xor(self) -> Evaluator:
        operands = [self.parse_unary()]
        while self.take_op(("^",)):
            operands.append(self.parse_unary())
        if len(operands) == 1:
            return operands[0]

        def evaluate(levels: Mapping[str, int]) -> int:
            value = 0
            for operand in operands:
                value ^= operand(levels)
            return value

        return evaluate

    def parse_unary(self) -> Evaluator:
        if self.take_op(("!",)):
            return _invert(self.parse_unary())
        value = self.parse_primary()
        while self.take_op(("'",)):
            value = _invert(value)
        return value

    def parse_primary(self) -> Evaluator:
        token = self.peek()
        if token is None:
            raise self.fail("missing operand")
        kind, word, _ = token
        if kind == "const":
            self.index += 1
            constant = int(word)
            return lambda levels: constant
        if kind == "name":
            self.index += 1
            if word not in self.pins:
                self.pins.append(word)
            return self.pin_reader(word)
        if word == "(":
            self.index += 1
            inner = self.parse_or()
            if not self.take_op((")",)):
                raise self.fail("missing ')'")
            return inner
        raise self.fail(f"unexpected {word!r}")

    def pin_reader(self, pin: str) -> Evaluator:
        text = self.text

        def read(levels: Mapping[str, int]) -> int:
            try:
                return 1 if levels[pin] else 0
            except KeyError:
                raise ArcError(f"function {text!r}: no level given for pin {pin!r}") from None

        return read


def parse_function(text: str) -> Evaluator:
    return _Parser(text).parse()


def function_inputs(text: str) -> list[str]:
    parser = _Parser(text)
    parser.parse()
    return list(parser.pins)


# TIMING GROUPS

@dataclass(frozen=True)
class TimingGroup:
    output: str
    related_pin: str
    timing_sense: str  # positive_unate or negative_unate
    states: tuple[tuple[tuple[str, int], ...], ...]  # other inputs' levels, sorted by pin

    @property
    def timing_type(self) -> str:
        return "combinational"

    def label(self) -> str:
        return f"{self.output}:{self.related_pin}:{self.timing_sense}"


_SENSES = ("positive_unate", "negative_unate")


def timing_groups(inputs: Sequence[str], functions: Mapping[str, str]) -> list[TimingGroup]:
    inputs = list(inputs)
    if len(set(inputs)) != len(inputs):
        raise ArcError(f"repeated pin in inputs {inputs}")

    groups = []
    for output, text in functions.items():
        evaluate = parse_function(text)
        unknown = [pin for pin in function_inputs(text) if pin not in inputs]
        if unknown:
            raise ArcError(f"function {text!r} of {output} uses pins {unknown} not among inputs {inputs}")

        found = []
        for pin in inputs:
            others = [other for other in inputs if other != pin]
            by_sense: dict[str, list[tuple[tuple[str, int], ...]]] = {sense: [] for sense in _SENSES}

            # first pin in inputs order is the most significant bit
            for bits in itertools.product((0, 1), repeat=len(others)):
                levels = dict(zip(others, bits))
                low = evaluate({**levels, pin: 0})
                high = evaluate({**levels, pin: 1})
                if low == high:
                    continue
                sense = "positive_unate" if high else "negative_unate"
                by_sense[sense].append(tuple(sorted(levels.items())))

            for sense in _SENSES:
                if by_sense[sense]:
                    found.append(TimingGroup(output, pin, sense, tuple(by_sense[sense])))

        if not found:
            raise ArcError(f"output {output} has no timing arc, function {text!r} is constant")
        groups.extend(found)
    return groups
