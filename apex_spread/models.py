import hashlib
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import process_terms
from .kit import Kit, KitError, require, sha256_file
from .process_terms import ModelText, Reach, Term, TermsError
from .store import write_text

MISMATCH_PARAMETER = "mismatch_z"
SWITCHES = ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"

MISMATCH_TERM = re.compile(r"MC_MM_SWITCH\s*\*\s*AGAUSS\(\s*0\s*,\s*([-+0-9.eE]+)\s*,\s*1\s*\)", re.I)
BLOCK_FILE = "models_global.spice"


@dataclass
class ModelInclude:
    path: Path
    sha256: str
    sources: dict[str, str]
    process: dict[str, float] = field(default_factory=dict)   # deck parameter: kit sigma
    mismatch: list[str] = field(default_factory=list)        # subcircuits given a mismatch_z parameter
    untouched: list[str] = field(default_factory=list)       # random terms left at their switch
    terms: dict[str, Term] = field(default_factory=dict)     # every process term of either form
    text: ModelText = field(default_factory=ModelText)

    def reach(self, devices: list[str]) -> list[Reach]:
        """Per process term, its chain to the first of these device models that reads it; idle terms get the
        subcircuits that do read them."""
        try:
            return process_terms.reach(self.text, self.terms, devices)
        except TermsError as error:
            raise KitError(str(error)) from None

    def parameter_lines(self, values: dict[str, float] | None = None) -> list[str]:
        values = values or {}
        unknown = sorted(set(values) - set(self.process))
        if unknown:
            raise KitError(f"no such process parameter in the model include: {', '.join(unknown)}")
        return [f".param {name} = {values.get(name, 0.0):.12g}" for name in sorted(self.process)]


def source_files(kit: Kit, corner: str) -> list[Path]:
    folder = kit.combined / "continuous"
    names = [f"parameters_fet_{corner}.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
             "models_global.spice", "models_fet.spice"]
    return [require(folder / name, "kit model file") for name in names]


def drawn_line(line: str, term: Term, where: str) -> str:
    """A definition line of a drawn term with the term as a deck parameter in sigmas, added to its nominal, in
    one brace: ngspice reads '{a} + b' only while b holds AGAUSS."""
    text = process_terms.strip_comment(line).strip()
    match = process_terms.ONE_LINE.match(text) or process_terms.CONTINUED.match(text)
    if not match:
        raise KitError(f"{where}: unexpected form of a process term: {text}")
    prefix = text[:match.start("value")]
    value = match["value"].strip()
    draw = f"{term.parameter}*{term.sigma!r}"
    if process_terms.RANDOM.search(value):
        value = process_terms.RANDOM.sub(draw, value)
    else:
        value = f"{value} + process_mc_factor*{draw}"
    if process_terms.RANDOM_FORM.search(value) or "MC_PR_SWITCH" in value.upper():
        raise KitError(f"{where}: a random part is left in the drawn line of {term.name}: {text}")
    return f"{prefix}{{{value.replace('{', '(').replace('}', ')')}}}"


def _process_lines(lines: list[str], source: str, drawn: dict[int, Term], include: ModelInclude) -> list[str]:
    result = []
    for index, line in enumerate(lines):
        if index in drawn:
            line = drawn_line(line, drawn[index], f"{source}:{index + 1}")
        elif not line.lstrip().startswith("*") and process_terms.RANDOM_FORM.search(line):
            name = process_terms.ONE_LINE.match(line.strip()) or process_terms.CONTINUED.match(line.strip())
            include.untouched.append(name["name"] if name else line.strip())
        result.append(line)
    return result


def _mismatch_lines(lines: list[str], include: ModelInclude) -> list[str]:
    result = []
    header_index = None
    subckt = None
    for line in lines:
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            subckt = line.split()[1]
            header_index = len(result)
        elif lowered.startswith(".ends"):
            subckt = header_index = None
        elif subckt and not line.lstrip().startswith("*") and MISMATCH_TERM.search(line):
            sigma = float(MISMATCH_TERM.search(line).group(1))
            term = MISMATCH_PARAMETER if sigma == 1.0 else f"{MISMATCH_PARAMETER}*{sigma!r}"
            line = MISMATCH_TERM.sub(term, line)
            if subckt not in include.mismatch:
                include.mismatch.append(subckt)
                result[header_index] += f" {MISMATCH_PARAMETER}=0"
        result.append(line)
    return result


def read_terms(sources: list[Path]) -> tuple[ModelText, dict[str, Term]]:
    """The model text of the include's sources and every process term of the ngspice lines and the statistics
    block of models_global.spice."""
    text = ModelText()
    block = None
    try:
        for path in sources:
            lines = path.read_text().splitlines()
            text.add_file(lines, path.name)
            if path.name == BLOCK_FILE:
                block = process_terms.read_block(lines, path.name)
        if block is None:
            raise TermsError(f"no {BLOCK_FILE} among the model files")
        return text, process_terms.terms(text, block)
    except TermsError as error:
        raise KitError(str(error)) from None


def generate(kit: Kit, corner: str, folder: Path, write: bool = True) -> ModelInclude:
    """The kit's continuous models with every Gaussian process term, of the ngspice lines or the statistics
    block, and every AGAUSS mismatch term turned into a deck parameter."""
    sources = source_files(kit, corner)
    # sources are named inside the kit, so that another PDK_ROOT with the same files gives the same include
    include = ModelInclude(path=Path(), sha256="", sources={str(path.relative_to(kit.root)): sha256_file(path)
                                                            for path in sources})
    include.text, include.terms = read_terms(sources)
    drawn: dict[str, dict[int, Term]] = {}
    for term in include.terms.values():
        if term.distribution != "gauss" or not term.defined:
            continue
        try:
            definition = include.text.definition(term.name)
        except TermsError as error:
            raise KitError(str(error)) from None
        source, _ = definition.where.rsplit(":", 1)
        drawn.setdefault(source, {})[definition.line] = term
        include.process[term.parameter] = term.sigma

    body = [f"* generated by apex-spread from the {kit.name} continuous models, corner {corner}",
            "* Gaussian process terms, of the ngspice lines and of the statistics block of models_global, are deck",
            "* parameters stat_<name> in sigmas; the mismatch term is the subcircuit parameter",
            f"* {MISMATCH_PARAMETER}, in sigmas, default 0",
            *[f"* sha256 {digest} {path}" for path, digest in include.sources.items()],
            SWITCHES]
    for path in sources:
        lines = path.read_text().splitlines()
        body.append(f"* FROM {path.name}")
        if path.name == "models_fet.spice":
            if path.name in drawn:
                raise KitError(f"{path.name} defines the process term {next(iter(drawn[path.name].values())).name}, "
                               f"which apex-spread draws only in the parameter files and models_global")
            body.extend(_mismatch_lines(lines, include))
        else:
            body.extend(_process_lines(lines, path.name, drawn.get(path.name, {}), include))
    if not include.process or not include.mismatch:
        raise KitError("no process or mismatch terms were found in the kit's continuous models")

    text = "\n".join(body) + "\n"
    include.sha256 = hashlib.sha256(text.encode()).hexdigest()
    include.path = folder / f"sky130_continuous_{corner}.spice"
    if write and (not include.path.is_file() or sha256_file(include.path) != include.sha256):
        write_text(include.path, text)
    return include
