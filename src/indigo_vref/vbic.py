# ==============================================================================
# vbic.py    Kit model reader and VBIC diode solver
# ==============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path


# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

class ModelError(Exception):
    """A kit model cannot be read or evaluated."""


class ModelFileMissing(ModelError):
    pass


class SectionMissing(ModelError):
    pass


class ParameterMissing(ModelError):
    pass


# ------------------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------------------

SCALE = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log,
             "ln": math.log, "log10": math.log10, "abs": abs,
             "min": min, "max": max, "pow": math.pow}

TOKEN = re.compile(r"""\s*(?:
      (?P<number>(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(?P<suffix>[A-Za-z]*)
    | (?P<name>[A-Za-z_][A-Za-z0-9_.]*)
    | (?P<op>\*\*|>=|<=|==|!=|&&|\|\||[-+*/^(),<>?:!])
    )""", re.VERBOSE)


def spice_number(digits, suffix=""):
    value = float(digits)
    suffix = suffix.lower()
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix.startswith("mil"):
        return value * 25.4e-6
    if suffix:
        return value * SCALE.get(suffix[0], 1.0)
    return value


def tokenize(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise ModelError(f"cannot read expression '{text}' at '{text[position:]}'")
        if match.group("number") is not None:
            tokens.append(("number", spice_number(match.group("number"), match.group("suffix"))))
        elif match.group("name") is not None:
            tokens.append(("name", match.group("name").lower()))
        else:
            tokens.append(("op", match.group("op")))
        position = match.end()
    return tokens


class Evaluator:
    """Recursive-descent evaluator for SPICE parameter expressions."""

    def __init__(self, text, names, context=""):
        self.text = text
        self.names = names
        self.context = context
        self.tokens = tokenize(text)
        self.position = 0

    def value(self):
        result = self.ternary()
        if self.position != len(self.tokens):
            self.fail("unexpected text after the expression")
        return float(result)

    def fail(self, reason):
        raise ModelError(f"cannot evaluate '{self.text}'{self.context}: {reason}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else ("end", None)

    def accept(self, *ops):
        kind, token = self.peek()
        if kind == "op" and token in ops:
            self.position += 1
            return token
        return None

    def expect(self, op):
        if not self.accept(op):
            self.fail(f"expected '{op}'")

    def ternary(self):
        condition = self.logical_or()
        if self.accept("?"):
            first = self.ternary()
            self.expect(":")
            second = self.ternary()
            return first if condition else second
        return condition

    def logical_or(self):
        left = self.logical_and()
        while self.accept("||"):
            right = self.logical_and()
            left = 1.0 if (left or right) else 0.0
        return left

    def logical_and(self):
        left = self.comparison()
        while self.accept("&&"):
            right = self.comparison()
            left = 1.0 if (left and right) else 0.0
        return left

    def comparison(self):
        left = self.additive()
        while True:
            op = self.accept("<", ">", "<=", ">=", "==", "!=")
            if not op:
                return left
            right = self.additive()
            left = 1.0 if {"<": left < right, ">": left > right,
                           "<=": left <= right, ">=": left >= right,
                           "==": left == right, "!=": left != right}[op] else 0.0

    def additive(self):
        left = self.multiplicative()
        while True:
            op = self.accept("+", "-")
            if not op:
                return left
            right = self.multiplicative()
            left = left + right if op == "+" else left - right

    def multiplicative(self):
        left = self.unary()
        while True:
            op = self.accept("*", "/")
            if not op:
                return left
            right = self.unary()
            if op == "*":
                left = left * right
            elif right == 0:
                self.fail("division by zero")
            else:
                left = left / right

    def unary(self):
        op = self.accept("-", "+", "!")
        if op == "-":
            return -self.unary()
        if op == "+":
            return self.unary()
        if op == "!":
            return 0.0 if self.unary() else 1.0
        return self.power()

    def power(self):
        base = self.primary()
        if self.accept("**", "^"):
            exponent = self.unary()
            try:
                return math.pow(base, exponent)
            except (ValueError, OverflowError) as error:
                self.fail(str(error))
        return base

    def primary(self):
        kind, token = self.peek()
        if kind == "number":
            self.position += 1
            return token
        if kind == "name":
            self.position += 1
            if self.accept("("):
                return self.call(token)
            if token not in self.names:
                raise ParameterMissing(f"'{token}' is not defined{self.context}")
            return self.names[token]
        if self.accept("("):
            inner = self.ternary()
            self.expect(")")
            return inner
        self.fail("expected a number, a name or '('")

    def call(self, name):
        if name not in FUNCTIONS:
            self.fail(f"unknown function '{name}'")
        arguments = []
        if not self.accept(")"):
            arguments.append(self.ternary())
            while self.accept(","):
                arguments.append(self.ternary())
            self.expect(")")
        try:
            return float(FUNCTIONS[name](*arguments))
        except (TypeError, ValueError, OverflowError) as error:
            self.fail(f"{name}: {error}")


def evaluate(text, names, context=""):
    return Evaluator(text, names, context).value()


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

PAIR = re.compile(r"""([A-Za-z_][\w.]*)\s*=\s*('[^']*'|"[^"]*"|\{[^}]*\}|[^\s'"{}=]+)""")


def strip_comment(line):
    quote = None
    for index, character in enumerate(line):
        if quote:
            if character == quote:
                quote = None
        elif character in "'\"{":
            quote = "}" if character == "{" else character
        elif character == ";" or (character == "$" and (index == 0 or line[index - 1].isspace())):
            return line[:index].rstrip()
    return line


def read_lines(path):
    """Logical lines of a SPICE file, continuations joined, comments removed."""
    path = Path(path)
    if not path.is_file():
        raise ModelFileMissing(f"model file {path} does not exist")
    lines = []
    for raw in path.read_text(encoding="latin-1").splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = strip_comment(line)
        if line.startswith("+"):
            if not lines:
                raise ModelError(f"{path}: continuation line before any statement")
            lines[-1] += " " + line[1:]
        elif line:
            lines.append(line)
    return lines


def parse_pairs(text, where):
    pairs = []
    for match in PAIR.finditer(text):
        value = match.group(2)
        if value[0] in "'\"{":
            value = value[1:-1]
        pairs.append((match.group(1).lower(), value.strip()))
    leftover = PAIR.sub(" ", text).replace("(", " ").replace(")", " ").strip()
    if leftover:
        raise ModelError(f"{where}: cannot read '{leftover}'")
    return pairs


def read_section(path, section):
    """Values of the .param lines in one .LIB section of a corner file."""
    values = {}
    found = False
    names = []
    for line in read_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            names.append(words[1])
            if words[1].lower() == section.lower():
                found = True
        elif keyword == ".endl" and found:
            break
        elif found and keyword == ".param":
            where = f" (section {section} of {path})"
            for name, text in parse_pairs(line[len(words[0]):], f"{path} section {section}"):
                values[name] = evaluate(text, values, where)
    if not found:
        raise SectionMissing(f"section {section} not found in {path} "
                             f"(sections there: {', '.join(names) or 'none'})")
    return values


@dataclass
class Subcircuit:
    name: str
    source: Path
    parameters: list        # (name, expression) in file order
    model_name: str
    model_type: str
    model: dict             # name -> expression


def read_subckt(path, subckt, model):
    """Parameters of one subcircuit and of the .model card inside it."""
    parameters = []
    card = None
    model_type = ""
    inside = False
    found = False
    for line in read_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside = found = True
            header = " ".join(word for word in words[2:] if "=" in word or word.lower() == "params:")
            parameters += parse_pairs(header.replace("params:", ""), f"{path} .subckt {subckt}")
        elif inside and keyword == ".ends":
            break
        elif inside and keyword == ".param":
            parameters += parse_pairs(line[len(words[0]):], f"{path} .subckt {subckt}")
        elif inside and keyword == ".model" and len(words) > 2 and words[1].lower() == model.lower():
            model_type = re.split(r"[\s(]", words[2])[0].lower()
            rest = line.split(None, 2)[2][len(model_type):]
            card = dict(parse_pairs(rest, f"{path} .model {model}"))
    if not found:
        raise SectionMissing(f".subckt {subckt} not found in {path}")
    if card is None:
        raise SectionMissing(f".model {model} not found inside .subckt {subckt} of {path}")
    return Subcircuit(subckt, Path(path), parameters, model, model_type, card)


class ModelCard:
    """Model parameters evaluated on request for one instance."""

    def __init__(self, subcircuit, globals_, instance):
        self.name = subcircuit.model_name
        self.source = subcircuit.source
        self.type = subcircuit.model_type
        self.expressions = subcircuit.model
        overrides = {name.lower(): float(value) for name, value in instance.items()}
        declared = {name for name, _ in subcircuit.parameters}
        unknown = sorted(set(overrides) - declared)
        if unknown:
            raise ModelError(f".subckt {subcircuit.name} in {subcircuit.source} has no parameter "
                             f"{', '.join(unknown)}")
        self.environment = dict(globals_)
        for name, text in subcircuit.parameters:
            if name in overrides:
                self.environment[name] = overrides[name]
            else:
                self.environment[name] = evaluate(text, self.environment,
                                                  f" (parameter {name} of .subckt {subcircuit.name})")

    def has(self, name):
        return name in self.expressions

    def value(self, name):
        if name not in self.expressions:
            raise ParameterMissing(f"parameter '{name}' missing from model {self.name} in {self.source}")
        return evaluate(self.expressions[name], self.environment,
                        f" (needed by parameter '{name}' of model {self.name} in {self.source})")

    def get(self, name, default):
        return self.value(name) if self.has(name) else default


# ------------------------------------------------------------------------------
# VBIC parameters
# ------------------------------------------------------------------------------

# ngspice's own VBIC constants, so that Vt agrees with the simulator
BOLTZMANN = 1.380662e-23
CHARGE    = 1.602189e-19
KELVIN    = 273.15
GMIN      = 1e-12

REQUIRED = ("is", "nf", "tnf", "ibei", "nei", "iben", "nen", "ikf", "vef", "ver",
            "pe", "me", "aje", "fc", "ea", "eaie", "eane", "xis", "xii", "xin",
            "re", "rbx", "rbi", "xre")

# ngspice defaults, for parameters that a card may leave out
DEFAULTS = {"tnom": 27.0, "nkf": 0.5, "qbm": 0.0, "wbe": 1.0, "xikf": 0.0,
            "nr": 1.0, "ikr": 0.0, "isrr": 1.0, "xisr": 0.0, "dear": 0.0,
            "ibci": 1e-16, "nci": 1.0, "ibcn": 0.0, "ncn": 2.0,
            "eaic": 1.12, "eanc": 1.12, "pc": 0.75, "mc": 0.33, "ajc": -0.5,
            "rcx": 0.0, "rci": 0.1, "vbbe": 0.0,
            "ibcip": 0.0, "ncip": 1.0, "ibcnp": 0.0, "ncnp": 2.0,
            "eais": 1.12, "eans": 1.12}


@dataclass
class VbicState:
    """Parameters mapped to one device temperature."""
    vt: float
    is_: float
    isrr: float
    nf: float
    nr: float
    ibei: float
    iben: float
    ibci: float
    ibcn: float
    ikf: float
    pe: float
    pc: float
    re: float
    rbx: float
    rbi: float
    rcx: float
    rci: float
    ibcip: float
    ibcnp: float


def junction_potential(potential, energy, vt, rt):
    psiio = 2.0 * (vt / rt) * math.log(math.exp(0.5 * potential * rt / vt)
                                       - math.exp(-0.5 * potential * rt / vt))
    psiin = psiio * rt - 3.0 * vt * math.log(rt) - energy * (rt - 1.0)
    return psiin + 2.0 * vt * math.log(0.5 * (1.0 + math.sqrt(1.0 + 4.0 * math.exp(-psiin / vt))))


def depletion_charge(voltage, potential, grading, fc, smoothing):
    """Normalized depletion charge (V) of the VBIC junction."""
    dv0 = -potential * fc
    if smoothing <= 0.0:
        dvh = voltage + dv0
        if dvh > 0.0:
            pwq = (1.0 - fc) ** (-1.0 - grading)
            qlo = potential * (1.0 - pwq * (1.0 - fc) ** 2) / (1.0 - grading)
            qhi = dvh * (1.0 - fc + 0.5 * grading * dvh / potential) * pwq
            return qlo + qhi
        return potential * (1.0 - (1.0 - voltage / potential) ** (1.0 - grading)) / (1.0 - grading)
    mv0 = math.sqrt(dv0 * dv0 + 4.0 * smoothing * smoothing)
    vl0 = -0.5 * (dv0 + mv0)
    q0 = -potential * (1.0 - vl0 / potential) ** (1.0 - grading) / (1.0 - grading)
    dv = voltage + dv0
    mv = math.sqrt(dv * dv + 4.0 * smoothing * smoothing)
    vl = 0.5 * (dv - mv) - dv0
    qlo = -potential * (1.0 - vl / potential) ** (1.0 - grading) / (1.0 - grading)
    return qlo + (1.0 - fc) ** (-grading) * (voltage - vl + vl0) - q0


class VbicModel:
    """DC model of one VBIC (ngspice level 9) device, diode connected."""

    def __init__(self, card):
        if card.type != "npn":
            raise ModelError(f"model {card.name} in {card.source} is '{card.type}', not npn")
        level = card.get("level", 9.0)
        if level != 9.0:
            raise ModelError(f"model {card.name} in {card.source} is level {level:g}, not VBIC (9)")
        self.name = card.name
        self.source = card.source
        self.p = {name: card.value(name) for name in REQUIRED}
        for name, default in DEFAULTS.items():
            self.p[name] = card.get(name, default)
        for suffix in ("b", "c"):
            general = card.get("xr" + suffix, None)
            for part in ("i", "x"):
                name = "xr" + suffix + part
                if card.has(name):
                    self.p[name] = card.value(name)
                elif general is not None:
                    self.p[name] = general
                elif suffix == "b":
                    raise ParameterMissing(f"parameter 'xrb' (or '{name}') missing from model "
                                           f"{card.name} in {card.source}")
                else:
                    self.p[name] = 0.0
        if self.p["vbbe"] != 0.0:
            raise ModelError(f"model {card.name}: the VBBE breakdown term is not supported")
        self.gmin = GMIN

    # Temperature mapping
    def at(self, temp_c):
        p = self.p
        t_ref = KELVIN + p["tnom"]
        t_dev = KELVIN + temp_c
        vt = BOLTZMANN * t_dev / CHARGE
        rt = t_dev / t_ref
        dt = t_dev - t_ref

        def saturation(value, exponent, energy, emission):
            return value * (rt ** exponent * math.exp(-energy * (1.0 - rt) / vt)) ** (1.0 / emission)

        return VbicState(
            vt=vt,
            is_=saturation(p["is"], p["xis"], p["ea"], p["nf"]),
            isrr=saturation(p["isrr"], p["xisr"], p["dear"], p["nr"]),
            nf=p["nf"] * (1.0 + dt * p["tnf"]),
            nr=p["nr"] * (1.0 + dt * p["tnf"]),
            ibei=saturation(p["ibei"], p["xii"], p["eaie"], p["nei"]),
            iben=saturation(p["iben"], p["xin"], p["eane"], p["nen"]),
            ibci=saturation(p["ibci"], p["xii"], p["eaic"], p["nci"]),
            ibcn=saturation(p["ibcn"], p["xin"], p["eanc"], p["ncn"]),
            ikf=p["ikf"] * rt ** p["xikf"],
            pe=junction_potential(p["pe"], p["eaie"], vt, rt),
            pc=junction_potential(p["pc"], p["eaic"], vt, rt),
            re=p["re"] * rt ** p["xre"],
            rbx=p["rbx"] * rt ** p["xrbx"],
            rbi=p["rbi"] * rt ** p["xrbi"],
            rcx=p["rcx"] * rt ** p["xrcx"],
            rci=p["rci"] * rt ** p["xrci"],
            ibcip=saturation(p["ibcip"], p["xii"], p["eais"], p["ncip"]),
            ibcnp=saturation(p["ibcnp"], p["xin"], p["eans"], p["ncnp"]),
        )

    # Branch currents
    def currents(self, state, vbei, vbex, vbci):
        p = self.p
        vt = state.vt
        ifi = state.is_ * (math.exp(vbei / (state.nf * vt)) - 1.0)
        iri = state.is_ * state.isrr * (math.exp(vbci / (state.nr * vt)) - 1.0)

        qdbe = depletion_charge(vbei, state.pe, p["me"], p["fc"], p["aje"])
        qdbc = depletion_charge(vbci, state.pc, p["mc"], p["fc"], p["ajc"])
        q1z = 1.0 + (qdbe / p["ver"] if p["ver"] > 0 else 0.0) + (qdbc / p["vef"] if p["vef"] > 0 else 0.0)
        q1 = 0.5 * (math.sqrt((q1z - 1e-4) ** 2 + 1e-8) + q1z - 1e-4) + 1e-4
        q2 = (ifi / state.ikf if state.ikf > 0 else 0.0) + (iri / p["ikr"] if p["ikr"] > 0 else 0.0)
        nkf = p["nkf"]
        if p["qbm"] < 0.5:
            qb = 0.5 * (q1 + (q1 ** (1.0 / nkf) + 4.0 * q2) ** nkf)
        else:
            qb = 0.5 * q1 * (1.0 + (1.0 + 4.0 * q2) ** nkf)

        def base_emitter(voltage):
            return (state.ibei * (math.exp(voltage / (p["nei"] * vt)) - 1.0)
                    + state.iben * (math.exp(voltage / (p["nen"] * vt)) - 1.0))

        ibe = p["wbe"] * base_emitter(vbei) + self.gmin * vbei
        ibex = (1.0 - p["wbe"]) * base_emitter(vbex) + self.gmin * vbex
        ibc = (state.ibci * (math.exp(vbci / (p["nci"] * vt)) - 1.0)
               + state.ibcn * (math.exp(vbci / (p["ncn"] * vt)) - 1.0) + self.gmin * vbci)
        return (ifi - iri) / qb, ibe, ibex, ibc, qb

    def substrate_leakage(self, state, node):
        """Current from the collector into the substrate, reverse biased at the node voltage."""
        p = self.p
        vbcp = -node
        ibcp = (state.ibcip * (math.exp(vbcp / (p["ncip"] * state.vt)) - 1.0)
                + state.ibcnp * (math.exp(vbcp / (p["ncnp"] * state.vt)) - 1.0) + self.gmin * vbcp)
        return -ibcp

    # Diode-connected operating point
    def vbe(self, temp_c, current, devices=1):
        """Terminal voltage of `devices` parallel diode-connected devices fed by `current`."""
        if current <= 0.0 or devices < 1:
            raise ValueError("current and device count must be positive")
        state = self.at(temp_c)
        share = current / devices
        vbci = 0.0
        vrbi = 0.0
        node = 0.0
        for _ in range(20):
            emitter = share - self.substrate_leakage(state, node)
            vbei = self._solve_vbei(state, emitter, vbci, vrbi)
            transfer, ibe, ibex, ibc, qb = self.currents(state, vbei, vbei + vrbi, vbci)
            inner_base = ibe + ibc
            vrbi_new = inner_base * state.rbi / qb
            vrbx = (inner_base + ibex) * state.rbx
            collector = transfer - ibc
            # RCI is taken as ohmic, because its quasi-saturation terms are far
            # below a microvolt at these currents.
            vbci_new = collector * (state.rcx + state.rci) - vrbx - vrbi_new
            node_new = vbei + emitter * state.re + vrbx + vrbi_new
            settled = (abs(vbci_new - vbci) < 1e-13 and abs(vrbi_new - vrbi) < 1e-13
                       and abs(node_new - node) < 1e-12)
            vbci, vrbi, node = vbci_new, vrbi_new, node_new
            if settled:
                return node
        raise ModelError(f"{self.name}: internal voltages did not settle at {temp_c} C, {current:g} A")

    def _solve_vbei(self, state, share, vbci, vrbi):
        def excess(vbei):
            transfer, ibe, ibex, _, _ = self.currents(state, vbei, vbei + vrbi, vbci)
            return transfer + ibe + ibex - share

        low, high = 0.0, 2.0
        if excess(low) >= 0.0 or excess(high) <= 0.0:
            raise ModelError(f"{self.name}: no Vbe between 0 and 2 V carries {share:g} A")
        guess = state.nf * state.vt * math.log(share / state.is_ + 1.0)
        vbei = min(max(guess, low + 1e-3), high - 1e-3)
        for _ in range(200):
            value = excess(vbei)
            if value > 0.0:
                high = vbei
            else:
                low = vbei
            step = 1e-7
            slope = (excess(vbei + step) - value) / step
            trial = vbei - value / slope if slope > 0.0 else 0.5 * (low + high)
            if not low < trial < high:
                trial = 0.5 * (low + high)
            if abs(trial - vbei) < 1e-14 or high - low < 1e-14:
                return trial
            vbei = trial
        raise ModelError(f"{self.name}: Vbe solve did not converge for {share:g} A")


# ------------------------------------------------------------------------------
# Kit access
# ------------------------------------------------------------------------------

def read_vbic(model_file, corner_file, section, subckt="npn13G2", model="npn13G2_NX_vbic",
              instance=None):
    """VBIC model of one subcircuit instance at one corner section."""
    globals_ = read_section(corner_file, section)
    subcircuit = read_subckt(model_file, subckt, model)
    card = ModelCard(subcircuit, globals_, instance or {"Nx": 1, "selft": 0})
    return VbicModel(card)
