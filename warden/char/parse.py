import dataclasses
import pathlib
import re

TOKEN = re.compile(r"""
    (?P<newline>\n)
  | (?P<space>[ \t\r\f]+)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\\n]|\\[ \t\r]*\n|\\[^\n])*")
  | (?P<punctuation>[{}():;,])
  | (?P<word>(?:[^\s{}():;,"\\/\[]|/(?!\*)|\[[^\]\s]*\])+)
""", re.VERBOSE | re.DOTALL)
CONTINUATION = re.compile(r"\\[ \t\r]*\n")
NUMBER_SEPARATOR = re.compile(r"[,\s]+")


class LibertyError(Exception):
    def __init__(self, message, line=None, source=None):
        super().__init__(message)
        self.message = message
        self.line = line
        self.source = source

    def __str__(self):
        where = ":".join(str(part) for part in (self.source, self.line) if part is not None)
        return f"{where}: {self.message}" if where else self.message


@dataclasses.dataclass
class Table:
    """A lookup table. A table with index_1 only gives one-value rows, a scalar one [[value]]."""
    variables: list
    index_1: list
    index_2: list
    values: list


@dataclasses.dataclass
class Token:
    kind: str
    text: str
    line: int


@dataclasses.dataclass(eq=False)
class Group:
    kind: str
    args: list
    attributes: dict = dataclasses.field(default_factory=dict)
    groups: list = dataclasses.field(default_factory=list)
    line: int = 0
    lines: dict = dataclasses.field(default_factory=dict, repr=False)
    statements: list = dataclasses.field(default_factory=list, repr=False)
    parent: "Group" = dataclasses.field(default=None, repr=False)

    @property
    def name(self):
        return self.args[0] if self.args else None

    def all(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.name == name)]

    def find(self, kind, name=None):
        """The one child group of this kind and name, None if there is none."""
        found = self.all(kind, name)
        if len(found) > 1:
            label = kind if name is None else f"{kind} ({name})"
            raise LibertyError(f"{len(found)} groups {label} in {self.label()}, lines "
                               + ", ".join(str(group.line) for group in found), found[1].line)
        return found[0] if found else None

    def every(self, name):
        """The values of an attribute in the order written; complex ones such as fanout_length repeat."""
        return [value for key, value, _ in self.statements if key == name]

    def label(self):
        return f"{self.kind} ({', '.join(self.args)})"

    def root(self):
        group = self
        while group.parent is not None:
            group = group.parent
        return group

    def template(self):
        """The library's *_template group named by this table, None if it has none."""
        if not self.args or self.args[0] == "scalar":
            return None
        found = [group for group in self.root().groups
                 if group.kind.endswith("_template") and group.name == self.args[0]]
        if len(found) > 1:
            raise LibertyError(f"{len(found)} templates named {self.args[0]}", self.line)
        return found[0] if found else None

    def table(self):
        if "values" not in self.attributes:
            raise LibertyError(f"{self.label()} has no values", self.line)
        template = self.template()
        if template is None and self.name != "scalar" and "index_1" not in self.attributes:
            raise LibertyError(f"{self.label()} names no template of the library and has no index_1",
                               self.line)
        own = [self] if template is None else [self, template]
        if any("index_3" in group.attributes or "variable_3" in group.attributes for group in own):
            raise LibertyError(f"{self.label()} has three dimensions; such tables are not read",
                               self.line)
        variables = [template.attributes[key] for key in ("variable_1", "variable_2")
                     if template is not None and key in template.attributes]
        index_1, index_2 = (next((group.numbers(key, group.attributes[key]) for group in own
                                  if key in group.attributes), [])
                            for key in ("index_1", "index_2"))
        rows = self.numbers("values", self.attributes["values"])
        line = self.lines["values"]
        if index_2 and not index_1:
            raise LibertyError(f"{self.label()} has index_2 but no index_1", self.line)
        if not index_1:
            if len(rows) != 1 or len(rows[0]) != 1:
                raise LibertyError(f"{self.label()} has no index but {sum(map(len, rows))} values", line)
            return Table(variables, [], [], rows)
        if not index_2:
            if len(rows) != 1 or len(rows[0]) != len(index_1):
                raise LibertyError(f"{self.label()} needs one row of {len(index_1)} values for index_1, "
                                   f"found rows of {', '.join(str(len(row)) for row in rows)}", line)
            return Table(variables, index_1, [], [[value] for value in rows[0]])
        if len(rows) != len(index_1):
            raise LibertyError(f"{self.label()} has {len(rows)} rows of values for "
                               f"{len(index_1)} entries of index_1", line)
        for number, row in enumerate(rows, 1):
            if len(row) != len(index_2):
                raise LibertyError(f"{self.label()} row {number} has {len(row)} values for "
                                   f"{len(index_2)} entries of index_2", line)
        return Table(variables, index_1, index_2, rows)

    def numbers(self, key, value):
        """An index as a list of floats, values as a list of rows."""
        strings = value if isinstance(value, list) else [value]
        rows = []
        for string in strings:
            try:
                rows.append([float(word) for word in NUMBER_SEPARATOR.split(string.strip()) if word])
            except ValueError:
                raise LibertyError(f"{key} of {self.label()} is not a list of numbers: {string!r}",
                                   self.lines.get(key, self.line)) from None
        return rows if key == "values" else [value for row in rows for value in row]


