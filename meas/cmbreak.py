# ---------------------------------------------------------------------------
# cmbreak.py  common-mode feedback break for the loop bench
# ---------------------------------------------------------------------------
import re

SENSE = "cmfb"
GATE = "cmbrk"


class BreakError(ValueError):
    pass


def _logical_lines(text):
    """Netlist lines with '+' continuations joined, as (first index, line)."""
    lines = text.splitlines()
    joined = []
    for index, line in enumerate(lines):
        if line.startswith("+") and joined:
            start, previous = joined[-1]
            joined[-1] = (start, previous + " " + line[1:])
        else:
            joined.append((index, line))
    return lines, joined


def split_sink_gates(text, subckt):
    """Move the CMFB sink gates of one subcircuit onto a net of their own.

    The sinks are the MOSFETs whose gate is the CMFB node and whose drain or
    source is the fold node xp or xn. In a schematic subcircuit the nets are
    cmfb, xp and xn; in a flat extracted one they carry the OTA instance's
    prefix (xota_cmfb). Returns the new text and the prefix found.
    """
    lines, joined = _logical_lines(text)
    inside = False
    prefix = None
    moved = 0
    for start, line in joined:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head[0] not in "xm" or len(words) < 5:
            continue
        drain, gate, source = words[1], words[2], words[3]
        match = re.fullmatch(r"(.*?)" + SENSE, gate)
        if not match:
            continue
        here = match.group(1)
        if here + "xp" not in (drain, source) and here + "xn" not in (drain, source):
            continue
        if prefix is not None and here != prefix:
            raise BreakError(f"{subckt}: sinks under two prefixes, {prefix!r} and {here!r}")
        prefix = here
        first = lines[start].split()
        if len(first) < 3 or first[2] != gate:
            raise BreakError(f"{subckt}: device line {first[0]} has its gate on a continuation")
        first[2] = here + GATE
        lines[start] = " ".join(first)
        moved += 1
    if moved < 2:
        raise BreakError(f"{subckt}: found {moved} CMFB sink devices, expected two or more")
    return "\n".join(lines) + "\n", prefix


def break_nodes(instance, prefix):
    """Hierarchical names of the sense and gate sides of the break."""
    return (f"{instance}.{prefix}{SENSE}", f"{instance}.{prefix}{GATE}")
