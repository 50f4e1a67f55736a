import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "tb" / "lib"
CASES = ROOT / "tests" / "cases"

INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INLINE_COMMENT = re.compile(r"\s[$;]\s.*$")


def strip_comments(text):
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        lines.append(INLINE_COMMENT.sub("", line))
    return lines


def inline_library(text):
    # ngspice leaves an .include inside .control alone, so library fragments
    # are pasted in here with their comments stripped as in the sign-off runs
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            path = (ROOT / match.group(1)).resolve()
            if path.parent == LIBRARY.resolve():
                lines.extend(strip_comments(inline_library(path.read_text())))
                continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_case(name, folder):
    deck = Path(folder) / name
    deck.write_text(inline_library((CASES / name).read_text()))
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder,
        capture_output=True,
        text=True,
        timeout=600,
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?=\s|$)", re.IGNORECASE)


def case_parameters(name):
    values = {}
    for line in (CASES / name).read_text().splitlines():
        if line.lower().startswith(".param"):
            for key, number, suffix in ASSIGNMENT.findall(line):
                values[key.lower()] = float(number) * SUFFIX.get(suffix.lower(), 1.0)
    return values