def tokens(text):
    line = 1
    position = 0
    while position < len(text):
        found = TOKEN.match(text, position)
        if found is None:
            if text[position] == '"':
                raise LibertyError("unterminated string", line)
            if text.startswith("/*", position):
                raise LibertyError("unterminated comment", line)
            raise LibertyError(f"stray character {text[position]!r}", line)
        kind = found.lastgroup
        if kind in ("string", "punctuation", "word"):
            yield Token(kind, found.group(), line)
        line += found.group().count("\n")
        position = found.end()
    yield Token("end", "", line)


class Parser:
    def __init__(self, text):
        self.tokens = list(tokens(text))
        self.position = 0

    def peek(self):
        return self.tokens[self.position]

    def take(self):
        token = self.tokens[self.position]
        if token.kind != "end":
            self.position += 1
        return token

    def expect(self, text, after):
        token = self.take()
        if token.text != text or token.kind != "punctuation":
            raise LibertyError(f"stray token {describe(token)} after {after}, expected '{text}'",
                               token.line)
        return token

    def end_of_attribute(self, value, after):
        """A semicolon, or the end of the line as the SRAM and IO libraries of the kit have it."""
        token = self.peek()
        if token.text == ";" and token.kind == "punctuation":
            self.take()
        elif token.line == value.line + value.text.count("\n"):
            raise LibertyError(f"stray token {describe(token)} after {after}, expected ';'", token.line)

    def library(self):
        name = self.take()
        if name.kind == "end":
            raise LibertyError("no library group", name.line)
        if name.text != "library" or name.kind != "word":
            raise LibertyError(f"stray token {describe(name)}, expected library", name.line)
        self.expect("(", "library")
        group = self.statement_after_args(name, None)
        token = self.take()
        if token.kind != "end":
            if token.text == "}":
                raise LibertyError("unbalanced braces: '}' closes no group", token.line)
            raise LibertyError(f"stray token {describe(token)} after the library group", token.line)
        return group

    def body(self, group):
        while True:
            token = self.take()
            if token.kind == "end":
                raise LibertyError(f"unbalanced braces: {group.label()} opened on line {group.line} "
                                   "is not closed", token.line)
            if token.text == "}" and token.kind == "punctuation":
                if self.peek().text == ";" and self.peek().kind == "punctuation":
                    self.take()
                return
            if token.kind != "word":
                raise LibertyError(f"stray token {describe(token)} in {group.label()}", token.line)
            after = self.take()
            if after.text == ":" and after.kind == "punctuation":
                value = self.take()
                if value.kind not in ("word", "string"):
                    raise LibertyError(f"stray token {describe(value)} as the value of {token.text}",
                                       value.line)
                self.end_of_attribute(value, f"{token.text} : {value.text}")
                add(group, token.text, unquote(value), token.line)
            elif after.text == "(" and after.kind == "punctuation":
                self.statement_after_args(token, group)
            else:
                raise LibertyError(f"stray token {describe(after)} after {token.text}", after.line)

    def statement_after_args(self, name, parent):
        """A group or a complex attribute, from the token after its '('."""
        args = []
        while True:
            token = self.take()
            if token.text == ")" and token.kind == "punctuation" and not args:
                break
            if token.kind not in ("word", "string"):
                raise LibertyError(f"stray token {describe(token)} in the arguments of {name.text}",
                                   token.line)
            args.append(unquote(token))
            token = self.take()
            if token.text == ")" and token.kind == "punctuation":
                break
            if token.text != "," or token.kind != "punctuation":
                raise LibertyError(f"stray token {describe(token)} in the arguments of {name.text}",
                                   token.line)
        token = self.take()
        if token.text == "{" and token.kind == "punctuation":
            group = Group(name.text, args, line=name.line, parent=parent)
            if parent is not None:
                parent.groups.append(group)
            self.body(group)
            return group
        if token.text != ";" or token.kind != "punctuation" or parent is None:
            raise LibertyError(f"stray token {describe(token)} after {name.text} (...)", token.line)
        add(parent, name.text, args, name.line)
        return args


def add(group, name, value, line):
    group.attributes[name] = value
    group.lines[name] = line
    group.statements.append((name, value, line))


def unquote(token):
    if token.kind == "string":
        return CONTINUATION.sub("", token.text[1:-1])
    return token.text


def describe(token):
    return "end of file" if token.kind == "end" else repr(token.text)


def walk(group):
    yield group
    for child in group.groups:
        yield from walk(child)


def parse_liberty(text, source=None):
    try:
        library = Parser(text).library()
        for group in walk(library):
            if "values" in group.attributes:
                group.table()
    except LibertyError as error:
        error.source = source
        raise
    return library


def read_liberty(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"cannot read: {getattr(error, 'strerror', None) or error}",
                           source=path) from None
    return parse_liberty(text, source=path)
