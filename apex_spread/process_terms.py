"""The kit's process statistics in both of the forms that ship with sky130_fd_pr.

The ngspice lines of the parameter files draw some terms themselves (MC_PR_SWITCH times AGAUSS, GAUSS or
EXP(AGAUSS)). The process section of the `statistics` block in models_global.spice, which ngspice reads as a
comment, varies more: the device thresholds (sw_vth0_*_mc), the oxide (sw_tox_lv_mc) and the junction and
LDD terms, whose ngspice GAUSS is of a zero nominal and so draws nothing. A term is drawn once with the sigma
that its forms give, and which terms reach a device is found by following the `.param` chains of the model
text from the device's subcircuit."""
import ast
import math
import re
from collections import deque
from dataclasses import dataclass, field

BLOCK = re.compile(r"^\*\s*statistics\s*\{\s*$", re.I)
SECTION = re.compile(r"^\*\s*(\w+)\s*\{\s*$")
CLOSE = re.compile(r"^\*\s*\}\s*$")
VARY = re.compile(r"^\*\s*vary\s+(?P<name>\w+)\s+dist=(?P<dist>\w+)\s+std=(?P<std>[-+]?(?:\d+\.?\d*|\.\d+)"
                  r"(?:[eE][-+]?\d+)?)\s*\*\s*"
                  r"process_mc_factor(?:\s+percent=(?P<percent>yes|no))?\s*$", re.I)
