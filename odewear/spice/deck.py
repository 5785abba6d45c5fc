import re

from ..kit import RESISTOR, Kit, temperature_factor
from .log import SpiceError

SHEET = {"typ": 2000.0, "high": 2300.0, "low": 1700.0}
SHEET_PARAMETER = "sw_sky130_fd_pr__res_xhigh_po_rs"


def compose(header, cells, bench, parameters=None):
    """A bench deck as signoff lays it out: title, models and corner, cells, the deck, and parameters that win."""
    lines = bench.rstrip().split("\n")
    if not lines or not lines[0].startswith("*"):
        raise SpiceError("the bench has no title line")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    extra = [f".param {name}={value}" for name, value in (parameters or {}).items()]
    return "\n".join([lines[0], header.rstrip(), cells.rstrip(), *body[:_control(body)], *extra, *body[_control(body):], ".end"]) + "\n"


def _control(body):
    for number, line in enumerate(body):
        if line.strip().lower().startswith(".control"):
            return number
    return len(body)


# restored temperature coefficient

def body_coefficients(kit=None):
    found = (kit or Kit()).resistor_temperature(RESISTOR)["body"]
    return {key: found[key] for key in ("tc1", "tc2", "tnom")}


def evaluate(expression, sheet):
    text = expression.replace(SHEET_PARAMETER, repr(float(sheet)))
    if not re.fullmatch(r"[-+*/().\deE ]+", text):
        raise SpiceError(f"cannot evaluate {expression!r}: only numbers and {SHEET_PARAMETER} are known")
    try:
        return float(eval(text, {"__builtins__": {}}))
    except (SyntaxError, ZeroDivisionError) as error:
        raise SpiceError(f"cannot evaluate {expression!r}: {error}") from None


def length_scale(corner, coefficients):
    """Factor on every xhigh_po unit's length that puts back the body's tc1 and tc2, which ngspice drops."""
    if corner.res not in SHEET:
        raise SpiceError(f"corner {corner.name}: no sheet resistance for res = {corner.res!r}")
    sheet = SHEET[corner.res]
    tc1, tc2, tnom = (evaluate(coefficients[key], sheet) for key in ("tc1", "tc2", "tnom"))
    return temperature_factor(corner.temp, tc1, tc2, tnom)


def restore(netlist, scale):
    """The netlist with each xhigh_po unit's length multiplied by scale. A netlist without one cannot be restored."""
    pattern = re.compile(rf"(?im)^(x\S*\s.*\b{RESISTOR}\b.*\bl\s*=\s*)([-+.\deE]+)")
    restored, count = pattern.subn(lambda match: f"{match[1]}{float(match[2]) * scale:.6g}", netlist)
    if count == 0:
        raise SpiceError(f"no {RESISTOR} unit with a length in the netlist, so nothing is restored")
    return restored
