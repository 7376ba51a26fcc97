"""Liberty function strings (! & | ^, parentheses): their inputs and their value."""


class FunctionError(ValueError):
    pass


def _tokens(text):
    tokens = []
    index = 0
    while index < len(text):
        char = text[index]
        if char.isspace():
            index += 1
        elif char in "!&|^()":
            tokens.append(char)
            index += 1
        elif char.isalnum() or char == "_":
            start = index
            while index < len(text) and (text[index].isalnum() or text[index] == "_"):
                index += 1
            tokens.append(text[start:index])
        else:
            raise FunctionError(f"unexpected {char!r} in function {text!r}")
    return tokens


def _parse(text):
    """A tree of tuples: ("name", N), ("const", 0|1), ("not", t), (op, t, t)."""
    tokens = _tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        token = peek()
        if token is None:
            raise FunctionError(f"function {text!r} ends early")
        if token == "!":
            take()
            return ("not", primary())
        if token == "(":
            take()
            inner = binary(0)
            if peek() != ")":
                raise FunctionError(f"unclosed parenthesis in {text!r}")
            take()
            return inner
        if token in "&|^)":
            raise FunctionError(f"unexpected {token!r} in function {text!r}")
        take()
        if token in ("0", "1"):
            return ("const", int(token))
        return ("name", token)

    levels = ["|", "^", "&"]

    def binary(level):
        if level == len(levels):
            return primary()
        tree = binary(level + 1)
        while peek() == levels[level]:
            take()
            tree = (levels[level], tree, binary(level + 1))
        return tree

    tree = binary(0)
    if position != len(tokens):
        raise FunctionError(f"trailing {tokens[position]!r} in function {text!r}")
    return tree


def names(text):
    found = []

    def walk(tree):
        if tree[0] == "name" and tree[1] not in found:
            found.append(tree[1])
        for branch in tree[1:]:
            if isinstance(branch, tuple):
                walk(branch)

    walk(_parse(text))
    return found


def evaluate(text, values):
    def walk(tree):
        kind = tree[0]
        if kind == "const":
            return tree[1]
        if kind == "name":
            if tree[1] not in values:
                raise FunctionError(f"no value for {tree[1]} in {text!r}")
            return int(bool(values[tree[1]]))
        if kind == "not":
            return 1 - walk(tree[1])
        left, right = walk(tree[1]), walk(tree[2])
        return {"&": left & right, "|": left | right, "^": left ^ right}[kind]

    return walk(_parse(text))
