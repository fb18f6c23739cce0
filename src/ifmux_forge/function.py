"""Liberty function attributes: a boolean expression of pin names, parsed to be evaluated."""

import re
from collections import namedtuple

# Lexical classes
WORD = re.compile(r"[A-Za-z0-9_]+")
# after its first letter a pin name may hold the other characters of a netlist node, as a bus bit A[0] does
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.\[\]<>]*")
SPACE = " \t\n\r\f\v"
OPERATORS = "!'^&*|+()"
BINARY = ("^", "&", "*", "|", "+")
VERILOG = {"and": " & ", "or": " | ", "xor": " ^ "}
OPERAND_STARTS = ("name", "constant", "(", "!")
# Brackets are the parser's only recursion; a deeper text fails as a FunctionError, not a RecursionError.
MAX_DEPTH = 64

Token = namedtuple("Token", "kind text column")


class FunctionError(ValueError):
    """A text that is no Liberty function; column is the 1-based column of the fault, None for an empty text."""

    def __init__(self, message, column=None):
        self.column = column
        super().__init__(message if column is None else f"{message} at column {column}")


class Function:
    def __init__(self, text, tree, pins):
        self.text, self.pins, self._tree = text, frozenset(pins), tree

    def __repr__(self):
        return f"Function({self.text!r})"

    def evaluate(self, values):
        """The output for a dict from pin name to bool; every pin of the function must be in it."""
        return value(self._tree, values)

    def verilog(self, name=str):
        """The function as a Verilog expression; name turns a pin name into its Verilog identifier."""
        return verilog(self._tree, name, nested=False)


def parse(text):
    parser = Parser(text)
    tree = parser.either()
    if parser.token is not None:
        raise FunctionError(f"unexpected {parser.token.text!r}", parser.token.column)
    return Function(text, tree, parser.pins)


def scan(text):
    position = 0
    while position < len(text):
        character, column = text[position], position + 1
        if character in SPACE:
            position += 1
        elif character in OPERATORS:
            yield Token(character, character, column)
            position += 1
        elif character.isascii() and (character.isalpha() or character == "_"):
            word = NAME.match(text, position).group()
            position += len(word)
            yield Token("name", word, column)
        elif character.isascii() and character.isdigit():
            word = WORD.match(text, position).group()
            position += len(word)
            if word in ("0", "1"):
                yield Token("constant", word, column)
            elif word.isdigit():
                raise FunctionError(f"constant {word!r} is neither 0 nor 1", column)
            else:
                raise FunctionError(f"name {word!r} begins with a digit", column)
        else:
            raise FunctionError(f"unknown character {character!r}", column)


class Parser:
    def __init__(self, text):
        self.tokens = scan(text)
        self.previous, self.token = None, next(self.tokens, None)
        self.pins = set()
        self.depth = 0

    def at(self, *kinds):
        return self.token is not None and self.token.kind in kinds

    def advance(self):
        self.previous, self.token = self.token, next(self.tokens, None)
        return self.previous

    # Precedence levels, loosest first
    def either(self):
        operands = [self.both()]
        while self.at("|", "+"):
            self.advance()
            operands.append(self.both())
        return operands[0] if len(operands) == 1 else ("or", *operands)

    def both(self):
        operands = [self.exclusive()]
        while self.at("&", "*", *OPERAND_STARTS):
            if self.at("&", "*"):
                self.advance()
            operands.append(self.exclusive())
        return operands[0] if len(operands) == 1 else ("and", *operands)

    def exclusive(self):
        operands = [self.inverted()]
        while self.at("^"):
            self.advance()
            operands.append(self.inverted())
        return operands[0] if len(operands) == 1 else ("xor", *operands)

    def inverted(self):
        inversions = 0
        while self.at("!"):
            self.advance()
            inversions += 1
        tree = self.primary()
        while self.at("'"):
            self.advance()
            inversions += 1
        return ("not", tree) if inversions % 2 else tree

    def primary(self):
        if not self.at("name", "constant", "("):
            raise self.missing()
        token = self.advance()
        if token.kind == "name":
            self.pins.add(token.text)
            return ("pin", token.text)
        if token.kind == "constant":
            return ("constant", token.text == "1")

        # Bracketed expression
        if self.depth == MAX_DEPTH:
            raise FunctionError(f"brackets nested deeper than {MAX_DEPTH}", token.column)
        self.depth += 1
        tree = self.either()
        self.depth -= 1
        if not self.at(")"):
            raise FunctionError("unclosed '(' opened", token.column)
        self.advance()
        return tree

    def missing(self):
        """The fault where an operand should start; the token before is none, '(', '!' or a binary operator."""
        before, token = self.previous, self.token
        if before is not None and before.kind in (*BINARY, "!"):
            return FunctionError(f"missing operand after {before.text!r}", before.column)
        if token is None and before is None:
            return FunctionError("empty function")
        if token is None:
            return FunctionError("unclosed '(' opened", before.column)
        if token.kind == ")" and before is None:
            return FunctionError("unexpected ')'", token.column)
        if token.kind == ")":
            return FunctionError("empty brackets", before.column)
        return FunctionError(f"missing operand before {token.text!r}", token.column)


def value(tree, values):
    kind = tree[0]
    if kind == "pin":
        return bool(values[tree[1]])
    if kind == "constant":
        return tree[1]

    # Every operand is evaluated, so a missing pin raises KeyError whatever the others are.
    operands = [value(operand, values) for operand in tree[1:]]
    if kind == "not":
        return not operands[0]
    if kind == "and":
        return all(operands)
    if kind == "or":
        return any(operands)
    return sum(operands) % 2 == 1


def verilog(tree, name, nested=True):
    # Liberty binds ^ tighter than &, and Verilog the other way round, so every inner operation is bracketed.
    kind = tree[0]
    if kind == "pin":
        return name(tree[1])
    if kind == "constant":
        return "1'b1" if tree[1] else "1'b0"
    if kind == "not":
        return "~" + verilog(tree[1], name)
    text = VERILOG[kind].join(verilog(operand, name) for operand in tree[1:])
    return f"({text})" if nested else text