DISTRIBUTIONS = {"gauss": "gauss", "lnorm": "lognormal"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# the random part of an ngspice line: the switch times AGAUSS, GAUSS or EXP(AGAUSS) with three numbers
RANDOM = re.compile(rf"MC_PR_SWITCH\s*\*\s*(?:(?P<exp>EXP\(\s*)AGAUSS|(?P<form>A?GAUSS))\(\s*(?P<nominal>{NUMBER})\s*,"
                    rf"\s*(?P<variation>{NUMBER})\s*,\s*(?P<level>{NUMBER})\s*\)(?(exp)\s*\))", re.I)
RANDOM_FORM = re.compile(r"MC_PR_SWITCH\s*\*\s*(?:EXP\(\s*)?A?GAUSS\(", re.I)
# anything that may draw: a switch or one of ngspice's random functions
RANDOM_WORD = re.compile(r"\bMC_PR_SWITCH\b|\b(?:A?GAUSS|A?UNIF|LIMIT)\s*\(", re.I)
ONE_LINE = re.compile(r"^\.param\s+(?P<name>\w+)\s*=\s*(?P<value>\S.*)$", re.I)
CONTINUED = re.compile(r"^\+\s*(?P<name>\w+)\s*=\s*(?P<value>\S.*)$")
IDENTIFIER = re.compile(r"(?<![\w.])[A-Za-z_]\w*")
# the switches of the include (models.SWITCHES) at the nominal
NOMINAL_SWITCHES = {"mc_pr_switch": 0.0, "mc_mm_switch": 0.0, "corner_factor": 1.0, "process_mc_factor": 1.0,
                    "mismatch_factor": 1.0}


class TermsError(Exception):
    pass


def strip_comment(line: str) -> str:
    """A model line without ngspice's inline comments (';' anywhere, '$' after a blank)."""
    line = line.split(";", 1)[0]
    return re.split(r"\s\$", line, maxsplit=1)[0].rstrip()


@dataclass(frozen=True)
class BlockTerm:
    name: str
    distribution: str     # gauss or lognormal
    std: float            # as written: absolute, a percentage of the nominal, or a lognormal sigma
    percent: bool
    where: str            # file:line


def read_block(lines: list[str], source: str) -> dict[str, BlockTerm]:
    """Every `vary` of the process sections of the statistics blocks in one file. A line of a process section
    that is neither a vary of the form `vary NAME dist=gauss|lnorm std=NUMBER*process_mc_factor
    [percent=yes]` nor a closing brace stops the run, as does a name varied twice."""
    terms: dict[str, BlockTerm] = {}
    depth = 0            # 1 inside a statistics block, 2 inside one of its sections
    section = None
    sections = 0
    for number, line in enumerate(lines, 1):
        text = line.strip()
        where = f"{source}:{number}"
        if depth == 0:
            if BLOCK.match(text):
                depth = 1
            continue
        if CLOSE.match(text):
            depth -= 1
            section = None
            continue
        if depth == 1:
            opened = SECTION.match(text)
            if opened:
                depth, section = 2, opened.group(1).lower()
                sections += section == "process"
            elif text.lower().lstrip("* ").startswith("vary"):
                raise TermsError(f"{where}: a vary line outside a section of the statistics block: {text}")
            elif text.strip("* "):
                raise TermsError(f"{where}: garbled line in a statistics block: {text}")
            continue
        if section != "process":
            continue
        if not text.strip("* "):
            continue
        vary = VARY.match(text)
        if not vary:
            raise TermsError(f"{where}: garbled vary line in the process section of the statistics block "
                             f"(expected vary NAME dist=gauss|lnorm std=NUMBER*process_mc_factor [percent=yes]): "
                             f"{text}")
        name, dist = vary["name"], vary["dist"].lower()
        if dist not in DISTRIBUTIONS:
            raise TermsError(f"{where}: {name} has the distribution {vary['dist']!r}, which apex-spread does not "
                             f"know (known: {', '.join(DISTRIBUTIONS)})")
        if name in terms:
            raise TermsError(f"{where}: {name} is varied twice in the statistics block (first at "
                             f"{terms[name].where})")
        std = float(vary["std"])
        if not std >= 0:
            raise TermsError(f"{where}: {name} has a negative std {vary['std']}")
        terms[name] = BlockTerm(name, DISTRIBUTIONS[dist], std, (vary["percent"] or "").lower() == "yes", where)
    if depth:
        raise TermsError(f"{source}: a statistics block is not closed")
    if not sections:
        raise TermsError(f"{source}: no process section in a statistics block")
    return terms


@dataclass
class Definition:
    name: str
    value: str            # the text after '=', comment stripped
    where: str            # file:line
    line: int             # index of the line in its file's list

    @property
    def references(self) -> set[str]:
        return set(IDENTIFIER.findall(self.value))


@dataclass
class ModelText:
    """Global `.param` definitions and subcircuits of the model files, for chains and nominal values."""
    definitions: dict[str, list[Definition]] = field(default_factory=dict)
    subckts: dict[str, set[str]] = field(default_factory=dict)
    _names: dict[str, str] = field(default_factory=dict)     # lower-case name: name as defined

    def add_file(self, lines: list[str], source: str):
        in_param = False
        subckt = None
        for index, raw in enumerate(lines):
            if raw.lstrip().startswith("*") or not raw.strip():
                continue
            line = strip_comment(raw).strip()
            if not line:
                continue
            lowered = line.lower()
            if lowered.startswith(".subckt"):
                words = line.split()
                if len(words) < 2:
                    raise TermsError(f"{source}:{index + 1}: a .subckt line without a name")
                subckt = words[1].lower()
                if subckt in self.subckts:
                    raise TermsError(f"{source}:{index + 1}: subcircuit {words[1]} is defined twice")
                self.subckts[subckt] = set()
                self._names.setdefault(subckt, words[1])
                self.subckts[subckt].update(name.lower() for name in IDENTIFIER.findall(" ".join(words[2:])))
                in_param = False
                continue
            if lowered.startswith(".ends"):
                subckt, in_param = None, False
                continue
            if subckt is not None:
                self.subckts[subckt].update(name.lower() for name in IDENTIFIER.findall(line))
                continue
            where = f"{source}:{index + 1}"
            if re.fullmatch(r"\.param", lowered):
                in_param = True
                continue
            if lowered.startswith(".param"):
                one = ONE_LINE.match(line)
                if not one:
                    raise TermsError(f"{where}: a .param line of another form than '.param NAME = VALUE': {line}")
                self._define(one["name"], one["value"], where, index)
                in_param = False
                continue
            if line.startswith("+") and in_param:
                continued = CONTINUED.match(line)
                if not continued:
                    raise TermsError(f"{where}: a continued .param line of another form than '+ NAME = VALUE': "
                                     f"{line}")
                self._define(continued["name"], continued["value"], where, index)
                continue
            in_param = False

    def _define(self, name: str, value: str, where: str, index: int):
        self.definitions.setdefault(name.lower(), []).append(Definition(name, value.strip(), where, index))
        self._names.setdefault(name.lower(), name)

    def spelled(self, name: str) -> str:
        return self._names.get(name.lower(), name)

    def definition(self, name: str) -> Definition | None:
        found = self.definitions.get(name.lower(), [])
        if len(found) > 1:
            raise TermsError(f"{name} is defined {len(found)} times ({', '.join(item.where for item in found)})")
        return found[0] if found else None

    def parents(self, subckt: str) -> dict[str, str | None]:
        """Every name that a subcircuit reads, directly or through `.param` chains and the subcircuits that it
        instantiates, each with the name that led to it (None for the subcircuit itself)."""
        start = subckt.lower()
        if start not in self.subckts:
            raise TermsError(f"the model files define no subcircuit {subckt}")
        parents: dict[str, str | None] = {start: None}
        queue = deque([start])
        while queue:
            name = queue.popleft()
            if name in self.subckts:
                following = self.subckts[name]
            else:
                following = {reference.lower() for item in self.definitions.get(name, [])
                             for reference in item.references}
            for reference in sorted(following):
                if reference not in parents and (reference in self.definitions or reference in self.subckts):
                    parents[reference] = name
                    queue.append(reference)
        return parents

    def chain(self, parents: dict[str, str | None], name: str) -> tuple[str, ...]:
        """The names from a term to the subcircuit, such as sw_tox_lv_mc, sw_tox_lv, sw_func_tox_lv_ratio,
        sky130_fd_pr__nfet_01v8."""
        steps = []
        current: str | None = name.lower()
        while current is not None:
            steps.append(self.spelled(current))
            current = parents[current]
        return tuple(steps)

    def readers(self, name: str) -> list[str]:
        """The subcircuits that read a name, directly or through `.param` chains."""
        users: dict[str, set[str]] = {}
        for key, items in self.definitions.items():
            for item in items:
                for reference in item.references:
                    users.setdefault(reference.lower(), set()).add(key)
        for key, references in self.subckts.items():
            for reference in references:
                users.setdefault(reference, set()).add(key)
        seen, queue = {name.lower()}, deque([name.lower()])
        while queue:
            for user in sorted(users.get(queue.popleft(), ())):
                if user not in seen:
                    seen.add(user)
                    queue.append(user)
        return sorted(self.spelled(key) for key in seen if key in self.subckts)

    def nominal(self, name: str, depth: int = 0) -> float:
        """A parameter's value with every random term at zero and the switches of the include."""
        if name.lower() in NOMINAL_SWITCHES:
            return NOMINAL_SWITCHES[name.lower()]
        if depth > 50:
            raise TermsError(f"the value of {name} refers to itself")
        item = self.definition(name)
        if item is None:
            raise TermsError(f"{name} has no value in the model files")
        return evaluate(RANDOM.sub("0", item.value), lambda other: self.nominal(other, depth + 1), item.where)


_OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
              ast.Div: lambda a, b: a / b}


