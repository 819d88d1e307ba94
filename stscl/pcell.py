"""The shared body of every nimble_tail PCell: parameters a designer can read, every bad one told.

Descriptions carry units and ranges; booleans are check boxes, choices drop-downs. A bad
parameter set raises one ParameterErrors naming every bad parameter, each with the kit rule it
breaks (Gat.a, Act.a, Act.d ...): a failed drawing is retried with one parameter at a time
against the defaults, so the rules stay in the drawing code and are not typed twice here.
A length takes a unit ('0.5u', '130n'): a bare number, a value off the kit's grid or one above the
parameter's upper bound is refused, never rounded; a count is refused outside its range.
"""
import re
import sys
from dataclasses import dataclass

import klayout.db as db

STRING, INT, BOOL = "string", "int", "bool"
_KLAYOUT_TYPE = {STRING: db.PCellDeclarationHelper.TypeString, INT: db.PCellDeclarationHelper.TypeInt,
                 BOOL: db.PCellDeclarationHelper.TypeBoolean}
_SCALE = {"u": 1e-6, "n": 1e-9}
MICROMETRE = 1e-6


def length(text, name):
    """'0.5u' -> 5e-07 metres, '130n' -> 1.3e-07: a number with its unit (u or n, an m after it
    allowed), on the kit's grid."""
    from .rules import grid
    m = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?\d+)?)\s*([un])m?\s*", str(text))
    if not m:
        raise ValueError(f"{name}={text!r} is not a length with its unit, such as '0.5u' or '130n'")
    metres = float(m.group(1)) * _SCALE[m.group(2)]
    nm, g = metres * 1e9, grid()
    if abs(nm - g * round(nm / g)) > 1e-6:
        raise ValueError(f"{name}={text!r} is off the kit's {g} nm grid")
    return metres


def length_upto(high_m):
    """A converter: length(), refused above high_m metres (the PCell's upper bound)."""
    def convert(text, name):
        metres = length(text, name)
        if metres > high_m * (1 + 1e-9):
            raise ValueError(f"{name}={text!r} is above this parameter's upper bound {high_m / MICROMETRE:g} um")
        return metres
    return convert


def count_in(low, high):
    """A converter: count(), refused outside low .. high."""
    def convert(value, name):
        n = count(value, name)
        if not low <= n <= high:
            raise ValueError(f"{name}={value!r} is outside {low} .. {high}")
        return n
    return convert


def um_string(metres):
    """5e-07 -> '0.5u': a length as the string parameters take it."""
    return f"{metres / MICROMETRE:g}u"


def count(value, name):
    try:
        return int(str(value).strip())
    except ValueError:
        raise ValueError(f"{name}={value!r} is not a whole number") from None


def as_is(value, name):
    return value


@dataclass(frozen=True)
class Param:
    name: str
    description: str      # what it is, its unit and its range, as the designer reads it
    default: object
    kind: str = STRING    # STRING, INT or BOOL (a check box)
    choices: tuple = ()   # ((label, value), ...): a drop-down
    convert: object = as_is   # (value, name) -> the drawing's value; raises ValueError

    def declare(self, pcell):
        extra = {"choices": [list(c) for c in self.choices]} if self.choices else {}
        pcell.param(self.name, _KLAYOUT_TYPE[self.kind], self.description, default=self.default, **extra)

    def value(self, raw):
        if self.choices and raw not in [v for _, v in self.choices]:
            labels = ", ".join(label for label, _ in self.choices)
            raise ValueError(f"{self.name}={raw!r} is not one of {labels}")
        if self.kind == BOOL and not isinstance(raw, bool):
            raise ValueError(f"{self.name}={raw!r} is not a boolean")
        return self.convert(raw, self.name)


class ParameterErrors(ValueError):
    """Every bad parameter of one PCell, one message each."""

    def __init__(self, messages):
        self.messages = list(messages)
        self.summary = f"{len(self.messages)} bad parameter(s)"
        super().__init__(f"{self.summary}:\n" + "\n".join(f"  {m}" for m in self.messages))


def draw_checked(params, raw, drawing):
    """drawing({name: value}) -> Canvas, with `raw` ({name: value as given}) converted by `params`.
    On any failure, raise ParameterErrors naming every bad parameter."""
    errors, values = {}, {}
    for p in params:
        try:
            values[p.name] = p.value(raw[p.name])
        except ValueError as e:
            errors[p.name] = str(e)
    combined = None
    if not errors:
        try:
            return drawing(values)
        except ValueError as e:
            combined = e
    defaults = {p.name: p.value(p.default) for p in params}
    for name, value in values.items():
        if value == defaults[name]:
            continue
        try:
            drawing(dict(defaults, **{name: value}))
        except ValueError as e:
            told = str(e).startswith(f"{name}=")   # the message names the value already
            errors[name] = str(e) if told else f"{name}={raw[name]!r}: {e}"
    for p in params:     # the drawing named a parameter: its words, not those of that value's retry alone
        if combined is not None and str(combined).startswith(f"{p.name}="):
            errors[p.name] = str(combined)
    if not errors:   # each value is fine alone: they clash together
        errors["together"] = str(combined)
    raise ParameterErrors(errors.values())


class StsclPCell(db.PCellDeclarationHelper):
    """A PCell drawn through a Canvas from its PARAMS; subclasses say how (`drawing`)."""
    PARAMS = ()

    def __init__(self):
        super().__init__()
        for p in self.PARAMS:
            p.declare(self)

    def raw(self):
        return {p.name: getattr(self, p.name) for p in self.PARAMS}

    def display_text_impl(self):
        values = ", ".join(f"{n}={v}" for n, v in self.raw().items())
        return f"{type(self).__name__}({values})"

    def drawing(self, values):
        raise NotImplementedError

    def produce_impl(self):
        try:
            draw_checked(self.PARAMS, self.raw(), self.drawing).write(self.cell)
        except ParameterErrors as e:
            self.refuse(e)

    def refuse(self, errors):
        """A refused parameter set draws no layout: the variant holds each message as a text on
        the kit's TEXT layer, one line under the other, and stderr (KLayout's log) gets the whole
        error. Not raised: KLayout names the placement of a PCell whose produce raised '' (a GDS
        cannot hold that name) and shows the traceback's file paths on the canvas."""
        from .layers import KIT_TEXT, TEXT_LINE
        shapes = self.cell.shapes(self.layout.layer(*KIT_TEXT))
        for k, line in enumerate([f"{self.name()}: {errors.summary}"] + errors.messages):
            shapes.insert(db.Text(line, db.Trans(0, -k * TEXT_LINE)))
        sys.stderr.write(f"ERROR: {self.name()}: ParameterErrors: {errors}\n")

    def callback_impl(self, name):
        """In the Instance Properties dialog: each bad parameter gets the error icon, its message
        as the tool tip; the others none."""
        errors, states = {}, {p.name: getattr(self, p.name) for p in self.PARAMS}
        try:
            draw_checked(self.PARAMS, {n: st.value for n, st in states.items()}, self.drawing)
        except ParameterErrors as e:
            for m in e.messages:
                errors[m.split("=", 1)[0]] = m
        for p in self.PARAMS:
            state = states[p.name]
            state.icon = db.PCellParameterState.ErrorIcon if p.name in errors else db.PCellParameterState.NoIcon
            state.tooltip = errors.get(p.name, "")
