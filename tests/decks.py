# Deck reading and post scripts for the bench tests

import os
import re
import subprocess
import sys

from goalbias.checks import transient

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

NUMBER = re.compile(r"(?<![\w.])(\d+(?:\.\d*)?(?:e[-+]?\d+)?)(meg|[fpnumkg])?(?![\w.])", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text, params):
    """A number or a {expression} of params, as ngspice reads them."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        expression = NUMBER.sub(lambda match: repr(float(match.group(1)) * SCALE[(match.group(2) or "").lower()]),
                                text[1:-1])
        return float(eval(expression, {"__builtins__": {}}, dict(params)))
    return transient.spice_number(text)


def logical_lines(text):
    """Deck lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_params(line, params):
    """The params of a .param line added to params, each evaluated with those before it."""
    for name, expression in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):]):
        params[name.lower()] = value(expression, params)
    return params


def source_args(line, kind):
    """The arguments of a pwl or pulse source, split on blanks outside braces; None for another source."""
    match = re.search(kind + r"\s*\((.*)\)", line, re.I)
    if not match:
        return None
    return re.findall(r"\{[^}]*\}|[^\s{}]+", match.group(1))


def run_post(script, folder):
    """A bench's post script as signoff runs it, in the project's root, with SIGNOFF_DIR set to folder or unset."""
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, script], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)
