# ------------------------------------------------------------------------------
# decktext.py : numbers and PWL points read back from deck text
# ------------------------------------------------------------------------------

import re

import numpy as np

SCALES = {"g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def parse_number(text):
    match = re.fullmatch(r"(-?[0-9.]+(?:e-?[0-9]+)?)(meg|[gkmunpf])?", text)
    assert match, text
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def parse_pwl(text):
    # continuation lines of time and value pairs
    assert all(line.startswith("+ ") for line in text.splitlines())
    fields = [parse_number(field) for field in text.replace("+ ", " ").split()]
    return np.array(fields[0::2]), np.array(fields[1::2])


def absolute_includes(deck):
    # the deck as written, with each .include by its absolute path, so it runs in any folder
    return re.sub(r"(?m)^\.include (\S+)$", lambda match: f".include {(deck.parent / match.group(1)).resolve()}",
                  deck.read_text())