def evaluate(text: str, lookup, where: str) -> float:
    """An arithmetic value of the model files: numbers, names, + - * / and braces. Anything else stops the run,
    so that a nominal is never guessed."""
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}") and expression.count("{") == 1:
        expression = expression[1:-1]
    expression = expression.replace("{", "(").replace("}", ")")
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise TermsError(f"{where}: cannot read the value {text!r}") from None

    def walk(node) -> float:
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
                and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            return lookup(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            left, right = walk(node.left), walk(node.right)
            if isinstance(node.op, ast.Div) and right == 0:
                raise TermsError(f"{where}: {ast.unparse(node)!r} in {text!r} divides by zero")
            return _OPERATORS[type(node.op)](left, right)
        raise TermsError(f"{where}: cannot evaluate {ast.unparse(node)!r} in {text!r}")
    return walk(tree)


@dataclass(frozen=True)
class Term:
    """One process term of the kit with the sigma of each of its forms, all absolute (a lognormal's in its log)."""
    name: str
    distribution: str            # gauss or lognormal
    sigma: float                 # the sigma drawn: the non-zero one of the two forms, or 0
    ngspice_sigma: float         # of the ngspice line; 0 with no random part or a GAUSS of a zero nominal
    block_sigma: float | None    # of the statistics block; None when the block does not vary it
    ngspice_where: str | None    # file:line of the ngspice random part
    block_where: str | None
    defined: bool                # the model files give it a value, so a deck can move it

    @property
    def parameter(self) -> str:
        return f"stat_{self.name}"

    @property
    def drawn_by_ngspice(self) -> bool:
        """ngspice's own Monte Carlo (MC_PR_SWITCH=1) draws it."""
        return self.ngspice_sigma > 0

    @property
    def forms(self) -> str:
        found = []
        if self.ngspice_where:
            found.append(f"ngspice line {self.ngspice_where} (sigma {self.ngspice_sigma:.6g})")
        if self.block_where:
            found.append(f"statistics block {self.block_where} (sigma {self.block_sigma:.6g})")
        return " and ".join(found)


def ngspice_form(item: Definition) -> tuple[str, float] | None:
    """The distribution and absolute sigma of a line's random part: AGAUSS(nom, a, n) has sigma a/n, GAUSS(nom,
    r, n) has r|nom|/n, and EXP(AGAUSS(0, s, n)) is a lognormal of log sigma s/n."""
    if not RANDOM_WORD.search(item.value):
        return None
    found = RANDOM.findall(item.value)
    match = RANDOM.search(item.value)
    # the one known form and nothing else that may draw, so that a term is never left at its nominal unseen
    rest = RANDOM.sub("0", item.value)
    if len(found) != 1 or RANDOM_WORD.search(rest):
        raise TermsError(f"{item.where}: {item.name} has a random part that apex-spread cannot read: {item.value}")
    form = "EXP" if match["exp"] else match["form"].upper()
    nominal, variation, level = (float(match[key]) for key in ("nominal", "variation", "level"))
    if level <= 0:
        raise TermsError(f"{item.where}: {item.name} draws at sigma level {level:g}")
    if form == "GAUSS":
        return "gauss", abs(nominal * variation) / level
    if nominal != 0:
        raise TermsError(f"{item.where}: {item.name} draws an AGAUSS about {nominal:g}, not about zero")
    return ("lognormal" if form.startswith("EXP") else "gauss"), abs(variation) / level


def terms(text: ModelText, block: dict[str, BlockTerm]) -> dict[str, Term]:
    """Every term of either form, its sigmas compared as absolute values. Two non-zero sigmas that differ, or
    two distributions, stop the run; a zero sigma means that form draws nothing."""
    found: dict[str, Term] = {}
    ngspice: dict[str, tuple[str, float, str]] = {}
    for key, items in text.definitions.items():
        for item in items:
            form = ngspice_form(item)
            if form is None:
                continue
            if key in ngspice:
                raise TermsError(f"{item.where}: {item.name} has a random part twice (first at {ngspice[key][2]})")
            ngspice[key] = (*form, item.where)
    block_keys = {name.lower(): term for name, term in block.items()}
    for key in sorted(set(ngspice) | set(block_keys)):
        name = block_keys[key].name if key in block_keys else text.spelled(key)
        line = ngspice.get(key)
        entry = block_keys.get(key)
        defined = key in text.definitions
        block_sigma = None
        if entry is not None:
            block_sigma = entry.std
            if entry.percent:
                if entry.distribution != "gauss":
                    raise TermsError(f"{entry.where}: {entry.name} is a lognormal given in percent")
                if not defined:
                    raise TermsError(f"{entry.where}: {entry.name} is given in percent of a nominal that the model "
                                     f"files do not define")
                block_sigma = entry.std / 100 * abs(text.nominal(key))
        distributions = {value for value in (line and line[0], entry and entry.distribution) if value}
        if len(distributions) > 1:
            raise TermsError(f"{name}: the ngspice line {line[2]} draws a {line[0]} and the statistics block "
                             f"{entry.where} a {entry.distribution}")
        ngspice_sigma = line[1] if line else 0.0
        sigmas = [value for value in (ngspice_sigma, block_sigma) if value]
        if len(sigmas) == 2 and not math.isclose(sigmas[0], sigmas[1], rel_tol=1e-9):
            raise TermsError(f"{name}: the ngspice line {line[2]} gives sigma {ngspice_sigma:.6g} and the statistics "
                             f"block {entry.where} gives {block_sigma:.6g}; two different sigmas of one term stop "
                             f"the run")
        found[key] = Term(name, distributions.pop(), sigmas[0] if sigmas else 0.0, ngspice_sigma, block_sigma,
                          line[2] if line else None, entry.where if entry else None, defined)
    return found


@dataclass(frozen=True)
class Reach:
    term: Term
    chain: tuple[str, ...]        # from the term to the first device model that it reaches; () when idle
    readers: tuple[str, ...] = () # of an idle term: the subcircuits that read it


def reach(text: ModelText, found: dict[str, Term], models: list[str]) -> list[Reach]:
    """Per term, the chain to the first of these device models that reads it, or the subcircuits that do read
    it when none of these does."""
    parents = {model: text.parents(model) for model in sorted(set(models))}
    result = []
    for key in sorted(found):
        term = found[key]
        chain: tuple[str, ...] = ()
        for model, seen in parents.items():
            if key in seen:
                chain = text.chain(seen, key)
                break
        readers = () if chain else tuple(text.readers(key))
        result.append(Reach(term, chain, readers))
    return result
