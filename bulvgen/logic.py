import itertools
import re

from bulvgen.errors import InputError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|()]))")


def parse(text):
    """A Liberty function of pin names with ! & | and parentheses, as a nested tuple."""
    tokens = []
    position = 0
    while position < len(text.rstrip()):
        match = TOKEN.match(text, position)
        if not match:
            raise InputError(f"function {text!r}: cannot read {text[position:].strip()!r}")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
    if not tokens:
        raise InputError("function is empty")

    def expression(k):
        tree, k = term(k)
        while k < len(tokens) and tokens[k] == "|":
            right, k = term(k + 1)
            tree = ("or", tree, right)
        return tree, k

    def term(k):
        tree, k = factor(k)
        while k < len(tokens) and tokens[k] == "&":
            right, k = factor(k + 1)
            tree = ("and", tree, right)
        return tree, k

    def factor(k):
        if k >= len(tokens):
            raise InputError(f"function {text!r} ends too early")
        token = tokens[k]
        if token == "!":
            inner, k = factor(k + 1)
            return ("not", inner), k
        if token == "(":
            inner, k = expression(k + 1)
            if k >= len(tokens) or tokens[k] != ")":
                raise InputError(f"function {text!r} has an unclosed parenthesis")
            return inner, k + 1
        if token in "&|)":
            raise InputError(f"function {text!r} has {token!r} where a pin or ! was expected")
        return ("pin", token), k + 1

    tree, end = expression(0)
    if end != len(tokens):
        raise InputError(f"function {text!r} has {tokens[end]!r} left over")
    return tree


def pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    return set().union(*(pins(branch) for branch in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise InputError(f"no value for pin {tree[1]}")
        return bool(values[tree[1]])
    if kind == "not":
        return not evaluate(tree[1], values)
    if kind == "and":
        return evaluate(tree[1], values) and evaluate(tree[2], values)
    return evaluate(tree[1], values) or evaluate(tree[2], values)


def verilog(tree):
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "not":
        return "~" + verilog(tree[1])
    operator = " & " if kind == "and" else " | "
    return "(" + verilog(tree[1]) + operator + verilog(tree[2]) + ")"


def states(names):
    """Every assignment of 0 and 1 to names, the first name changing slowest."""
    return [dict(zip(names, values)) for values in itertools.product((0, 1), repeat=len(names))]


def condition(values):
    """Liberty 'when' text of a state, such as A&!B."""
    return "&".join(name if value else "!" + name for name, value in values.items())


def sensitising(tree, pin, inputs):
    """States of the other inputs in which a change of pin changes the function."""
    others = [name for name in inputs if name != pin]
    return [side for side in states(others)
            if evaluate(tree, {**side, pin: 0}) != evaluate(tree, {**side, pin: 1})]


def sense(tree, pin, inputs):
    """positive_unate, negative_unate or non_unate for the arc from pin."""
    directions = {evaluate(tree, {**side, pin: 1}) for side in sensitising(tree, pin, inputs)}
    if not directions:
        raise InputError(f"the function does not depend on {pin}")
    if directions == {True}:
        return "positive_unate"
    if directions == {False}:
        return "negative_unate"
    return "non_unate"
